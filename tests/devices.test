# Device voltage tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts devices.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set nodes {vdd drain gate tail}

# worst result in a fixed form for comparison
proc summary {worst} {
    list [format %.3f [dict get $worst volts]] [dict get $worst device] [dict get $worst terminals] \
        [format %.0f [expr {[dict get $worst time] * 1e9}]]
}

test devices-1 {a gate pumped to 2.5 V over a 0.2 V source gives Vgs 2.3 V at 2 ns} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    summary [::scrim::devices::worst $record {{M1 drain gate tail}} 0]
} -result {2.300 M1 gs 2}

test devices-2 {the worst device is found in either order} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    list [summary [::scrim::devices::worst $record {{M1 drain gate tail} {M2 vdd tail 0}} 0]] \
        [summary [::scrim::devices::worst $record {{M2 vdd tail 0} {M1 drain gate tail}} 0]]
} -result {{2.300 M1 gs 2} {2.300 M1 gs 2}}

test devices-3 {a gate 2.5 V below its drain counts by magnitude, so a swapped sign shows} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    summary [::scrim::devices::worst $record {{M3 gate 0 drain}} 0]
} -result {2.500 M3 gd 2}

test devices-4 {samples before the start are left out} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    summary [::scrim::devices::worst $record {{M1 drain gate tail}} 3e-9]
} -result {0.900 M1 gs 3}

test devices-5 {ground as a terminal reads 0 V} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    summary [::scrim::devices::worst $record {{M4 tail vdd 0}} 0]
} -result {1.800 M4 gs 0}

test devices-6 {a missing record fails} -body {
    ::scrim::devices::read_record [file join $cases no_such_record.txt] $nodes
} -returnCodes error -match glob -result {*no such record}

test devices-7 {a short line fails} -body {
    ::scrim::devices::read_record [file join $cases devices_short_line.txt] $nodes
} -returnCodes error -match glob -result {*cannot parse line*}

test devices-8 {a node that the record lacks fails} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    ::scrim::devices::worst $record {{M5 drain body tail}} 0
} -returnCodes error -match glob -result {*node body is not in the record}

test devices-9 {a record that ends before the start fails} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    ::scrim::devices::worst $record {{M1 drain gate tail}} 5e-9
} -returnCodes error -match glob -result {*ends before*}

test devices-10 {a device without three terminals fails} -body {
    set record [::scrim::devices::read_record [file join $cases devices_ramp.txt] $nodes]
    ::scrim::devices::worst $record {{M6 drain gate}} 0
} -returnCodes error -match glob -result {*is not name drain gate source}

cleanupTests
