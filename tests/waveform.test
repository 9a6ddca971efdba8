# Waveform helper tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test average-1 {a constant current averages to itself} -body {
    ::scrim::waveform::average {0 1e-9 2e-9 3e-9} {2e-3 2e-3 2e-3 2e-3} 0.5e-9 2.5e-9
} -result 0.002

test average-2 {a 25% duty pulse averages to a quarter, not a half} -body {
    set times {}
    set values {}
    for {set period 0} {$period < 4} {incr period} {
        set t0 [expr {$period * 100e-9}]
        lappend times $t0 [expr {$t0 + 25e-9}] [expr {$t0 + 25e-9}] [expr {$t0 + 100e-9}]
        lappend values 1.0 1.0 0.0 0.0
    }
    format %.4f [::scrim::waveform::average $times $values 0 400e-9]
} -result 0.2500

test average-3 {the window edges are interpolated} -body {
    format %.4f [::scrim::waveform::average {0 10} {0 10} 2 4]
} -result 3.0000

test average-4 {a window given backwards fails} -body {
    ::scrim::waveform::average {0 1 2} {1 1 1} 1.5 0.5
} -returnCodes error -match glob -result {window start*}

test average-5 {a window outside the record fails} -body {
    ::scrim::waveform::average {0 1 2} {1 1 1} 0.5 3
} -returnCodes error -match glob -result {*outside the record}

test average-6 {a partial window over a parabola takes no point before its start} -body {
    # Corners of t^2 from 0 to 4, read as straight segments: the window holds
    # (2.5, 6.5), (3, 9) and (4, 16), so the mean is 16.375 / 1.5. On a line
    # the points before the window cancel, which is why this one is curved.
    set times {0 1 2 3 4}
    set values {0 1 4 9 16}
    format %.4f [::scrim::waveform::average $times $values 2.5 4]
} -result 10.9167

test average-7 {a window that starts late on a falling pulse reads only its tail} -body {
    # 1 until 10, then 0: the mean from 8 to 20 is 2 / 12
    format %.4f [::scrim::waveform::average {0 10 10 20} {1 1 0 0} 8 20]
} -result 0.1667

test read-table-1 {a two-column wrdata table reads back} -body {
    lassign [::scrim::waveform::read_table [file join $cases supply_table.txt] 2] times data
    list [llength $times] [expr {[lindex $data 0 1] * 1e3}] [expr {[lindex $data 1 2] * 1e3}]
} -result {3 1.0 2.5}

test read-table-2 {a garbled table fails} -body {
    ::scrim::waveform::read_table [file join $cases table_garbled.txt] 2
} -returnCodes error -match glob -result {*cannot parse line*}

test sample-1 {samples are interpolated at each instant} -body {
    ::scrim::waveform::sample {0 1 2} {0 10 30} {0.5 1.5}
} -result {5.0 20.0}

test settle-1 {an exponential settles when it enters the band for good} -body {
    set instants {}
    set samples {}
    for {set k 0} {$k < 20} {incr k} {
        lappend instants [expr {$k * 100.0}]
        lappend samples [expr {0.9 + 0.3 * exp(-$k / 2.0)}]
    }
    # 0.3 exp(-k/2) drops under 10 mV (plus the tail at k = 19) at k = 7
    ::scrim::waveform::settle_time $instants $samples 0.01
} -result 700.0

test settle-2 {a late excursion restarts the settling time} -body {
    ::scrim::waveform::settle_time {0 1 2 3 4 5} {0.5 0.9 0.9 0.95 0.9 0.9} 0.01
} -result 4

test settle-3 {a record that never leaves the band settles at once} -body {
    ::scrim::waveform::settle_time {0 1 2} {0.9 0.9 0.9} 0.01
} -result 0

test settle-4 {a garbled sample fails} -body {
    ::scrim::waveform::settle_time {0 1 2} {0.9 nan? 0.9} 0.01
} -returnCodes error -match glob -result {*not a number}

test settle-5 {a single sample fails} -body {
    ::scrim::waveform::settle_time {0} {0.9} 0.01
} -returnCodes error -match glob -result {need at least two*}

test settle-6 {a record rising from below settles when it enters the band} -body {
    set instants {}
    set samples {}
    for {set k 0} {$k < 20} {incr k} {
        lappend instants [expr {$k * 100.0}]
        lappend samples [expr {0.9 - 0.3 * exp(-$k / 2.0)}]
    }
    ::scrim::waveform::settle_time $instants $samples 0.01
} -result 700.0

test settle-7 {a common mode rising from 0 V settles late, not at the first sample} -body {
    ::scrim::waveform::settle_time {0 100 200 300 400} {0.0 0.5 0.88 0.9 0.9} 0.01
} -result 300

cleanupTests
