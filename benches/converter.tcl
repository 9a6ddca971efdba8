# Whole converter on transistors

set root [pwd]
source [file join $root scripts correct.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts power.tcl]

set ripple [expr {"-ripple" in $argv}]
set periods 112

# a short timing run (make cpu-periods) measures CPU per period and stops there
set timing_only [info exists env(SCRIM_PERIODS)]
if {$timing_only} {
    set periods $env(SCRIM_PERIODS)
    if {![string is integer -strict $periods] || $periods < 2} {
        puts stderr "SCRIM_PERIODS must be a whole number of at least 2"
        exit 1
    }
}
set period 100e-9
set print_step 0.5e-9

# largest time step
# The default cap is the print step, which put a time point every 0.5 ns
# between clock edges and cost a third of the run's Newton iterations. The
# truncation error control still sets the step while a residue settles.
# Device bypass stays off. It reuses a device's last evaluation while its
# terminal voltages move less than the tolerances, and the charge it drops on
# the floating summing nodes moved stage one's residue by up to 1.2 mV with
# supply ripple, ten times the error without it.
set max_step 2e-9
set samples 64
set cycles 7
set full_scale 0.6

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this bench through signoff"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)
puts "converter at $env(SIGNOFF_CORNER), VDDA $vdd V[expr {$ripple ? ", 50 mV ripple at 2.5 MHz" : ""}]"

# compile the logic for d_cosim
set logic [list rtl/align.sv rtl/cal_seq.sv rtl/scrim_pipe_logic.sv benches/cosim/scrim_pipe_cosim.sv]
file delete -force [file join $work logic.vvp]
catch {exec iverilog -g2012 -s scrim_pipe_cosim -o [file join $work logic.vvp] {*}$logic 2>@1} message
if {![file exists [file join $work logic.vvp]]} {
    puts stderr "iverilog failed: $message"
    exit 1
}

