# Comparison with a reference run

namespace eval ::scrim::reference {}

set here [file dirname [file normalize [info script]]]
source [file join $here correct.tcl]
source [file join $here decisions.tcl]

# corrected value with nominal weights of every aligned word in a trace
proc ::scrim::reference::read_trace {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 7} {
            error "$path: cannot parse line '$line'"
        }
        lassign $line sample high low flash
        if {![string is integer -strict $sample] || ![regexp {^[01]{6}$} $high] || ![regexp {^[01]{6}$} $low]} {
            error "$path: cannot parse line '$line'"
        }
        set codes [::scrim::correct::word_codes $high $low]
        dict set values $sample [::scrim::correct::value $codes $flash $::scrim::correct::nominal]
    }
    if {![dict size $values]} {
        error "$path: no aligned words"
    }
    return $values
}

# samples that both runs converted, and those whose values differ
proc ::scrim::reference::compare_values {first second} {
    set compared 0
    set differences {}
    dict for {sample value} $first {
        if {![dict exists $second $sample]} continue
        incr compared
        if {$value != [dict get $second $sample]} {
            lappend differences [list $sample $value [dict get $second $sample]]
        }
    }
    if {!$compared} {
        error "the two runs have no sample in common"
    }
    return [list $compared $differences]
}

# compare two run folders given on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/reference.tcl RUN_FOLDER REFERENCE_FOLDER"
        exit 2
    }
    lassign $argv run reference
    set status 0
    if {[catch {
        puts "comparing $run with $reference"
        lassign [::scrim::reference::compare_values \
            [::scrim::reference::read_trace [file join $run trace.txt]] \
            [::scrim::reference::read_trace [file join $reference trace.txt]]] samples differences
        foreach difference $differences {
            puts stderr "sample [lindex $difference 0]: value [lindex $difference 1] against [lindex $difference 2]"
        }
        puts "samples_compared = $samples"
        puts "value_differences = [llength $differences]"
        if {[llength $differences]} {
            set status 1
        }

        # decisions with more than 50 mV of drive in both runs
        lassign [::scrim::decisions::compare \
            [::scrim::decisions::read_records [file join $run decisions.txt]] \
            [::scrim::decisions::read_records [file join $reference decisions.txt]] 0.05 0.2e-9] decisions flips
        foreach flip $flips {
            lassign $flip name instant drive other
            puts stderr [format "%s at %.3f ns differs with %.1f and %.1f mV of drive" $name [expr {$instant * 1e9}] [expr {$drive * 1e3}] [expr {$other * 1e3}]]
        }
        puts "decisions_compared = $decisions"
        puts "decision_differences = [llength $flips]"
        if {[llength $flips]} {
            set status 1
        }
    } message]} {
        puts stderr "comparison cannot run: $message"
        exit 1
    }
    exit $status
}
