# Comparator device voltages from the comparator bench

source [file join [pwd] scripts devices.tcl]

# nodes in the order that the deck writes them
# The first period is left out, because it starts from the operating point.
set from 100e-9
set nodes {vdda vcm clk ptail pa pb gp gn tail da db xa xb}

# preamplifier, latch, neutralising devices and reset switches
set devices {
    {XPT ptail vcm 0}
    {XP1 pa gp ptail}
    {XP2 pb gn ptail}
    {XB1 pa vcm 0}
    {XB2 pb vcm 0}
    {XN1 clk pb clk}
    {XN2 clk pa clk}
    {XMT tail clk 0}
    {XM1 da pb tail}
    {XM2 db pa tail}
    {XM5 xa xb da}
    {XM6 xb xa db}
    {XM7 xa xb vdda}
    {XM8 xb xa vdda}
    {XM9 xa clk vdda}
    {XM10 xb clk vdda}
    {XM11 da clk vdda}
    {XM12 db clk vdda}
    {XM13 xa clk xb}
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this through signoff"
    exit 1
}

# find the largest terminal voltage
puts "reading the comparator's node voltages"
set record [::scrim::devices::read_record [file join $env(SIGNOFF_DIR) comp_devices.txt] $nodes]
set worst [::scrim::devices::worst $record $devices $from]
set first [lindex [dict get $record times] 0]
set last [lindex [dict get $record times] end]
puts [format "record from %.1f to %.1f ns, %d points" [expr {$first * 1e9}] [expr {$last * 1e9}] [llength [dict get $record times]]]
puts [format "largest: |V%s| of %s, %.4f V at %.2f ns" [dict get $worst terminals] [dict get $worst device] \
    [dict get $worst volts] [expr {[dict get $worst time] * 1e9}]]
puts [format "device_v_max = %.4f" [dict get $worst volts]]