# copy the standard cells that the upper levels use and the netlist lacks
set levels [lmap level {stage_cal stage_be flash scrim_pipe} {file join $root spice $level.spice}]
set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
set used {}
foreach path $levels {
    set channel [open $path r]
    foreach cell [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $channel]] {
        dict set used $cell 1
    }
    close $channel
}
set channel [open $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice r]
set library [read $channel]
close $channel
set cells_out [open [file join $work stdcells.spice] w]
foreach cell [dict keys $used] {
    if {[regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} continue
    if {![regexp -nocase "\\.subckt $cell .*?\\.ends" $library block]} {
        puts stderr "standard cell $cell not found in the kit"
        exit 1
    }
    puts $cells_out $block
}
close $cells_out

# merge parallel identical MOS into one instance with m=
# Split fingers of the extraction and the standard cells cost device loading
# and equations for nothing. No converter run draws mismatch, which copies
# made with m would share.
source [file join $root scripts netlist.tcl]
set merged [file join $work merged.spice]
set counts [::scrim::netlist::merge_files [list $env(SIGNOFF_NETLIST) [file join $work stdcells.spice]] $merged]
puts "MOS instances in the cells: [dict get $counts before], [dict get $counts after] after merging"

# write the deck
set supply [expr {$ripple ? "sin($vdd 0.05 2.5meg)" : $vdd}]
set amplitude [expr {$full_scale / 2.0 * pow(10.0, -1.0 / 20.0)}]
set frequency [expr {$cycles / double($samples) / $period}]
set tstop [expr {$periods * $period}]
set stages {1 2 3 4 5 6}
set digital_in {drst dtest dclk dc6h dc5h dc4h dc3h dc2h dc1h dc6l dc5l dc4l dc3l dc2l dc1l df7 df6 df5 df4 df3 df2 df1}
set analog_in {rst_n test clk c6h c5h c4h c3h c2h c1h c6l c5l c4l c3l c2l c1l f7 f6 f5 f4 f3 f2 f1}
set digital_out {q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12}
set analog_out {cal1 tneg1 force1 fh1 fl1 cal2 tneg2 force2 fh2 fl2 dith caldone}
set saves [list i(vvdda) i(vrefp) i(vrefn) i(vvcm) v(cal2) v(caldone)]
foreach k $stages {
    lappend saves v(xdut.s${k}p) v(xdut.s${k}n)
}

set deck [open [file join $work converter.sp] w]
puts $deck "* scrim-pipe converter, [expr {$ripple ? "supply ripple" : "sine"}]"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $merged"
foreach path $levels {
    puts $deck ".include $path"
}
puts $deck "
* supplies, references and bias
VVDDA vdda_src 0 $supply
RVDDA vdda_src vdda 0.5
RVSSA vssa 0 0.5
VREFP refp_src 0 1.2
RREFP refp_src vrefp 20
VREFN refn_src 0 0.6
RREFN refn_src vrefn 20
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 20
IIREF vdda iref 10u
RIREF vdda iref 1meg

* clock and input
VCLK clk_src 0 pulse(0 $vdd 0 1n 1n 49n 100n)
RCLK clk_src clk 50
VINP inp_src 0 sin(0.9 $amplitude $frequency)
RINP inp_src vinp 50
VINN inn_src 0 sin(0.9 [expr {-$amplitude}] $frequency)
RINN inn_src vinn 50
VRST rst_n 0 pwl(0 0 150n 0 151n $vddd)
VTEST test 0 $vddd

* logic in Icarus
AIN \[$analog_in\] \[$digital_in\] to_logic
.model to_logic adc_bridge in_low=[expr {$vdd / 2.0}] in_high=[expr {$vdd / 2.0}]
ALOGIC \[$digital_in\] \[$digital_out\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"logic.vvp\"\]
AOUT \[$digital_out\] \[$analog_out\] from_logic
.model from_logic dac_bridge out_low=0 out_high=$vddd t_rise=0.2n t_fall=0.2n

XDUT vinp vinn vrefp vrefn vcm iref clk
+ cal1 tneg1 force1 fh1 fl1 cal2 tneg2 force2 fh2 fl2 dith
+ c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l
+ f1 f2 f3 f4 f5 f6 f7 vdda vssa scrim_pipe

.save [join $saves]
.option klu
.tran $print_step $tstop 0 $max_step
.control
run
let supply_vdda = -i(vvdda)
let supply_vrefp = -i(vrefp)
let supply_vrefn = -i(vrefn)
let supply_vcm = -i(vvcm)
wrdata supply.txt supply_vdda supply_vrefp supply_vrefn supply_vcm
[expr {$timing_only ? "" : "meas tran test_start when v(cal2)=[expr {$vddd / 2.0}] rise=1"}]"
foreach k [expr {$timing_only ? {} : $stages}] {
    puts $deck "let common$k = (v(xdut.s${k}p) + v(xdut.s${k}n)) / 2"
    puts $deck "meas tran cm$k avg common$k from=\{test_start-100n\} to=test_start"
    puts $deck "echo \"stage_cm $k \$&cm$k\""
}
puts $deck ".endc
.end"
close $deck

# one thread, kit model behaviour
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"

# keep the analog truncation tolerance, which XSPICE would cut to 1 for the bridges
puts $init "set xtrtol=7"
close $init

# run, echoing the logic's period count while ngspice works
puts "running ngspice for $periods periods"
set start [clock milliseconds]
cd $work
set script {TIMEFORMAT='cpu %U %S'; time ngspice -b converter.sp 2>&1}
set pipe [open "|[list bash -c $script] 2> cpu.txt" r]
set log_out [open ngspice.log w]
while {[gets $pipe line] >= 0} {
    puts $log_out $line
    if {[string match "period *" $line]} {
        puts $line
        flush stdout
    }
}
close $log_out
set status [catch {close $pipe} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set channel [open ngspice.log r]
set log [read $channel]
close $channel
if {$status || [regexp -line {^\s*Error|simulation interrupted|Transient solution failed} $log]} {
    puts stderr "ngspice failed, see [file join $work ngspice.log]: $message"
    exit 1
}
puts "ngspice took [format %.1f $wall] s wall"
set channel [open cpu.txt r]
set times [read $channel]
close $channel
if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $times -> user system]} {
    puts stderr "no CPU time for ngspice: $times"
    exit 1
}
set cpu [expr {$user + $system}]
puts "cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
if {$timing_only} {
    puts "cpu_per_period_s = [format %.2f [expr {$cpu / $periods}]]"
    exit 0
}

# weights and codes from the logic
foreach file {weights.txt codes.txt} {
    if {![file exists $file]} {
        puts stderr "the logic wrote no $file: calibration did not finish"
        exit 1
    }
}
set weights [::scrim::correct::read_weights weights.txt]
set records [::scrim::correct::read_codes codes.txt]
if {[llength $records] < $samples} {
    puts stderr "only [llength $records] converted samples, $samples needed"
    exit 1
}
set records [lrange $records 0 [expr {$samples - 1}]]
if {[lindex $records end 0] - [lindex $records 0 0] != $samples - 1} {
    puts stderr "converted samples are not consecutive"
    exit 1
}

# correct with measured and with nominal weights
set corrected {}
set raw {}
foreach record $records {
    lassign $record sample codes flash
    lappend corrected [::scrim::correct::code8 [::scrim::correct::value $codes $flash $weights]]
    lappend raw [::scrim::correct::code8 [::scrim::correct::value $codes $flash $::scrim::correct::nominal]]
}
set result [::scrim::spectrum::analyze $corrected $cycles]
set uncorrected [::scrim::spectrum::analyze $raw $cycles]

# power over the converted record
lassign [::scrim::waveform::read_table supply.txt 4] times currents
set to [lindex $times end]
set from [expr {$to - $samples * $period}]
set sources {}
foreach volts [list $vdd 1.2 0.6 0.9] current $currents {
    lappend sources [list $volts $times $current]
}
set power [::scrim::power::total $sources $from $to]

# common mode of each stage when the test mode starts
foreach k $stages {
    if {![regexp -line "^stage_cm $k (\\S+)" $log -> cm] || ![string is double -strict $cm]} {
        puts stderr "no output common mode for stage $k"
        exit 1
    }
    puts "stage${k}_cm_v = [format %.4f $cm]"
}

foreach key {w1_pos w1_neg w2_pos w2_neg} {
    puts "$key = [format %.4f [dict get $weights $key]]"
}
puts "corrected codes: [join $corrected { }]"
puts "sndr_raw_db = [format %.2f [dict get $uncorrected sndr_db]]"
puts "sfdr_db = [format %.2f [dict get $result sfdr_db]]"
puts "enob = [format %.2f [dict get $result enob]]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
