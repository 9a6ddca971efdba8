# Waveform helpers

namespace eval ::scrim::waveform {}

# value at time t by linear interpolation
proc ::scrim::waveform::interpolate {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set i [lsearch -bisect -real $times $t]
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# mean of a waveform between two times, by the trapezoid rule
proc ::scrim::waveform::average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "record of [llength $times] points is too short"
    }
    foreach number [concat $times $values [list $from $to]] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    if {$from >= $to} {
        error "window start $from is not before its end $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the record"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            error "times go backwards at $t"
        }
        set previous $t
    }

    # build the window's points and integrate
    set window_times [list $from]
    set window_values [list [interpolate $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $to
    lappend window_values [interpolate $times $values $to]

    set area 0.0
    for {set i 1} {$i < [llength $window_times]} {incr i} {
        set dt [expr {[lindex $window_times $i] - [lindex $window_times [expr {$i - 1}]]}]
        set area [expr {$area + 0.5 * $dt * ([lindex $window_values $i] + [lindex $window_values [expr {$i - 1}]])}]
    }
    return [expr {$area / ($to - $from)}]
}

# ngspice wrdata table: time and one value a column pair
proc ::scrim::waveform::read_table {path columns} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    for {set c 0} {$c < $columns} {incr c} {
        set column($c) {}
    }
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 * $columns} {
            error "$path: cannot parse line '$line'"
        }
        foreach number $line {
            if {![string is double -strict $number]} {
                error "$path: cannot parse line '$line'"
            }
        }
        lappend times [lindex $line 0]
        for {set c 0} {$c < $columns} {incr c} {
            lappend column($c) [lindex $line [expr {2 * $c + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path: no data"
    }
    set data {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend data $column($c)
    }
    return [list $times $data]
}

# values at a list of instants
proc ::scrim::waveform::sample {times values instants} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform of [llength $times] times and [llength $values] values"
    }
    return [lmap t $instants {interpolate $times $values $t}]
}

# first instant after which every sample stays within band of the last one
proc ::scrim::waveform::settle_time {instants samples band} {
    if {[llength $instants] != [llength $samples] || [llength $samples] < 2} {
        error "need at least two samples, each with its instant"
    }
    foreach number [concat $instants $samples [list $band]] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    if {$band <= 0} {
        error "band $band must be positive"
    }
    set final [lindex $samples end]
    set settled [lindex $instants end]
    for {set i [expr {[llength $samples] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $samples $i] - $final) > $band} {
            break
        }
        set settled [lindex $instants $i]
    }
    return $settled
}
