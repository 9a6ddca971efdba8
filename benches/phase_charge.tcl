# Charge that the converter draws from each clock phase

set root [pwd]
source [file join $root scripts stdcells.tcl]
source [file join $root scripts waveform.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts strobes.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this bench through signoff"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period 100e-9
set periods 4
set phases {PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB}
puts "phase charge at $env(SIGNOFF_CORNER), VDDA $vdd V"

# copy the upper levels with probes in front of the clock generator and the blocks under test
proc rewrite {from to pattern replacement} {
    set channel [open $from r]
    set text [read $channel]
    close $channel
    if {[regsub -line -all $pattern $text $replacement text] != 1} {
        error "[file tail $from]: expected one match of '$pattern'"
    }
    set channel [open $to w]
    puts -nonewline $channel $text
    close $channel
}
rewrite [file join $root spice scrim_pipe.spice] [file join $work scrim_pipe.spice] {^(XCLK .*) clkgen$} {\1 clkgen_probed}
rewrite [file join $work scrim_pipe.spice] [file join $work scrim_pipe.spice] {^(\+ F1 .*) flash$} {\1 flash_probed}
rewrite [file join $root spice stage_cal.spice] [file join $work stage_cal.spice] {^(XCH .*) comp$} {\1 comp_probed}
set levels [list [file join $work stage_cal.spice] [file join $root spice stage_be.spice] \
    [file join $root spice flash.spice] [file join $work scrim_pipe.spice]]
::scrim::stdcells::write $levels $env(SIGNOFF_NETLIST) \
    $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
    [file join $work stdcells.spice]

# probe subcircuits: a zero-volt source in each phase pin
set deck [open [file join $work phase_charge.sp] w]
puts $deck "* scrim-pipe phase charge"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $work stdcells.spice]"
foreach path $levels {
    puts $deck ".include $path"
}
puts $deck "
.subckt clkgen_probed CLK [join $phases] VDDA VSSA
XG CLK [join [lmap p $phases {string tolower q$p}]] VDDA VSSA clkgen
[join [lmap p $phases {format "V%s q%s %s 0" $p [string tolower $p] $p}] \n]
.ends

.subckt comp_probed INP INN REFP REFN VCM CLK TRK TRKB HLD HLDB HLDE OUTP OUTN RDY VDDA VSSA
XC INP INN REFP REFN VCM qclk qtrk qtrkb qhld qhldb qhlde OUTP OUTN RDY VDDA VSSA comp
[join [lmap p {CLK TRK TRKB HLD HLDB HLDE} {format "V%s %s q%s 0" $p $p [string tolower $p]}] \n]
.ends

.subckt flash_probed INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCM FS PH1 PH1B PH2 PH2B PH2E DITH
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA
XF INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCM qfs qph1 qph1b qph2 qph2b qph2e DITH
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA flash
[join [lmap p {FS PH1 PH1B PH2 PH2B PH2E} {format "V%s %s q%s 0" $p $p [string tolower $p]}] \n]
.ends

[::scrim::deck::sources $vdd $vdd]

* a slow input and the normal conversion mode
VINP inp_src 0 sin(0.9 0.25 1.1meg)
RINP inp_src vinp 50
VINN inn_src 0 sin(0.9 -0.25 1.1meg)
RINN inn_src vinn 50
VLOW low 0 0

XDUT vinp vinn vrefp vrefn vcm iref clk
+ low low low low low low low low low low low
+ c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l
+ f1 f2 f3 f4 f5 f6 f7 vdda vssa scrim_pipe

.option klu
.tran 0.5n [expr {$periods * $period}] 0 0.5n
.control
run
wrdata phases.txt [join [lmap p $phases {format "v(xdut.%s)" [string tolower $p]}]]
wrdata total.txt [join [lmap p $phases {format "i(v.xdut.xclk.v%s)" [string tolower $p]}]]
wrdata comp.txt [join [lmap p {clk trk trkb hld hldb hlde} {format "i(v.xdut.xs1.xch.v%s)" $p}]]
wrdata flash.txt [join [lmap p {fs ph1 ph1b ph2 ph2b ph2e} {format "i(v.xdut.xfl.v%s)" $p}]]
.endc
.end"
close $deck

set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $init

# run
puts "running ngspice for $periods periods"
cd $work
if {[catch {exec ngspice -b phase_charge.sp > ngspice.log 2>@1} message]} {
    puts stderr "ngspice failed, see [file join $work ngspice.log]: $message"
    exit 1
}
set channel [open ngspice.log r]
set log [read $channel]
close $channel
if {[regexp -line {^\s*Error|simulation interrupted|Transient solution failed} $log]} {
    puts stderr "ngspice failed, see [file join $work ngspice.log]"
    exit 1
}

# charge of each edge in the last two periods, as a capacitance to the supply
lassign [::scrim::waveform::read_table phases.txt [llength $phases]] times volts
lassign [::scrim::waveform::read_table total.txt [llength $phases]] current_times totals
lassign [::scrim::waveform::read_table comp.txt 6] comp_times comp_pins
lassign [::scrim::waveform::read_table flash.txt 6] flash_times flash_pins
set from [expr {($periods - 2) * $period}]
set to [expr {$periods * $period}]

# edges of a phase: 50% crossings in the window, with their direction
proc edges {times values level from to} {
    set found {}
    foreach t [::scrim::strobes::crossings $times $values $level] {
        lappend found [list $t rise]
    }
    set inverted [lmap v $values {expr {-$v}}]
    foreach t [::scrim::strobes::crossings $times $inverted [expr {-$level}]] {
        lappend found [list $t fall]
    }
    set inside [lmap crossing [lsort -real -index 0 $found] {
        expr {[lindex $crossing 0] > $from && [lindex $crossing 0] < $to ? $crossing : [continue]}
    }]
    return [concat {*}$inside]
}

