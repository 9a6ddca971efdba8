# Flash threshold grid measurement

package require Tcl 8.6
namespace eval ::scrim::flash {}
package provide scrim::flash 1.0

# read the decision record: a header, then one line a decision
# Each line holds the decision's index, common-mode block, place in its block,
# requested input, retimed DITH, both stage outputs and the seven flash outputs.
proc ::scrim::flash::read_record {path} {
    if {![file readable $path]} {
        error "$path: no such record"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^decisions (\d+) supply (\S+)$} [string trim [lindex $lines 0]] -> count supply]
        || ![string is double -strict $supply] || !($supply > 1.0)} {
        error "$path: no header line 'decisions N supply V'"
    }
    set decisions {}
    set expected 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 14} {
            error "$path: decision $expected has [llength $fields] fields, not 14"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: decision $expected has a field '$field' that is not a number"
            }
        }
        lassign $fields index block place requested dith p q
        if {$index != $expected} {
            error "$path: decision $index where $expected was expected"
        }
        foreach value [concat [list $dith $p $q] [lrange $fields 7 end]] {
            if {$value < -0.3 || $value > $supply + 0.3} {
                error "$path: decision $index has a voltage $value outside the supply, a failed read"
            }
        }
        if {$block < 0 || $place < 0} {
            error "$path: decision $index has no place in the schedule"
        }
        lappend decisions [dict create index $index block [expr {round($block)}] place [expr {round($place)}] \
            requested $requested dith [level $dith $supply] diff [expr {$p - $q}] cm [expr {($p + $q) / 2.0}] \
            word [lmap value [lrange $fields 7 end] {level $value $supply}]]
        incr expected
    }
    if {$expected != $count} {
        error "$path: [expr {$expected - 1}] decisions of [expr {$count - 1}]"
    }
    return [dict create supply $supply decisions $decisions]
}

# a logic level, which must be resolved
proc ::scrim::flash::level {volts supply} {
    if {$volts > 0.8 * $supply} {
        return 1
    }
    if {$volts < 0.2 * $supply} {
        return 0
    }
    error "level $volts V is neither high nor low"
}

# decisions of the grid, without the settling ones
proc ::scrim::flash::grid {decisions settling} {
    lmap decision $decisions {
        if {[dict get $decision place] < $settling} {
            continue
        }
        set decision
    }
}

# check that every block and DITH state holds the whole grid
proc ::scrim::flash::check_groups {decisions blocks size} {
    foreach block $blocks {
        foreach dith {0 1} {
            set found 0
            foreach decision $decisions {
                if {[dict get $decision block] == $block && [dict get $decision dith] == $dith} {
                    incr found
                }
            }
            if {$found != $size} {
                error "block $block with DITH $dith holds $found decisions, not $size"
            }
        }
    }
}

# nominal threshold of comparator j (1 to 7), in volts
proc ::scrim::flash::threshold {j dith} {
    expr {0.15 * ($j - 4) + 0.075 * $dith}
}

# bound on a threshold error from decisions at signed distances from it
# Pairs are {distance right}. A side's bound is the nearest right decision
# beyond every wrong one on that side. The result is empty when a side has
# no such decision.
proc ::scrim::flash::bound {pairs} {
    set wrong_above 0.0
    set wrong_below 0.0
    foreach pair $pairs {
        lassign $pair distance right
        if {!$right && $distance > 0} {
            set wrong_above [expr {max($wrong_above, $distance)}]
        } elseif {!$right && $distance < 0} {
            set wrong_below [expr {min($wrong_below, $distance)}]
        }
    }
    set above {}
    set below {}
    foreach pair $pairs {
        lassign $pair distance right
        if {$right && $distance > $wrong_above && ($above eq {} || $distance < $above)} {
            set above $distance
        }
        if {$right && $distance < $wrong_below && ($below eq {} || $distance > $below)} {
            set below $distance
        }
    }
    if {$above eq {} || $below eq {}} {
        return {}
    }
    expr {max($above, -$below)}
}

# threshold error bound of every comparator in every block and DITH state
proc ::scrim::flash::bounds {decisions} {
    set groups [dict create]
    foreach decision $decisions {
        set dith [dict get $decision dith]
        foreach j {1 2 3 4 5 6 7} high [dict get $decision word] {
            set distance [expr {[dict get $decision diff] - [threshold $j $dith]}]
            if {$distance == 0} {
                continue
            }
            dict lappend groups [list [dict get $decision block] $dith $j] \
                [list $distance [expr {$high == ($distance > 0)}]]
        }
    }
    dict map {key pairs} $groups {
        bound $pairs
    }
}

# largest bound and where it is, an unbounded error first
proc ::scrim::flash::worst {bounds} {
    if {[dict size $bounds] == 0} {
        error "no threshold bounds"
    }
    set worst [dict create bound -1.0 key {}]
    foreach key [lsort [dict keys $bounds]] {
        set value [dict get $bounds $key]
        if {$value eq {}} {
            return [dict create bound {} key $key]
        }
        if {$value > [dict get $worst bound]} {
            set worst [dict create bound $value key $key]
        }
    }
    return $worst
}

# words with a comparator high above one that is low
proc ::scrim::flash::bubbles {decisions} {
    set found {}
    foreach decision $decisions {
        set previous 1
        foreach high [dict get $decision word] {
            if {$high > $previous} {
                lappend found [dict get $decision index]
                break
            }
            set previous $high
        }
    }
    return $found
}

# mean output common mode and largest tracking error of each block
proc ::scrim::flash::blocks {decisions} {
    set sums [dict create]
    foreach decision $decisions {
        set block [dict get $decision block]
        dict lappend sums $block [list [dict get $decision cm] \
            [expr {abs([dict get $decision diff] - [dict get $decision requested])}]]
    }
    dict map {block pairs} $sums {
        set total 0.0
        set track 0.0
        foreach pair $pairs {
            set total [expr {$total + [lindex $pair 0]}]
            set track [expr {max($track, [lindex $pair 1])}]
        }
        dict create cm [expr {$total / [llength $pairs]}] track $track
    }
}
