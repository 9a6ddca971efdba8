# Strobe windows

namespace eval ::scrim::strobes {}

# rising crossings of a level, interpolated between points
proc ::scrim::strobes::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform of [llength $times] times and [llength $values] values"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {![string is double -strict $t1] || ![string is double -strict $v1]} {
            error "'$t1 $v1' is not a pair of numbers"
        }
        if {$v0 < $level && $v1 >= $level} {
            lappend found [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# one strobe a period for each net, from its offset in the period
# Each net has a list of offsets that repeats, one for each period of the
# supply ripple. A strobe is planned only if its decision can be read before
# the run ends.
proc ::scrim::strobes::plan {offsets period periods read_after} {
    set strobes {}
    for {set p 0} {$p < $periods} {incr p} {
        dict for {net list} $offsets {
            set offset [lindex $list [expr {$p % [llength $list]}]]
            set instant [expr {$p * $period + $offset}]
            if {$instant + $read_after < $periods * $period} {
                lappend strobes [list $net $instant]
            }
        }
    }
    return [lsort -real -index 1 $strobes]
}

# merged intervals from before each strobe to after it
proc ::scrim::strobes::windows {strobes before after} {
    set merged {}
    foreach strobe [lsort -real -index 1 $strobes] {
        set start [expr {[lindex $strobe 1] - $before}]
        set end [expr {[lindex $strobe 1] + $after}]
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $end)}]
        } else {
            lappend merged [list $start $end]
        }
    }
    return $merged
}

# stretches from the clock edge before each window to the window
# The clock generator's delay chain runs from the edge to the strobe, and its
# timing moves by up to 0.3 ns when the solver crosses it in long steps.
proc ::scrim::strobes::lead_ins {windows half_period} {
    set lead_ins {}
    set previous 0.0
    foreach window $windows {
        set start [lindex $window 0]
        set edge [expr {max($previous, floor($start / $half_period) * $half_period)}]
        if {$edge < $start} {
            lappend lead_ins [list $edge $start]
        }
        set previous [lindex $window 1]
    }
    return $lead_ins
}

# PWL points with a corner every step through each stretch
# Stretches are start, end and step. The values alternate, so every point is
# a corner where ngspice places a time point.
proc ::scrim::strobes::pwl {stretches} {
    set points [list 0 0]
    set value 0
    set last 0.0
    foreach stretch [lsort -real -index 0 $stretches] {
        lassign $stretch start end step
        if {$step <= 0} {
            error "step $step must be positive"
        }
        if {$start < $last || $end <= $start} {
            error "stretch at [format %.4g $start] s overlaps the one before it"
        }
        set count [expr {int(ceil(($end - $start) / $step - 1e-6))}]
        for {set i 0} {$i <= $count} {incr i} {
            set t [format %.6e [expr {min($end, $start + $i * $step)}]]
            if {$t <= [lindex $points end-1]} continue
            set value [expr {1 - $value}]
            lappend points $t $value
        }
        set last $end
    }
    return $points
}

# planned strobes that the run missed, and crossings outside their windows
# Each crossing is matched to the nearest planned strobe of its net, and it
# must lie within the ripple allowance of that strobe.
proc ::scrim::strobes::verify {strobes found allowance} {
    set problems {}
    set planned {}
    foreach strobe $strobes {
        dict lappend planned [lindex $strobe 0] [lindex $strobe 1]
    }
    dict for {net instants} $planned {
        if {![dict exists $found $net]} {
            lappend problems "no crossings of $net"
            continue
        }
        set seen [lmap instant $instants {expr 0}]
        foreach crossing [dict get $found $net] {
            set nearest -1
            set distance Inf
            for {set i 0} {$i < [llength $instants]} {incr i} {
                set gap [expr {abs($crossing - [lindex $instants $i])}]
                if {$gap < $distance} {
                    set distance $gap
                    set nearest $i
                }
            }
            if {$distance > $allowance} {
                # crossings after the last readable strobe are not planned
                if {$crossing > [lindex $instants end]} continue
                lappend problems [format "%s crosses at %.3f ns, %.3f ns from its window's strobe" \
                    $net [expr {$crossing * 1e9}] [expr {$distance * 1e9}]]
                continue
            }
            lset seen $nearest [expr {[lindex $seen $nearest] + 1}]
        }
        foreach instant $instants count $seen {
            if {$count != 1} {
                lappend problems [format "%s has %d crossings in its window at %.3f ns" \
                    $net $count [expr {$instant * 1e9}]]
            }
        }
    }
    return $problems
}
