# Whole converter on transistors

set root [pwd]
source [file join $root scripts correct.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts power.tcl]
source [file join $root scripts stdcells.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root scripts strobes.tcl]
source [file join $root scripts decisions.tcl]

set ripple [expr {"-ripple" in $argv}]
set periods 112

# a reference run (make reference) repeats the deck through calibration at a
# tight tolerance and stops after the decision check
set reference [expr {[info exists env(SCRIM_REFERENCE)] && $env(SCRIM_REFERENCE) ne "0"}]
set reference_periods 52

# a short timing run (make cpu-periods) measures CPU per period and stops there
set timing_only [expr {[info exists env(SCRIM_PERIODS)] && !$reference}]
if {$reference} {
    set periods $reference_periods
}
if {[info exists env(SCRIM_PERIODS)]} {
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
set stages {1 2 3 4 5 6}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this bench through signoff"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)
puts "converter at $env(SIGNOFF_CORNER), VDDA $vdd V[expr {$ripple ? ", 50 mV ripple at 2.5 MHz" : ""}][expr {$reference ? ", reference at reltol 1e-5" : ""}]"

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
if {[catch {::scrim::stdcells::write $levels $env(SIGNOFF_NETLIST) \
        $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        [file join $work stdcells.spice]} message]} {
    puts stderr $message
    exit 1
}

# merge parallel identical MOS into one instance with m=
# Split fingers of the extraction and the standard cells cost device loading
# and equations for nothing. No converter run draws mismatch, which copies
# made with m would share.
set merged [file join $work merged.spice]
set counts [::scrim::netlist::merge_files [list $env(SIGNOFF_NETLIST) [file join $work stdcells.spice]] $merged]
puts "MOS instances in the cells: [dict get $counts before], [dict get $counts after] after merging"

# strobes and the comparators that each one fires
# Stages one, three and five strobe on PH1EB's rise, two, four and six on
# PH2EB's, and the flash on FS.
set strobe_nets {ph1eb ph2eb fs}
set comparators {}
foreach k $stages {
    set net [expr {$k % 2 ? "ph1eb" : "ph2eb"}]
    foreach side {h l} {
        dict set comparators s$k$side [list xdut.xs$k.xc$side $net c$k$side]
    }
}
for {set i 1} {$i <= 7} {incr i} {
    dict set comparators f$i [list xdut.xfl.xc$i fs f$i]
}

# one thread, kit model behaviour
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"

# keep the analog truncation tolerance, which XSPICE would cut to 1 for the bridges
puts $init "set xtrtol=7"
close $init

# strobe windows
# The time step is held at 25 ps or less from 0.3 ns before each strobe's 10%
# crossing to 1.2 ns after it, because a latch regenerates in about 60 ps and
# a longer step across a strobe inverted decisions with 0.5 V of drive. A
# sine on a capacitor, switched on through each window, paces the step by
# truncation error. PWL corners every 25 ps did the same at three times the
# CPU, because ngspice restarts at first order with a tenth of the spacing
# after every corner. The instants come from the clock generator alone at
# this corner with the converter's phase loads. A strobe may move 0.2 ns
# either way with supply ripple and still keep 1 ns of window after it, and
# the run fails if one moves further. The step is held at 100 ps from the
# clock edge before each window, because the deck's long steps through the
# clock generator's delay chain moved PH2EB by up to 0.26 ns.
set window_step 25e-12
set lead_step 100e-12
set window_before 0.3e-9
set window_after 1.2e-9
set strobe_allowance 0.2e-9
set read_before 10e-12
set read_after 5e-9

# One clean period after the first gives the instants. Under ripple, which
# repeats every four periods, each of four periods gives its own.
set clock_phases [expr {$ripple ? {4 1 2 3} : {1}}]
set clock_deck [open [file join $work clock.sp] w]
puts $clock_deck "* scrim-pipe clock generator at the converter's phase loads
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root benches phase_load.inc]
VVDDA vdda_src 0 [expr {$ripple ? "sin($vdd 0.05 2.5meg)" : $vdd}]
RVDDA vdda_src vdda 0.5
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 20
VCLK clk_src 0 pulse(0 $vdd 0 1n 1n 49n 100n)
RCLK clk_src clk 50
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda 0 clkgen
XLOAD ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda 0 phase_load_comp
XCOMP vcm vcm vcm vcm vcm ph1eb ph1 ph1b ph2 ph2b ph2 outp outn ready vdda 0 comp
.save v(ph1eb) v(ph2eb) v(fs)
.tran 10p [expr {([tcl::mathfunc::max {*}$clock_phases] + 1) * $period - 40e-9}] 0 20p
.control
run
wrdata clock.txt v(ph1eb) v(ph2eb) v(fs)
.endc
.end"
close $clock_deck
puts "placing the strobe windows from the clock generator alone"
if {[catch {exec bash -c {cd "$0" && TIMEFORMAT='cpu %U %S'; { time ngspice -b clock.sp > clock.log 2>&1; } 2> clock_cpu.txt} $work} message]} {
    puts stderr "the clock run failed, see [file join $work clock.log]: $message"
    exit 1
}
set channel [open [file join $work clock_cpu.txt] r]
set clock_times [read $channel]
close $channel
if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $clock_times -> user system]} {
    puts stderr "no CPU time for the clock run: $clock_times"
    exit 1
}
set clock_cpu [expr {$user + $system}]
lassign [::scrim::waveform::read_table [file join $work clock.txt] 3] times columns
set offsets {}
foreach net $strobe_nets values $columns {
    set found [::scrim::strobes::crossings $times $values [expr {0.1 * $vdd}]]
    foreach phase $clock_phases {
        set instants [lmap t $found {expr {$t >= $phase * $period && $t < ($phase + 1) * $period ? $t - $phase * $period : [continue]}}]
        if {[llength $instants] != 1} {
            puts stderr "the clock run has [llength $instants] rises of $net in its period $phase"
            exit 1
        }
        dict lappend offsets $net [lindex $instants 0]
    }
    puts "strobe $net at [join [lmap t [dict get $offsets $net] {format %.3f [expr {$t * 1e9}]}] {, }] ns in the period"
}
set strobes [::scrim::strobes::plan $offsets $period $periods $read_after]
set cycle [expr {[llength $clock_phases] * $period}]
set cycle_windows [::scrim::strobes::windows \
    [::scrim::strobes::plan $offsets $period [llength $clock_phases] 0] $window_before $window_after]
