# Digital correction

namespace eval ::scrim::correct {
    variable nominal {w1_pos 128.0 w1_neg -128.0 w2_pos 64.0 w2_neg -64.0}
}

# thermometer pair to stage code
proc ::scrim::correct::stage_code {high low} {
    foreach bit [list $high $low] {
        if {$bit ni {0 1}} {
            error "comparator bit '$bit' is not 0 or 1"
        }
    }
    return [expr {$high + $low - 1}]
}

# six stage codes from the high and low comparator words
# Stage one is the last character of each word.
proc ::scrim::correct::word_codes {high low} {
    if {![regexp {^[01]{6}$} $high] || ![regexp {^[01]{6}$} $low]} {
        error "comparator words '$high' and '$low' are not six bits each"
    }
    set codes {}
    for {set k 5} {$k >= 0} {incr k -1} {
        lappend codes [stage_code [string index $high $k] [string index $low $k]]
    }
    return $codes
}

# weight of one calibrated stage code
proc ::scrim::correct::weight {weights stage code} {
    switch -- $code {
        1  { return [dict get $weights w${stage}_pos] }
        0  { return 0.0 }
        -1 { return [dict get $weights w${stage}_neg] }
        default { error "stage code '$code' is not -1, 0 or 1" }
    }
}

# corrected value in LSB9
proc ::scrim::correct::value {codes flash weights} {
    if {[llength $codes] != 6} {
        error "expected six stage codes, got [llength $codes]"
    }
    if {![string is integer -strict $flash] || $flash < 0 || $flash > 7} {
        error "flash code '$flash' is not 0 to 7"
    }
    foreach key {w1_pos w1_neg w2_pos w2_neg} {
        if {![dict exists $weights $key] || ![string is double -strict [dict get $weights $key]]} {
            error "weight $key missing or not a number"
        }
    }

    set value [expr {255.5 + $flash - 3.5}]
    set value [expr {$value + [weight $weights 1 [lindex $codes 0]]}]
    set value [expr {$value + [weight $weights 2 [lindex $codes 1]]}]
    for {set k 3} {$k <= 6} {incr k} {
        set code [lindex $codes [expr {$k - 1}]]
        if {$code ni {-1 0 1}} {
            error "stage code '$code' is not -1, 0 or 1"
        }
        set value [expr {$value + $code * (1 << (8 - $k))}]
    }
    return $value
}

# 8-bit output code, with its rounding edge midway between raw codes
proc ::scrim::correct::code8 {value} {
    if {![string is double -strict $value]} {
        error "value '$value' is not a number"
    }
    set code [expr {int(floor(($value + 0.5) / 2.0))}]
    return [expr {min(255, max(0, $code))}]
}

# aligned codes written by the co-simulation wrapper
proc ::scrim::correct::read_codes {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set records {}
    foreach line $lines {
        if {[llength $line] != 4} {
            error "$path: cannot parse line '$line'"
        }
        lassign $line sample high low flash
        if {![regexp {^[01]{6}$} $high] || ![regexp {^[01]{6}$} $low] || ![string is integer -strict $flash]} {
            error "$path: cannot parse line '$line'"
        }
        lappend records [list $sample [word_codes $high $low] $flash]
    }
    if {[llength $records] == 0} {
        error "$path: no codes"
    }
    return $records
}

# weights in LSB9 from the wrapper's file of register values (LSB9/64)
proc ::scrim::correct::read_weights {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set weights {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(w[12]_(?:pos|neg))\s+(-?[0-9]+)\s*$} $line -> key register]} {
            error "$path: cannot parse line '$line'"
        }
        dict set weights $key [expr {$register / 64.0}]
    }
    foreach key {w1_pos w1_neg w2_pos w2_neg} {
        if {![dict exists $weights $key]} {
            error "$path: weight $key missing"
        }
    }
    return $weights
}
