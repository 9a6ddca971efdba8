# Spectrum tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

# sine record with optional second harmonic and quantisation
proc sine {count cycles amplitude {harmonic 0.0} {step 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $count + 0.3}]
        set value [expr {$amplitude * sin($phase) + $harmonic * sin(2.0 * $phase)}]
        if {$step > 0.0} {
            set value [expr {$step * floor($value / $step + 0.5)}]
        }
        lappend samples $value
    }
    return $samples
}

test sndr-1 {an 8-bit quantised sine at -1 dBFS gives about 49 dB} -body {
    set amplitude [expr {128.0 * pow(10.0, -1.0 / 20.0)}]
    set result [::scrim::spectrum::analyze [sine 4096 127 $amplitude 0.0 1.0] 127]
    set sndr [dict get $result sndr_db]
    expr {$sndr > 48.0 && $sndr < 50.0}
} -result 1

test sndr-2 {a harmonic 40 dB down sets SNDR and SFDR to 40 dB} -body {
    set result [::scrim::spectrum::analyze [sine 64 7 1.0 0.01] 7]
    list [format %.2f [dict get $result sndr_db]] [format %.2f [dict get $result sfdr_db]]
} -result {40.00 40.00}

test sndr-3 {halving the harmonic raises SNDR by 6 dB, not 3 or 12} -body {
    set a [dict get [::scrim::spectrum::analyze [sine 64 7 1.0 0.02] 7] sndr_db]
    set b [dict get [::scrim::spectrum::analyze [sine 64 7 1.0 0.01] 7] sndr_db]
    format %.2f [expr {$b - $a}]
} -result 6.02

test sfdr-1 {the largest spur sets SFDR, whichever comes first} -body {
    set pi [expr {acos(-1.0)}]
    set one {}
    set two {}
    for {set n 0} {$n < 64} {incr n} {
        set base [expr {sin(2.0 * $pi * 7 * $n / 64)}]
        lappend one [expr {$base + 0.01 * sin(2.0 * $pi * 14 * $n / 64) + 0.001 * sin(2.0 * $pi * 21 * $n / 64)}]
        lappend two [expr {$base + 0.001 * sin(2.0 * $pi * 14 * $n / 64) + 0.01 * sin(2.0 * $pi * 21 * $n / 64)}]
    }
    list [format %.1f [dict get [::scrim::spectrum::analyze $one 7] sfdr_db]] \
         [format %.1f [dict get [::scrim::spectrum::analyze $two 7] sfdr_db]]
} -result {40.0 40.0}

test dc-1 {a DC offset moves neither SNDR nor SFDR, so bin 0 is not noise} -body {
    set clean [sine 64 7 1.0 0.01]
    set offset [lmap sample $clean {expr {$sample + 127.5}}]
    set a [::scrim::spectrum::analyze $clean 7]
    set b [::scrim::spectrum::analyze $offset 7]
    list [format %.2f [dict get $b sndr_db]] [format %.2f [dict get $b sfdr_db]] \
         [format %.3f [expr {abs([dict get $b sndr_db] - [dict get $a sndr_db])}]]
} -result {40.00 40.00 0.000}

test enob-1 {ENOB follows SNDR} -body {
    format %.3f [dict get [::scrim::spectrum::analyze [sine 64 7 1.0 0.01] 7] enob]
} -result 6.352

test input-1 {a garbled sample fails} -body {
    ::scrim::spectrum::analyze [lreplace [sine 64 7 1.0] 5 5 abc] 7
} -returnCodes error -match glob -result {sample 'abc'*}

test input-2 {cycles that share a factor with the record fail} -body {
    ::scrim::spectrum::analyze [sine 64 8 1.0] 8
} -returnCodes error -match glob -result {*coprime*}

test input-3 {an empty record fails} -body {
    ::scrim::spectrum::analyze {} 7
} -returnCodes error -match glob -result {*too short}

test input-4 {a record with no signal in its bin fails} -body {
    ::scrim::spectrum::analyze [lrepeat 64 0.5] 7
} -returnCodes error -match glob -result {no signal*}

cleanupTests