set cycle_leads [::scrim::strobes::lead_ins $cycle_windows [expr {$period / 2.0}]]
set pace [expr {$reference ? 0.055 : 0.175}]
set window_pacer [::scrim::strobes::pacer $cycle_windows $cycle $window_step $pace]
set lead_pacer [::scrim::strobes::pacer $cycle_leads $cycle $lead_step $pace]
puts "[llength $strobes] strobes, [llength $cycle_windows] windows and [llength $cycle_leads] lead-ins every [format %.0f [expr {$cycle * 1e9}]] ns"

# write the deck
set supply [expr {$ripple ? "sin($vdd 0.05 2.5meg)" : $vdd}]
set amplitude [expr {$full_scale / 2.0 * pow(10.0, -1.0 / 20.0)}]
set frequency [expr {$cycles / double($samples) / $period}]
set tstop [expr {$periods * $period}]
set digital_in {drst dtest dclk dc6h dc5h dc4h dc3h dc2h dc1h dc6l dc5l dc4l dc3l dc2l dc1l df7 df6 df5 df4 df3 df2 df1}
set analog_in {rst_n test clk c6h c5h c4h c3h c2h c1h c6l c5l c4l c3l c2l c1l f7 f6 f5 f4 f3 f2 f1}
set digital_out {q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12}
set analog_out {cal1 tneg1 force1 fh1 fl1 cal2 tneg2 force2 fh2 fl2 dith caldone}
set saves [list i(vvdda) i(vrefp) i(vrefn) i(vvcm) v(cal2) v(caldone)]
foreach k $stages {
    lappend saves v(xdut.s${k}p) v(xdut.s${k}n)
}
foreach net $strobe_nets {
    lappend saves v(xdut.$net)
}
dict for {name comparator} $comparators {
    lassign $comparator path net outp
    lappend saves v($path.pa) v($path.pb) v($outp)
}

set deck [open [file join $work converter.sp] w]
puts $deck "* scrim-pipe converter, [expr {$ripple ? "supply ripple" : "sine"}]"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $merged"
foreach path $levels {
    puts $deck ".include $path"
}
puts $deck "
[::scrim::deck::sources $supply $vdd]

* input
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

* strobe windows and their lead-ins, paced by a sine on a capacitor
BWIN window 0 V = $window_pacer
CWIN window 0 1p
BLEAD lead 0 V = $lead_pacer
CLEAD lead 0 1p

