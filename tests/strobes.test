# Strobe window tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts strobes.tcl]

test crossings-1 {rising crossings are interpolated and falling ones ignored} -body {
    lmap t [::scrim::strobes::crossings {0 1 2 3 4 5} {0 0 1 1 0 1} 0.25] {format %.2f $t}
} -result {1.25 4.25}

test crossings-2 {a garbled point fails} -body {
    ::scrim::strobes::crossings {0 1 2} {0 x 1} 0.5
} -returnCodes error -match glob -result {*not a pair of numbers}

test plan-1 {one strobe a net a period, in time order} -body {
    set strobes [::scrim::strobes::plan {ph1eb 52e-9 ph2eb 2e-9} 100e-9 2 5e-9]
    lmap strobe $strobes {list [lindex $strobe 0] [format %.0f [expr {[lindex $strobe 1] * 1e9}]]}
} -result {{ph2eb 2} {ph1eb 52} {ph2eb 102} {ph1eb 152}}

test plan-2 {a strobe whose decision falls after the run is left out} -body {
    llength [::scrim::strobes::plan {ph1eb 97e-9} 100e-9 1 5e-9]
} -result 0

test plan-3 {offsets repeat with the ripple's period} -body {
    set strobes [::scrim::strobes::plan {fs {51.0e-9 51.1e-9}} 100e-9 3 5e-9]
    lmap strobe $strobes {format %.1f [expr {[lindex $strobe 1] * 1e9}]}
} -result {51.0 151.1 251.0}

test windows-1 {close strobes share one window, distant ones do not} -body {
    set windows [::scrim::strobes::windows {{fs 51e-9} {ph1eb 52e-9} {ph2eb 102e-9}} 0.3e-9 1.2e-9]
    lmap window $windows {lmap t $window {format %.1f [expr {$t * 1e9}]}}
} -result {{50.7 53.2} {101.7 103.2}}

test lead-ins-1 {each window is led in from the clock edge before it} -body {
    set lead_ins [::scrim::strobes::lead_ins {{1.6e-9 3e-9} {50.8e-9 53.3e-9}} 50e-9]
    lmap lead_in $lead_ins {lmap t $lead_in {format %.1f [expr {$t * 1e9}]}}
} -result {{0.0 1.6} {50.0 50.8}}

test lead-ins-2 {a lead-in never reaches back into the window before it} -body {
    set lead_ins [::scrim::strobes::lead_ins {{49.5e-9 50.5e-9} {51e-9 52e-9}} 50e-9]
    lmap lead_in $lead_ins {lmap t $lead_in {format %.1f [expr {$t * 1e9}]}}
} -result {{0.0 49.5} {50.5 51.0}}

# evaluate a pacer expression at one instant, as ngspice would
proc pace {expression t} {
    expr [string map [list time $t] $expression]
}

test pacer-1 {inside a stretch the pacer is the sine itself} -body {
    set expression [::scrim::strobes::pacer {{1e-9 2e-9}} 100e-9 25e-12]
    set t 1.53e-9
    format %.6f [expr {[pace $expression $t] - sin(6.2831853 * 7e9 * $t)}]
} -result 0.000000

test pacer-2 {outside every stretch the pacer is off} -body {
    set expression [::scrim::strobes::pacer {{1e-9 2e-9} {50e-9 51e-9}} 100e-9 25e-12]
    expr {abs([pace $expression 20e-9]) < 1e-12 && abs([pace $expression 2.3e-9]) < 1e-6}
} -result 1

test pacer-3 {the stretches repeat with the cycle} -body {
    set expression [::scrim::strobes::pacer {{1e-9 2e-9}} 400e-9 25e-12]
    set bump [lmap t {1.61e-9 401.61e-9} {expr {[pace $expression $t] / sin(6.2831853 * 7e9 * $t)}}]
    list [format %.6f [lindex $bump 0]] [format %.6f [lindex $bump 1]] \
        [expr {abs([pace $expression 101.61e-9]) < 1e-12}]
} -result {1.000000 1.000000 1}

test pacer-4 {the sine's frequency follows the step} -body {
    list [regexp {6.2831853\*7.000000e\+09\*time} [::scrim::strobes::pacer {{1e-9 2e-9}} 100e-9 25e-12]] \
        [regexp {6.2831853\*1.750000e\+09\*time} [::scrim::strobes::pacer {{1e-9 2e-9}} 100e-9 100e-12]] \
        [regexp {6.2831853\*2.200000e\+09\*time} [::scrim::strobes::pacer {{1e-9 2e-9}} 100e-9 25e-12 0.055]]
} -result {1 1 1}

test pacer-5 {a stretch past the cycle, no stretch or no step fails} -body {
    list [catch {::scrim::strobes::pacer {{99e-9 101e-9}} 100e-9 25e-12}] \
        [catch {::scrim::strobes::pacer {} 100e-9 25e-12}] \
        [catch {::scrim::strobes::pacer {{1e-9 2e-9}} 100e-9 0}]
} -result {1 1 1}

test verify-1 {strobes inside their allowance pass} -body {
    set strobes {{fs 51e-9} {fs 151e-9}}
    ::scrim::strobes::verify $strobes {fs {51.15e-9 150.9e-9}} 0.2e-9
} -result {}

test verify-2 {a late strobe fails, early and late alike} -body {
    set strobes {{fs 51e-9} {fs 151e-9}}
    list [llength [::scrim::strobes::verify $strobes {fs {51.25e-9 151e-9}} 0.2e-9]] \
         [llength [::scrim::strobes::verify $strobes {fs {51e-9 150.7e-9}} 0.2e-9]]
} -result {2 2}

test verify-3 {a missing strobe and a doubled one fail} -body {
    set strobes {{fs 51e-9} {fs 151e-9}}
    list [::scrim::strobes::verify $strobes {fs {51e-9}} 0.2e-9] \
         [llength [::scrim::strobes::verify $strobes {fs {51e-9 51.1e-9 151e-9}} 0.2e-9]]
} -result {{{fs has 0 crossings in its window at 151.000 ns}} 1}

test verify-4 {a net with no crossings at all fails} -body {
    ::scrim::strobes::verify {{fs 51e-9}} {ph1eb {52e-9}} 0.2e-9
} -result {{no crossings of fs}}

cleanupTests
