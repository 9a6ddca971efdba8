# Netlist rewriting

namespace eval ::scrim::netlist {
    variable mos_models {^sky130_fd_pr__(special_)?[np]fet_}

    # drain-side and source-side parameters, exchanged with the terminals
    variable swaps {ad as pd ps nrd nrs sa sb}
}

# split one logical line into words, keeping braces and quotes whole
proc ::scrim::netlist::words {line} {
    set words {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $line ""] {
        if {$quoted} {
            append word $char
            if {$char eq "'"} {
                set quoted 0
            }
            continue
        }
        switch -- $char {
            "'" {
                set quoted 1
                append word $char
            }
            "\{" {
                incr depth
                append word $char
            }
            "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "unbalanced braces in '$line'"
                }
                append word $char
            }
            " " - "\t" {
                if {$depth > 0} {
                    append word $char
                } elseif {$word ne ""} {
                    lappend words $word
                    set word ""
                }
            }
            default {
                append word $char
            }
        }
    }
    if {$depth != 0 || $quoted} {
        error "unbalanced braces or quotes in '$line'"
    }
    if {$word ne ""} {
        lappend words $word
    }

    # join "name = value" and "name= value" into one word
    set joined {}
    foreach word $words {
        if {[llength $joined] > 0 && ($word eq "=" || [string index $word 0] eq "="
                                      || [string index [lindex $joined end] end] eq "=")} {
            lset joined end "[lindex $joined end]$word"
        } else {
            lappend joined $word
        }
    }
    return $joined
}

# name, nodes, model and parameters of a MOS line, or an empty dict for any other line
proc ::scrim::netlist::device {line} {
    variable mos_models
    set words [words $line]
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {$letter ni {x m}} {
        return {}
    }

    # the model is the last word ahead of the parameters
    set first [llength $words]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} {
            set first $i
            break
        }
    }
    set model [lindex $words [expr {$first - 1}]]
    if {![regexp -nocase $mos_models $model]} {
        return {}
    }
    set nodes [lrange $words 1 [expr {$first - 2}]]
    if {[llength $nodes] != 4} {
        error "MOS line with [llength $nodes] nodes: '$line'"
    }

    set params {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> name value]} {
            error "unreadable parameter '$word' in '$line'"
        }
        set name [string tolower $name]
        if {[dict exists $params $name]} {
            error "parameter $name given twice in '$line'"
        }
        dict set params $name $value
    }
    return [dict create name [lindex $words 0] nodes $nodes model $model params $params]
}

# key shared by exactly the devices that are parallel copies of each other
proc ::scrim::netlist::key {device} {
    variable swaps
    lassign [string tolower [dict get $device nodes]] drain gate source bulk
    set params [dict remove [dict get $device params] m]
    set params [dict map {name value} $params {string tolower $value}]

    # drain and source exchanged, with their junction parameters
    set swapped $params
    foreach {one other} $swaps {
        dict unset swapped $one
        dict unset swapped $other
        if {[dict exists $params $one]} {
            dict set swapped $other [dict get $params $one]
        }
        if {[dict exists $params $other]} {
            dict set swapped $one [dict get $params $other]
        }
    }
    set model [string tolower [dict get $device model]]
    set forward [list $model $gate $bulk $drain $source [lsort -stride 2 -index 0 $params]]
    set reverse [list $model $gate $bulk $source $drain [lsort -stride 2 -index 0 $swapped]]
    return [lindex [lsort [list $forward $reverse]] 0]
}

# multiplier of a device, or an empty string when it is not a whole number
proc ::scrim::netlist::multiplier {device} {
    if {![dict exists $device params m]} {
        return 1
    }
    set m [dict get $device params m]
    if {[string is integer -strict $m] && $m > 0} {
        return $m
    }
    return ""
}

# netlist text with parallel identical MOS merged into one instance with m=
# Returns a dict: netlist, before and after (MOS instances).
proc ::scrim::netlist::merge {text} {
    # gather logical lines, each with its own physical lines
    set entries {}
    foreach line [split $text \n] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+"} {
            set last [expr {[llength $entries] - 1}]
            while {$last >= 0 && [dict get [lindex $entries $last] comment]} {
                incr last -1
            }
            if {$last < 0} {
                error "continuation line with no line before it: '$line'"
            }
            set entry [lindex $entries $last]
            dict append entry logical " [string range $trimmed 1 end]"
            dict lappend entry lines $line
            lset entries $last $entry
            continue
        }
        set comment [expr {$trimmed eq "" || [string index $trimmed 0] eq "*"}]
        lappend entries [dict create logical $line lines [list $line] comment $comment]
    }

    # group the devices of each subcircuit by key
    set scope 0
    set groups {}
    set kept {}
    set before 0
    for {set i 0} {$i < [llength $entries]} {incr i} {
        set entry [lindex $entries $i]
        if {[dict get $entry comment]} {
            continue
        }
        set logical [string trim [dict get $entry logical]]
        if {[regexp -nocase {^\.(subckt|ends)\M} $logical]} {
            incr scope
            continue
        }
        set device [device $logical]
        if {$device eq ""} {
            continue
        }
        incr before
        set m [multiplier $device]
        if {$m eq ""} {
            continue
        }
        dict lappend groups [list $scope [key $device]] [list $i $m $device]
    }

    # keep the first of each group with the sum of the multipliers
    set drop {}
    set rewrite {}
    dict for {key members} $groups {
        if {[llength $members] < 2} {
            continue
        }
        set total 0
        foreach member $members {
            incr total [lindex $member 1]
        }
        lassign [lindex $members 0] first m device
        dict set rewrite $first [list $device $total]
        foreach member [lrange $members 1 end] {
            dict set drop [lindex $member 0] 1
        }
    }

    set lines {}
    for {set i 0} {$i < [llength $entries]} {incr i} {
        if {[dict exists $drop $i]} {
            continue
        }
        set entry [lindex $entries $i]
        if {[dict exists $rewrite $i]} {
            lassign [dict get $rewrite $i] device total
            set params [dict remove [dict get $device params] m]
            set words [concat [list [dict get $device name]] [dict get $device nodes] [list [dict get $device model]]]
            dict for {name value} $params {
                lappend words $name=$value
            }
            lappend words m=$total
            lappend lines [join $words " "]
        } else {
            lappend lines {*}[dict get $entry lines]
        }
    }
    set after [expr {$before - [dict size $drop]}]
    return [dict create netlist [join $lines \n] before $before after $after]
}

# merge netlist files into one, and report the MOS instances before and after
proc ::scrim::netlist::merge_files {paths output} {
    set text ""
    foreach path $paths {
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    set result [merge $text]
    set channel [open $output w]
    puts $channel [dict get $result netlist]
    close $channel
    return [dict remove $result netlist]
}
