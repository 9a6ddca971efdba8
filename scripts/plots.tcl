# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts waveform.tcl]

set runs [file join $root build runs]

# the view that the stage-one runs simulated, named in the titles
set view [expr {[info exists env(SCRIM_VIEW)] ? $env(SCRIM_VIEW) : "schematic"}]
set out [file join $root doc]

# write one small PNG with gnuplot
proc png {path title settings} {
    set script "set terminal pngcairo size 640,360 font ',10'
set output '$path'
set title '$title'
set grid
$settings"
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    puts "wrote $path"
}

# read one bench log
proc read_file {path} {
    if {![file exists $path]} {
        error "missing $path: run the bench first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# output spectrum of the typical converter run
proc spectrum_plot {runs out} {
    set log [read_file [file join [run_folder $runs conv_tt] command.log]]
    if {![regexp -line {^corrected codes: (.*)$} $log -> codes]} {
        error "the converter log has no corrected codes"
    }
    regexp -line {^sndr_db = (\S+)} $log -> sndr
    set powers [::scrim::spectrum::bin_powers $codes]
    set peak [tcl::mathfunc::max {*}[lrange $powers 1 end]]
    set data [file join $runs spectrum.dat]
    set channel [open $data w]
    set count [llength $codes]
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        set power [expr {max([lindex $powers $bin], $peak * 1e-10)}]
        puts $channel "[expr {$bin * 10.0 / $count}] [expr {10.0 * log10($power / $peak)}]"
    }
    close $channel
    png [file join $out spectrum_tt.png] "Output spectrum at tt, 64 samples, SNDR $sndr dB" "
set xlabel 'Frequency (MHz)'
set ylabel 'Power (dBc)'
set yrange \[-80:5\]
plot '$data' using 1:(-80):(0):(\$2+80) with vectors nohead linewidth 2 notitle"
}

# first run folder under a bench's spec folder
proc run_folder {runs bench} {
    set folders [lsort [glob -nocomplain -type d [file join $runs $bench spec * *]]]
    if {[llength $folders] == 0} {
        error "no run of $bench under $runs"
    }
    return [lindex $folders 0]
}

# stage one's loop gain and phase in the amplify phase
proc loop_plot {runs out} {
    set data [file join [run_folder $runs loop_tt] loop.txt]
    read_file $data
    png [file join $out loop_s1.png] "Stage one loop gain, $::view, tt, 27 C" "
set logscale x
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'Loop gain (dB)'
set y2label 'Phase (deg)'
set ytics nomirror
set y2tics
plot '$data' using 1:(20*log10(\$2)) with lines linewidth 2 title 'gain', \\
     '$data' using 3:4 axes x1y2 with lines linewidth 2 title 'phase'"
}

# stage one's residue step in two amplify phases
proc settling_plot {runs out} {
    set data [file join [run_folder $runs settle_tt] residue.txt]
    read_file $data
    png [file join $out settling_s1.png] "Stage one residue, $::view, tt, 27 C" "
set xlabel 'Time (ns)'
set ylabel 'Differential output (V)'
set xrange \[140:320\]
plot '$data' using (\$1*1e9):2 with lines linewidth 2 notitle"
}

# plot what the runs hold
foreach plot [expr {$argc ? $argv : {spectrum loop settling}}] {
    puts "plotting $plot"
    ${plot}_plot $runs $out
}
