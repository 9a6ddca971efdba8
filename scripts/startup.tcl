# Start-up measurement

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
namespace eval ::scrim::startup {}
package provide scrim::startup 1.0

# read the start-up table: four common modes, four bias currents, IREF, period
proc ::scrim::startup::read_record {path} {
    if {![file readable $path]} {
        error "$path: no such record"
    }
    lassign [::scrim::waveform::read_table $path 10] times columns
    set period [lindex $columns 9 end]
    if {!($period > 0)} {
        error "$path: period $period is not positive"
    }
    return [dict create times $times columns [lrange $columns 0 8] period $period]
}

# one instant a period, at offset into it, inside the record
proc ::scrim::startup::instants {period offset end} {
    set instants {}
    for {set k 0} {$k * $period + $offset <= $end} {incr k} {
        lappend instants [expr {$k * $period + $offset}]
    }
    if {[llength $instants] < 2} {
        error "record of $end s holds fewer than two periods of $period s"
    }
    return $instants
}

# settling instant and final value of one output's common mode
proc ::scrim::startup::settling {times values period offset band} {
    set instants [instants $period $offset [lindex $times end]]
    set samples [::scrim::waveform::sample $times $values $instants]
    set settle [::scrim::waveform::settle_time $instants $samples $band]
    return [dict create settle $settle final [lindex $samples end]]
}

# latest settling instant and largest final error over stages
proc ::scrim::startup::worst {results target} {
    if {[llength $results] == 0} {
        error "no stage results"
    }
    set worst [dict create settle -1 error -1 settle_stage {} error_stage {}]
    foreach {stage result} $results {
        foreach key {settle final} {
            if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
                error "stage $stage has no numeric $key"
            }
        }
        set error [expr {abs([dict get $result final] - $target)}]
        if {[dict get $result settle] > [dict get $worst settle]} {
            dict set worst settle [dict get $result settle]
            dict set worst settle_stage $stage
        }
        if {$error > [dict get $worst error]} {
            dict set worst error $error
            dict set worst error_stage $stage
        }
    }
    return $worst
}

# largest error of currents against their ratios to a reference, in percent
proc ::scrim::startup::bias_error {currents ratios reference} {
    if {[llength $currents] != [llength $ratios] || [llength $currents] == 0} {
        error "[llength $currents] currents for [llength $ratios] ratios"
    }
    if {![string is double -strict $reference] || $reference == 0} {
        error "reference current '$reference' is unusable"
    }
    set worst -1.0
    foreach current $currents ratio $ratios {
        if {![string is double -strict $current]} {
            error "'$current' is not a current"
        }
        set worst [expr {max($worst, abs($current / ($ratio * $reference) - 1.0) * 100.0)}]
    }
    return $worst
}

# fail unless a margin of whole periods follows the settling instant
proc ::scrim::startup::check_record {settle end period margin} {
    set latest [expr {$end - $margin * $period}]
    if {$settle > $latest} {
        error "settling at [format %.0f [expr {$settle * 1e9}]] ns lies in the record's last $margin periods"
    }
}
