# Comparator decision check

namespace eval ::scrim::decisions {}

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# one record a strobe: comparator, strobe instant, drive pb - pa, decision
# The drive is read just before the strobe and the decision after it. OUTP
# high means that pa is the lower side, so a positive drive asks for a 1.
proc ::scrim::decisions::records {comparator times pa pb outp strobes read_before read_after supply} {
    set records {}
    foreach instant $strobes {
        set before [expr {$instant - $read_before}]
        set after [expr {$instant + $read_after}]
        set drive [expr {[::scrim::waveform::interpolate $times $pb $before] - [::scrim::waveform::interpolate $times $pa $before]}]
        set level [::scrim::waveform::interpolate $times $outp $after]
        lappend records [list $comparator $instant $drive [expr {$level > $supply / 2.0 ? 1 : 0}]]
    }
    return $records
}

# signed margin of one decision: positive when it follows its drive
proc ::scrim::decisions::margin {drive decision} {
    switch -- $decision {
        1 { return $drive }
        0 { return [expr {-$drive}] }
        default { error "decision '$decision' is not 0 or 1" }
    }
}

# every decision against its drive, and the count against the strobes
# The expected counts come from the strobes of each comparator, counted apart
# from the records. A decision that goes against more than band of drive is
# a failure, and a record short or over the count is an error.
proc ::scrim::decisions::check {records expected band} {
    set counts {}
    dict for {comparator count} $expected {
        dict set counts $comparator 0
    }
    set failures {}
    set worst {}
    set agreeing {}
    foreach record $records {
        if {[llength $record] != 4} {
            error "record '$record' is not comparator, instant, drive, decision"
        }
        lassign $record comparator instant drive decision
        if {![dict exists $counts $comparator]} {
            error "record of an unknown comparator '$comparator'"
        }
        foreach number [list $instant $drive] {
            if {![string is double -strict $number]} {
                error "$comparator: '$number' is not a number"
            }
        }
        dict incr counts $comparator
        set margin [margin $drive $decision]
        if {![llength $worst] || $margin < [lindex $worst 0]} {
            set worst [list $margin $comparator $instant]
        }
        if {$margin >= 0 && (![llength $agreeing] || $margin < [lindex $agreeing 0])} {
            set agreeing [list $margin $comparator $instant]
        }
        if {$margin < -$band} {
            lappend failures [list $comparator $instant $drive $decision]
        }
    }
    set total 0
    dict for {comparator count} $expected {
        if {[dict get $counts $comparator] != $count} {
            error "$comparator has [dict get $counts $comparator] decisions checked of $count strobes"
        }
        incr total $count
    }
    if {$total == 0} {
        error "no decisions to check"
    }
    return [dict create count $total worst $worst agreeing $agreeing failures $failures]
}

# decisions of two runs that differ where both saw more than band of drive
proc ::scrim::decisions::compare {first second band tolerance} {
    set index {}
    foreach record $second {
        lassign $record comparator instant drive decision
        dict lappend index $comparator [list $instant $drive $decision]
    }
    set end [expr {min([lindex [lsort -real -index 1 $first] end 1], [lindex [lsort -real -index 1 $second] end 1])}]
    set compared 0
    set differences {}
    foreach record $first {
        lassign $record comparator instant drive decision
        if {$instant > $end + $tolerance} continue
        if {![dict exists $index $comparator]} {
            error "the second run has no decisions of $comparator"
        }
        set match {}
        foreach other [dict get $index $comparator] {
            if {abs([lindex $other 0] - $instant) <= $tolerance} {
                set match $other
                break
            }
        }
        if {![llength $match]} {
            error [format "the second run has no decision of %s at %.3f ns" $comparator [expr {$instant * 1e9}]]
        }
        lassign $match - other_drive other_decision
        if {abs($drive) <= $band || abs($other_drive) <= $band} continue
        incr compared
        if {$decision != $other_decision} {
            lappend differences [list $comparator $instant $drive $other_drive]
        }
    }
    return [list $compared $differences]
}

# records from a file of one record a line
proc ::scrim::decisions::read_records {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set records {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]] || [lindex $line 3] ni {0 1}} {
            error "$path: cannot parse line '$line'"
        }
        lappend records $line
    }
    if {![llength $records]} {
        error "$path: no decisions"
    }
    return $records
}