XDUT vinp vinn vrefp vrefn vcm iref clk
+ cal1 tneg1 force1 fh1 fl1 cal2 tneg2 force2 fh2 fl2 dith
+ c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l
+ f1 f2 f3 f4 f5 f6 f7 vdda vssa scrim_pipe

.save [join $saves]
.option klu[expr {$reference ? " reltol=1e-5" : ""}]
.tran $print_step $tstop 0 $max_step
.control
run
let supply_vdda = -i(vvdda)
let supply_vrefp = -i(vrefp)
let supply_vrefn = -i(vrefn)
let supply_vcm = -i(vvcm)
wrdata supply.txt supply_vdda supply_vrefp supply_vrefn supply_vcm
wrdata strobes.txt [join [lmap net $strobe_nets {string cat v(xdut.$net)}]]
[join [lmap {name comparator} $comparators {
    lassign $comparator path net outp
    string cat "wrdata comparator_$name.txt v($path.pa) v($path.pb) v($outp)"
}] \n]
[expr {$timing_only || $reference ? "" : "meas tran test_start when v(cal2)=[expr {$vddd / 2.0}] rise=1"}]"
foreach k [expr {$timing_only || $reference ? {} : $stages}] {
    puts $deck "let common$k = (v(xdut.s${k}p) + v(xdut.s${k}n)) / 2"
    puts $deck "meas tran cm$k avg common$k from=\{test_start-100n\} to=test_start"
    puts $deck "echo \"stage_cm $k \$&cm$k\""
}
puts $deck ".endc
.end"
close $deck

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
puts "clock run took [format %.1f $clock_cpu] CPU-s"
puts "cpu_min = [format %.2f [expr {($cpu + $clock_cpu) / 60.0}]]"

# every strobe inside its window
set found {}
lassign [::scrim::waveform::read_table strobes.txt [llength $strobe_nets]] times columns
foreach net $strobe_nets values $columns {
    dict set found $net [::scrim::strobes::crossings $times $values [expr {0.1 * $vdd}]]
}
set problems [::scrim::strobes::verify $strobes $found $strobe_allowance]
foreach problem $problems {
    puts stderr "strobe outside its window: $problem"
}
if {[llength $problems]} {
    exit 1
}
puts "every one of [llength $strobes] strobes crossed inside its window"

# every decision against its preamplifier drive
set counted {}
set expected {}
foreach strobe $strobes {
    dict incr counted [lindex $strobe 0]
}
set records {}
dict for {name comparator} $comparators {
    lassign $comparator path net outp
    lassign [::scrim::waveform::read_table comparator_$name.txt 3] times columns
    lassign $columns pa pb level
    set instants [lmap t [dict get $found $net] {expr {$t + $read_after < $tstop ? $t : [continue]}}]
    lappend records {*}[::scrim::decisions::records $name $times $pa $pb $level $instants $read_before $read_after $vdd]
    dict set expected $name [dict get $counted $net]
}
set channel [open decisions.txt w]
foreach record $records {
    puts $channel [format "%s %.6e %.6f %d" {*}$record]
}
close $channel
if {[catch {::scrim::decisions::check $records $expected 0.05} result]} {
    puts stderr "decision check cannot run: $result"
    exit 1
}
foreach failure [dict get $result failures] {
    lassign $failure name instant drive decision
    puts stderr [format "decision against its drive: %s at %.3f ns decided %d on %.1f mV" $name [expr {$instant * 1e9}] $decision [expr {$drive * 1e3}]]
}
lassign [dict get $result worst] worst worst_name worst_instant
lassign [dict get $result agreeing] agreeing agreeing_name agreeing_instant
puts [format "smallest agreeing margin %s at %.3f ns, worst %s at %.3f ns" $agreeing_name [expr {$agreeing_instant * 1e9}] $worst_name [expr {$worst_instant * 1e9}]]
puts "decisions_checked = [dict get $result count]"
puts "decision_margin_mv = [format %.2f [expr {$agreeing * 1e3}]]"
puts "decision_worst_mv = [format %.2f [expr {$worst * 1e3}]]"
if {[llength [dict get $result failures]]} {
    puts stderr "[llength [dict get $result failures]] decisions went against more than 50 mV of drive"
    exit 1
}

if {$timing_only} {
    puts "cpu_per_period_s = [format %.2f [expr {$cpu / $periods}]]"
    exit 0
}
if {$reference} {
    puts "reference run done: compare it with another run through scripts/reference.tcl"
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
