# Supply power from a transient

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval ::scrim::power {}

# power drawn from sources, each given as voltage and current waveform
proc ::scrim::power::total {sources from to} {
    if {[llength $sources] == 0} {
        error "no supply given"
    }
    set power 0.0
    foreach source $sources {
        lassign $source volts times currents
        set power [expr {$power + $volts * [::scrim::waveform::average $times $currents $from $to]}]
    }
    return $power
}