# mean charge of one edge over the rising and falling edges of a phase
proc edge_charge {times current crossings} {
    set total 0.0
    set count 0
    foreach {t direction} $crossings {
        set q [expr {[::scrim::waveform::average $times $current [expr {$t - 3e-9}] [expr {$t + 7e-9}]] * 10e-9}]
        set total [expr {$total + ($direction eq "rise" ? $q : -$q)}]
        incr count
    }
    if {$count < 2} {
        error "fewer than two edges to integrate"
    }
    return [expr {$total / $count}]
}

set comp_map {PH1EB 0 PH1 1 PH1B 2 PH2 {3 5} PH2B 4}
set flash_map {FS 0 PH1 1 PH1B 2 PH2 3 PH2B 4 PH2E 5}
set loads {}
foreach phase $phases values $volts total $totals {
    set crossings [edges $times $values [expr {$vdd / 2.0}] $from $to]
    set charge [edge_charge $current_times $total $crossings]
    set comp_charge 0.0
    if {[dict exists $comp_map $phase]} {
        foreach column [dict get $comp_map $phase] {
            set comp_charge [expr {$comp_charge + [edge_charge $comp_times [lindex $comp_pins $column] $crossings]}]
        }
    }
    set flash_charge 0.0
    if {[dict exists $flash_map $phase]} {
        set flash_charge [edge_charge $flash_times [lindex $flash_pins [dict get $flash_map $phase]] $crossings]
    }
    set total_ff [expr {1e15 * $charge / $vdd}]
    set comp_ff [expr {1e15 * ($charge - $comp_charge) / $vdd}]
    set flash_ff [expr {1e15 * ($charge - $flash_charge) / $vdd}]
    puts [format "%-6s total %6.1f fF  less a comparator %6.1f fF  less the flash %6.1f fF  crossings %s" \
        $phase $total_ff $comp_ff $flash_ff [lmap {t d} $crossings {format "%s %.3f" $d [expr {1e9 * fmod($t, $period)}]}]]
    dict set loads $phase [list $comp_ff $flash_ff]

    # mean 50% crossing of each direction within its period
    foreach direction {rise fall} {
        set sum 0.0
        set count 0
        foreach {t d} $crossings {
            if {$d eq $direction} {
                set sum [expr {$sum + fmod($t, $period)}]
                incr count
            }
        }
        if {$count != 2} {
            puts stderr "$phase: $count ${direction}s in the last two periods, 2 expected"
            exit 1
        }
        dict set timing $phase $direction [expr {$sum / $count}]
    }
}

# write the bench include
set out [open phase_load.inc w]
puts $out "* Clock phase loads of the converter

* Generated by benches/phase_charge.tcl (make phase-load) at $env(SIGNOFF_CORNER). Do not edit.
* Each phase carries the charge that its edges move in the whole converter,
* top-level wire estimates included, as the capacitance that takes the same
* charge, on one MIM a net. The block under test is left out. A MIM of side s
* holds 2 fF/um^2 x (s + 0.15 um)^2."
foreach {bench column label} {comp 0 {comparator bench, less one of stage one's comparators} flash 1 {flash bench, less the flash}} {
    puts $out "\n* $label"
    puts $out ".subckt phase_load_$bench [join $phases] VDDA VSSA"
    set index 0
    foreach phase $phases {
        set capacitance [lindex [dict get $loads $phase] $column]
        incr index
        if {$capacitance < 2.0} continue
        set value [format %.1f $capacitance]
        puts $out "XC$index $phase VSSA sky130_fd_pr__cap_mim_m3_1 w=\{sqrt($value/2)-0.15\} l=\{sqrt($value/2)-0.15\}"
    }
    puts $out ".ends phase_load_$bench"
}
close $out
puts "wrote [file join $work phase_load.inc]"

# write the phase sources with the same run's crossings
# A complement starts high and falls first. The edges are the clock
# generator's own 60 ps, which the converter deck cannot resolve.
set out [open clock_phases.inc w]
puts $out "* Clock generator phases as sources

* Generated by benches/phase_charge.tcl (make phase-load) at $env(SIGNOFF_CORNER). Do not edit.
* Each phase has the 50% crossings that the clock generator gives under the
* converter's loads, with the clock's 1 ns edges starting at 0 and 50 ns, and
* comes through 20 ohm, about the on-resistance of its output stage.
.subckt clock_phases [join $phases] supply=1.8 period=100n
.param edge=60p"
foreach phase $phases {
    set rise [dict get $timing $phase rise]
    set fall [dict get $timing $phase fall]
    if {[string match *B $phase]} {
        set levels "{supply} 0"
        set first $fall
        set second $rise
    } else {
        set levels "0 {supply}"
        set first $rise
        set second $fall
    }
    set width [expr {fmod($second - $first + $period, $period)}]
    set name [string tolower $phase]
    puts $out [format "V%s s%s 0 PULSE(%s {%.3fn-edge/2} {edge} {edge} {%.3fn-edge} {period})" \
        $phase $name $levels [expr {1e9 * $first}] [expr {1e9 * $width}]]
    puts $out "R$phase s$name $phase 20"
}
puts $out ".ends clock_phases"
close $out
puts "wrote [file join $work clock_phases.inc]"
puts "phase_charge_done = 1"
