# Device terminal voltages

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
namespace eval ::scrim::devices {}
package provide scrim::devices 1.0

# read a table of node voltages, one column a node in the order given
proc ::scrim::devices::read_record {path nodes} {
    if {![file readable $path]} {
        error "$path: no such record"
    }
    lassign [::scrim::waveform::read_table $path [llength $nodes]] times columns
    set record [dict create times $times]
    foreach node $nodes column $columns {
        dict set record node $node $column
    }
    return $record
}

# largest |Vgs|, |Vgd| or |Vds| from an instant on, over devices given as name drain gate source
# Node 0 is ground. The result names the device, the pair of terminals and the instant.
proc ::scrim::devices::worst {record devices from} {
    if {[llength $devices] == 0} {
        error "no devices"
    }
    set times [dict get $record times]
    set count [llength $times]
    if {!([lindex $times end] > $from)} {
        error "the record ends before $from s"
    }
    set worst [dict create volts -1 device {} terminals {} time {}]
    foreach device $devices {
        if {[llength $device] != 4} {
            error "device '$device' is not name drain gate source"
        }
        lassign $device name drain gate source
        foreach node [list $drain $gate $source] {
            if {$node ne "0" && ![dict exists $record node $node]} {
                error "device $name: node $node is not in the record"
            }
        }
        foreach {terminals first second} [list gs $gate $source gd $gate $drain ds $drain $source] {
            set a [column $record $first $count]
            set b [column $record $second $count]
            foreach t $times x $a y $b {
                if {$t < $from} {
                    continue
                }
                set volts [expr {abs($x - $y)}]
                if {$volts > [dict get $worst volts]} {
                    set worst [dict create volts $volts device $name terminals $terminals time $t]
                }
            }
        }
    }
    return $worst
}

# one node's values, or zeros for ground
proc ::scrim::devices::column {record node count} {
    if {$node eq "0"} {
        return [lrepeat $count 0.0]
    }
    set values [dict get $record node $node]
    if {[llength $values] != $count} {
        error "node $node has [llength $values] values for $count times"
    }
    return $values
}
