# Supply power tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts power.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test total-1 {power adds volts times amps over sources} -body {
    set sources [list {1.8 {0 1} {1e-3 1e-3}} {1.2 {0 1} {2e-3 2e-3}}]
    format %.5f [::scrim::power::total $sources 0 1]
} -result 0.00420

test total-2 {no source fails} -body {
    ::scrim::power::total {} 0 1
} -returnCodes error -match glob -result {no supply*}

cleanupTests
