# Decision check tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts decisions.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# two strobes of one comparator, pa and pb given at 0, 1, 2 and 3 ns
proc waves {pa pb outp} {
    return [list {0 1e-9 2e-9 3e-9} $pa $pb $outp]
}

test records-1 {pa below pb reads as positive drive, and OUTP high as a 1} -body {
    lassign [waves {0.9 0.9 0.5 0.5} {0.9 0.9 1.1 1.1} {0 0 1.8 1.8}] times pa pb outp
    set record [lindex [::scrim::decisions::records c1 $times $pa $pb $outp {2.1e-9} 0.05e-9 0.5e-9 1.8] 0]
    list [lindex $record 0] [format %.3f [lindex $record 2]] [lindex $record 3]
} -result {c1 0.600 1}

test records-2 {the drive is read before the strobe, not after it} -body {
    lassign [waves {0.9 0.9 0.5 0.5} {0.9 0.9 1.1 1.1} {0 0 0 0}] times pa pb outp
    set record [lindex [::scrim::decisions::records c1 $times $pa $pb $outp {1.0e-9} 0.5e-9 1.5e-9 1.8] 0]
    list [format %.3f [lindex $record 2]] [lindex $record 3]
} -result {0.000 0}

test records-3 {a strobe whose decision falls after the record fails} -body {
    lassign [waves {0.9 0.9 0.9 0.9} {1 1 1 1} {0 0 0 0}] times pa pb outp
    ::scrim::decisions::records c1 $times $pa $pb $outp {2.9e-9} 10e-12 5e-9 1.8
} -returnCodes error -match glob -result {*outside the record}

test check-1 {an inversion against 0.52 V of drive fails} -body {
    set records {{f1 51e-9 0.52 0} {f1 151e-9 -0.3 0}}
    set result [::scrim::decisions::check $records {f1 2} 0.05]
    list [llength [dict get $result failures]] [lindex [dict get $result failures] 0 0] \
        [format %.2f [lindex [dict get $result worst] 0]]
} -result {1 f1 -0.52}

test check-2 {decisions that follow their drive pass with their margins} -body {
    set records {{f1 51e-9 0.52 1} {f1 151e-9 -0.3 0} {s1h 52e-9 0.012 1}}
    set result [::scrim::decisions::check $records {f1 2 s1h 1} 0.05]
    list [dict get $result count] [llength [dict get $result failures]] \
        [format %.3f [lindex [dict get $result agreeing] 0]] [lindex [dict get $result agreeing] 1] \
        [format %.3f [lindex [dict get $result worst] 0]]
} -result {3 0 0.012 s1h 0.012}

test check-3 {a swapped sign turns every agreement into a failure} -body {
    set records {{f1 51e-9 -0.52 1} {f1 151e-9 0.3 0}}
    set result [::scrim::decisions::check $records {f1 2} 0.05]
    llength [dict get $result failures]
} -result 2

test check-4 {a disagreement inside the 50 mV band passes and is the worst} -body {
    set records {{f1 51e-9 0.03 0} {f1 151e-9 0.2 1}}
    set result [::scrim::decisions::check $records {f1 2} 0.05]
    list [llength [dict get $result failures]] [format %.3f [lindex [dict get $result worst] 0]] \
        [format %.3f [lindex [dict get $result agreeing] 0]]
} -result {0 -0.030 0.200}

test check-5 {the worst margin is found in both orders} -body {
    set low {s2l 2e-9 -0.04 1}
    set high {s2l 102e-9 0.25 1}
    set first [::scrim::decisions::check [list $low $high] {s2l 2} 0.05]
    set second [::scrim::decisions::check [list $high $low] {s2l 2} 0.05]
    list [format %.3f [lindex [dict get $first worst] 0]] [format %.3f [lindex [dict get $second worst] 0]] \
        [lindex [dict get $first worst] 2] [lindex [dict get $second worst] 2]
} -result {-0.040 -0.040 2e-9 2e-9}

test check-6 {the smallest agreeing margin is found in both orders} -body {
    set small {s2l 2e-9 0.07 1}
    set large {s2l 102e-9 -0.4 0}
    set first [::scrim::decisions::check [list $small $large] {s2l 2} 0.05]
    set second [::scrim::decisions::check [list $large $small] {s2l 2} 0.05]
    list [format %.3f [lindex [dict get $first agreeing] 0]] [format %.3f [lindex [dict get $second agreeing] 0]]
} -result {0.070 0.070}

test check-7 {a missing record fails} -body {
    ::scrim::decisions::check {{f1 51e-9 0.52 1}} {f1 2} 0.05
} -returnCodes error -match glob -result {f1 has 1 decisions checked of 2 strobes}

test check-8 {a comparator with no records at all fails} -body {
    ::scrim::decisions::check {{f1 51e-9 0.52 1}} {f1 1 f2 1} 0.05
} -returnCodes error -match glob -result {f2 has 0 decisions*}

test check-9 {a record of a comparator that has no strobes fails} -body {
    ::scrim::decisions::check {{f1 51e-9 0.52 1} {f9 51e-9 0.1 1}} {f1 1} 0.05
} -returnCodes error -match glob -result {*unknown comparator 'f9'}

test check-10 {a garbled decision fails} -body {
    ::scrim::decisions::check {{f1 51e-9 0.52 x}} {f1 1} 0.05
} -returnCodes error -match glob -result {decision 'x'*}

test check-11 {no strobes at all fails} -body {
    ::scrim::decisions::check {} {} 0.05
} -returnCodes error -result {no decisions to check}

test compare-1 {a flip with drive in both runs counts, a flip with little drive does not} -body {
    set first {{s1h 52e-9 0.2 1} {s3h 52e-9 0.01 1} {f1 51e-9 0.3 1}}
    set second {{s1h 52.001e-9 0.2 0} {s3h 52e-9 -0.02 0} {f1 51e-9 0.3 1}}
    ::scrim::decisions::compare $first $second 0.05 50e-12
} -result {2 {{s1h 52e-9 0.2 0.2}}}

test compare-2 {a decision missing from the second run fails} -body {
    ::scrim::decisions::compare {{s1h 52e-9 0.2 1} {s1h 152e-9 0.2 1}} {{s1h 52e-9 0.2 1} {s1h 252e-9 0.2 1}} 0.05 50e-12
} -returnCodes error -match glob -result {*no decision of s1h at 152.000 ns}

test read-records-1 {a decision file reads back} -body {
    set records [::scrim::decisions::read_records [file join $cases decisions_example.txt]]
    list [llength $records] [lindex $records 2 0] [lindex $records 1 3]
} -result {3 f4 0}

test read-records-2 {a garbled decision file fails} -body {
    ::scrim::decisions::read_records [file join $cases decisions_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse line*}

cleanupTests
