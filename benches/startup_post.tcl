# Start-up figures from the supply-ramp run

source [file join [pwd] scripts waveform.tcl]

set period 100e-9
set periods 30
set vcm 0.9
set band 0.01
set bias_ratio {2 2 1 1}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this through signoff"
    exit 1
}
lassign [::scrim::waveform::read_table [file join $env(SIGNOFF_DIR) startup.txt] 9] times columns

# output common mode at the end of each amplify phase
set worst_settle 0.0
set worst_error 0.0
foreach stage {1 2 3 4} {
    set offset [expr {$stage % 2 ? 97e-9 : 47e-9}]
    set instants {}
    for {set k 0} {$k < $periods} {incr k} {
        set t [expr {$k * $period + $offset}]
        if {$t <= [lindex $times end]} {
            lappend instants $t
        }
    }
    set samples [::scrim::waveform::sample $times [lindex $columns [expr {$stage - 1}]] $instants]
    set settle [::scrim::waveform::settle_time $instants $samples $band]
    set error [expr {abs([lindex $samples end] - $vcm)}]
    puts "stage $stage: common mode settles at [format %.0f [expr {$settle * 1e9}]] ns to [format %.4f [lindex $samples end]] V"
    set worst_settle [expr {max($worst_settle, $settle)}]
    set worst_error [expr {max($worst_error, $error)}]
}

# bias current of each OTA over the last period, against the IREF pin current
set to [lindex $times end]
set from [expr {$to - $period}]
set reference [::scrim::waveform::average $times [lindex $columns 8] $from $to]
puts "IREF pin current [format %.2f [expr {$reference * 1e6}]] uA"
set worst_bias 0.0
foreach stage {1 2 3 4} ratio $bias_ratio {
    set nominal [expr {$ratio * $reference}]
    set current [::scrim::waveform::average $times [lindex $columns [expr {$stage + 3}]] $from $to]
    puts "stage $stage: bias current [format %.2f [expr {$current * 1e6}]] uA"
    set worst_bias [expr {max($worst_bias, abs($current / $nominal - 1.0) * 100.0)}]
}

puts "cm_error_mv = [format %.2f [expr {$worst_error * 1e3}]]"
puts "bias_error_pct = [format %.2f $worst_bias]"
puts "settle_ns = [format %.1f [expr {$worst_settle * 1e9}]]"
