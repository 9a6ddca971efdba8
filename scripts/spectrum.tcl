# Coherent spectrum figures

namespace eval ::scrim::spectrum {}

proc ::scrim::spectrum::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# one-sided power of each bin, DC to Nyquist
proc ::scrim::spectrum::bin_powers {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set index 0
        foreach sample $samples {
            set phase [expr {2.0 * $pi * $bin * $index / $count}]
            set re [expr {$re + $sample * cos($phase)}]
            set im [expr {$im - $sample * sin($phase)}]
            incr index
        }
        set power [expr {($re * $re + $im * $im) / double($count * $count)}]
        if {$bin > 0 && $bin < $count / 2.0} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# SNDR, SFDR and ENOB of a coherent record
proc ::scrim::spectrum::analyze {samples cycles} {
    set count [llength $samples]
    if {$count < 8} {
        error "record of $count samples is too short"
    }
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "sample '$sample' is not a number"
        }
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "cycles '$cycles' must be a whole number between 0 and [expr {$count / 2}]"
    }
    if {[gcd $cycles $count] != 1} {
        error "$cycles cycles in $count samples repeat codes; choose coprime numbers"
    }

    set powers [bin_powers $samples]
    set signal [lindex $powers $cycles]
    set noise 0.0
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $cycles} continue
        set power [lindex $powers $bin]
        set noise [expr {$noise + $power}]
        set spur [expr {max($spur, $power)}]
    }
    set total [expr {$signal + $noise + [lindex $powers 0]}]
    if {$signal <= 1e-12 * $total || $signal <= 0.0} {
        error "no signal in bin $cycles"
    }

    # floor an exact record at 200 dB instead of dividing by zero
    set floor [expr {$signal * 1e-20}]
    set sndr [expr {10.0 * log10($signal / max($noise, $floor))}]
    set sfdr [expr {10.0 * log10($signal / max($spur, $floor))}]
    return [dict create sndr_db $sndr sfdr_db $sfdr enob [expr {($sndr - 1.76) / 6.02}] signal_power $signal]
}
