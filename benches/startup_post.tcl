# Start-up figures from the supply-ramp run

source [file join [pwd] scripts startup.tcl]

set vcm 0.9
set band 0.01
set margin 10
set bias_ratio {2 2 1 1}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this through signoff"
    exit 1
}
set record [::scrim::startup::read_record [file join $env(SIGNOFF_DIR) startup.txt]]
set times [dict get $record times]
set columns [dict get $record columns]
set period [dict get $record period]
set end [lindex $times end]

# output common mode at the end of each amplify phase
set results {}
foreach stage {1 2 3 4} {
    set offset [expr {$stage % 2 ? 0.97 * $period : 0.47 * $period}]
    set result [::scrim::startup::settling $times [lindex $columns [expr {$stage - 1}]] $period $offset $band]
    puts "stage $stage: common mode settles at [format %.0f [expr {[dict get $result settle] * 1e9}]] ns to [format %.4f [dict get $result final]] V"
    lappend results $stage $result
}
set worst [::scrim::startup::worst $results $vcm]
::scrim::startup::check_record [dict get $worst settle] $end $period $margin

# bias current of each OTA over the last period, against the IREF pin current
set from [expr {$end - $period}]
set reference [::scrim::waveform::average $times [lindex $columns 8] $from $end]
puts "IREF pin current [format %.2f [expr {$reference * 1e6}]] uA"
set currents {}
foreach stage {1 2 3 4} {
    set current [::scrim::waveform::average $times [lindex $columns [expr {$stage + 3}]] $from $end]
    puts "stage $stage: bias current [format %.2f [expr {$current * 1e6}]] uA"
    lappend currents $current
}
set bias [::scrim::startup::bias_error $currents $bias_ratio $reference]

puts "cm_error_mv = [format %.2f [expr {[dict get $worst error] * 1e3}]]"
puts "bias_error_pct = [format %.2f $bias]"
puts "settle_ns = [format %.1f [expr {[dict get $worst settle] * 1e9}]]"
