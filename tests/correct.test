# Correction tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts correct.tcl]

set nominal $::scrim::correct::nominal
set cases [file join [file dirname [file normalize [info script]]] cases]

test stage-code-1 {thermometer pairs map to -1, 0 and +1} -body {
    list [::scrim::correct::stage_code 0 0] [::scrim::correct::stage_code 0 1] [::scrim::correct::stage_code 1 1]
} -result {-1 0 1}

test stage-code-2 {a garbled comparator bit fails} -body {
    ::scrim::correct::stage_code 1 x
} -returnCodes error -match glob -result {comparator bit 'x'*}

test value-1 {mid-scale codes give the nominal mid value} -body {
    ::scrim::correct::value {0 0 0 0 0 0} 4 $nominal
} -result 256.0

test value-2 {the extremes span 0 to 511} -body {
    list [::scrim::correct::value {-1 -1 -1 -1 -1 -1} 0 $nominal] \
         [::scrim::correct::value {1 1 1 1 1 1} 7 $nominal]
} -result {0.0 511.0}

test value-3 {stage one weight enters with its sign, and swapping signs moves the value} -body {
    set weights {w1_pos 127.5 w1_neg -128.25 w2_pos 64.0 w2_neg -64.0}
    list [::scrim::correct::value {1 0 0 0 0 0} 4 $weights] \
         [::scrim::correct::value {-1 0 0 0 0 0} 4 $weights]
} -result {383.5 127.75}

test value-4 {stage two weights are not stage one weights} -body {
    set weights {w1_pos 128.0 w1_neg -128.0 w2_pos 63.0 w2_neg -65.0}
    list [::scrim::correct::value {0 1 0 0 0 0} 4 $weights] \
         [::scrim::correct::value {0 -1 0 0 0 0} 4 $weights]
} -result {319.0 191.0}

test value-5 {a missing weight fails} -body {
    ::scrim::correct::value {0 0 0 0 0 0} 4 {w1_pos 128 w1_neg -128 w2_pos 64}
} -returnCodes error -match glob -result {weight w2_neg missing*}

test value-6 {a flash code out of range fails} -body {
    ::scrim::correct::value {0 0 0 0 0 0} 8 $nominal
} -returnCodes error -match glob -result {flash code '8'*}

test code8-1 {every end code is two raw steps wide} -body {
    lmap value {0 1 2 255 256 510 511} {::scrim::correct::code8 $value}
} -result {0 0 1 127 128 255 255}

test code8-2 {a sum above 511 clips to 255 and below 0 to 0} -body {
    list [::scrim::correct::code8 515.25] [::scrim::correct::code8 -3.0]
} -result {255 0}

test code8-3 {the rounding edge lies midway between raw codes} -body {
    lmap value {1.49 1.51 255.98 256.02} {::scrim::correct::code8 $value}
} -result {0 1 128 128}

test calibration-1 {true weights under a 0.1% stage gain error keep the corrected transfer within half an LSB9 of a line} -body {
    # stage two residue gain 0.999: its true weights are 63.936 and stage one's 127.872
    set weights {w1_pos 127.872 w1_neg -127.872 w2_pos 63.936 w2_neg -63.936}
    set worst 0.0
    foreach input {-0.55 -0.31 -0.12 0.0 0.07 0.16 0.29 0.44 0.58} {
        # run an ideal pipeline with the one gain error and compare the corrected value with a line
        set x $input
        set codes {}
        foreach k {1 2 3 4 5 6} {
            set code [expr {$x > 0.15 ? 1 : ($x > -0.15 ? 0 : -1)}]
            lappend codes $code
            set gain [expr {$k == 2 ? 0.999 : 1.0}]
            set x [expr {$gain * (2.0 * $x - $code * 0.6)}]
        }
        set flash [expr {max(0, min(7, int(floor($x / 0.15 + 4.0))))}]
        set value [::scrim::correct::value $codes $flash $weights]
        set ideal [expr {255.5 + $input / (1.2 / 512.0) * 0.999}]
        set worst [expr {max($worst, abs($value - $ideal))}]
    }
    expr {$worst <= 0.5 + 1e-9}
} -result 1

test read-codes-1 {stage one is the last character of each word} -body {
    ::scrim::correct::read_codes [file join $cases codes_two_words.txt]
} -result {{0 {1 0 0 0 0 0} 5} {1 {0 -1 -1 -1 -1 1} 3}}

test read-codes-2 {a garbled line fails} -body {
    ::scrim::correct::read_codes [file join $cases codes_short_word.txt]
} -returnCodes error -match glob -result {*cannot parse line*}

test read-codes-3 {an empty file fails} -body {
    ::scrim::correct::read_codes [file join $cases codes_empty.txt]
} -returnCodes error -match glob -result {*no codes}

test read-weights-1 {register values are LSB9 with six fraction bits} -body {
    ::scrim::correct::read_weights [file join $cases weights_example.txt]
} -result {w1_pos 127.75 w1_neg -128.25 w2_pos 64.015625 w2_neg -63.5}

test read-weights-2 {a missing weight fails} -body {
    ::scrim::correct::read_weights [file join $cases weights_missing.txt]
} -returnCodes error -match glob -result {*weight w2_neg missing}

cleanupTests
