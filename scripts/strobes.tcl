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

# B-source expression that paces the time step through stretches of a cycle
# A sine on a capacitor holds ngspice's time step near a fixed fraction of its
# own period wherever the sine is switched on, by truncation error alone, so
# the solver is never cut back to first order as it is after every PWL corner.
# Each stretch gets a flat-topped bump that repeats with the cycle. The
# largest step is about 0.175 / frequency at reltol 1e-3 and 0.055 / frequency
# at 1e-5, which the caller gives as the fraction.
proc ::scrim::strobes::pacer {stretches cycle step {fraction 0.175}} {
    if {$step <= 0 || $cycle <= 0} {
        error "step $step and cycle $cycle must be positive"
    }
    if {![llength $stretches]} {
        error "no stretches to pace"
    }
    set phase [format "(time-%.6e*floor(time/%.6e))" $cycle $cycle]
    set bumps {}
    foreach stretch $stretches {
        lassign $stretch start end
        if {$end <= $start || $start < 0 || $end > $cycle} {
            error "stretch [format %.4g $start] to [format %.4g $end] s does not fit the cycle"
        }
        set middle [format %.6e [expr {($start + $end) / 2.0}]]
        set half [format %.6e [expr {($end - $start) / 2.0 + 0.05e-9}]]
        lappend bumps "exp(-pow(($phase-$middle)*($phase-$middle)/($half*$half),8))"
    }
    set frequency [format %.6e [expr {$fraction / $step}]]
    return "sin(6.2831853*$frequency*time)*([join $bumps +])"
}
