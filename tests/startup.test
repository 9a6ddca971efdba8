# Start-up measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts startup.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# stage results in a fixed form for comparison
proc rounded {result} {
    list [format %.0f [expr {[dict get $result settle] * 1e9}]] [format %.4f [dict get $result final]]
}

test record-1 {the step record reads back with its period} -body {
    set record [::scrim::startup::read_record [file join $cases startup_steps.txt]]
    list [llength [dict get $record times]] [llength [dict get $record columns]] [dict get $record period]
} -result {301 9 1.000000e-07}

test settling-1 {a step at 1.2 us is first seen at the 1297 ns sample, late in the period} -body {
    set record [::scrim::startup::read_record [file join $cases startup_steps.txt]]
    rounded [::scrim::startup::settling [dict get $record times] [lindex [dict get $record columns] 0] 100e-9 97e-9 0.01]
} -result {1297 0.9050}

test settling-2 {the same step sampled mid-period is seen at 1247 ns, so a swapped phase shows} -body {
    set record [::scrim::startup::read_record [file join $cases startup_steps.txt]]
    rounded [::scrim::startup::settling [dict get $record times] [lindex [dict get $record columns] 0] 100e-9 47e-9 0.01]
} -result {1247 0.9050}

test settling-3 {an output that never moves settles at its first sample} -body {
    set record [::scrim::startup::read_record [file join $cases startup_steps.txt]]
    rounded [::scrim::startup::settling [dict get $record times] [lindex [dict get $record columns] 2] 100e-9 97e-9 0.01]
} -result {97 0.9000}

test worst-1 {the later settling and the larger error are picked from different stages} -body {
    set results [list 1 {settle 1.297e-6 final 0.905} 2 {settle 0.547e-6 final 0.880}]
    set worst [::scrim::startup::worst $results 0.9]
    list [dict get $worst settle_stage] [dict get $worst error_stage] [format %.1f [expr {[dict get $worst error] * 1e3}]]
} -result {1 2 20.0}

test worst-2 {the same stages in the other order give the same picks} -body {
    set results [list 2 {settle 0.547e-6 final 0.880} 1 {settle 1.297e-6 final 0.905}]
    set worst [::scrim::startup::worst $results 0.9]
    list [dict get $worst settle_stage] [dict get $worst error_stage] [format %.1f [expr {[dict get $worst error] * 1e3}]]
} -result {1 2 20.0}

test worst-3 {an error below VCM counts as much as one above} -body {
    set worst [::scrim::startup::worst [list 3 {settle 1e-7 final 0.93} 4 {settle 1e-7 final 0.86}] 0.9]
    list [dict get $worst error_stage] [format %.1f [expr {[dict get $worst error] * 1e3}]]
} -result {4 40.0}

test worst-4 {a stage without a settling instant fails} -body {
    ::scrim::startup::worst [list 1 {final 0.9}] 0.9
} -returnCodes error -match glob -result {stage 1 has no numeric settle}

test worst-5 {no stages fail} -body {
    ::scrim::startup::worst {} 0.9
} -returnCodes error -result {no stage results}

test bias-1 {a full-current output 2% high against twice the reference} -body {
    format %.2f [::scrim::startup::bias_error {20.4e-6 10e-6} {2 1} 10e-6]
} -result 2.00

test bias-2 {the larger error wins in either order} -body {
    list [format %.2f [::scrim::startup::bias_error {9.7e-6 20.2e-6} {1 2} 10e-6]] \
        [format %.2f [::scrim::startup::bias_error {20.2e-6 9.7e-6} {2 1} 10e-6]]
} -result {3.00 3.00}

test bias-3 {a ratio left out fails} -body {
    ::scrim::startup::bias_error {20e-6 10e-6} {2} 10e-6
} -returnCodes error -match glob -result {2 currents for 1 ratios}

test record-2 {settling 10 periods before the end passes} -body {
    ::scrim::startup::check_record 2.0e-6 3.0e-6 100e-9 10
} -result {}

test record-3 {settling inside the last 10 periods fails} -body {
    ::scrim::startup::check_record 2.05e-6 3.0e-6 100e-9 10
} -returnCodes error -match glob -result {settling at 2050 ns lies in the record's last 10 periods}

test record-4 {a missing record fails} -body {
    ::scrim::startup::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no such record}

test record-5 {a garbled record fails} -body {
    ::scrim::startup::read_record [file join $cases startup_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse line*}

cleanupTests
