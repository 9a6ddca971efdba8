# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts waveform.tcl]

set runs [file join $root build signoff]
set out [file join $root doc]

# run gnuplot on a script
proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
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
    set log [read_file [file join $runs scrim_pipe.sim.converter spec converter tt command.log]]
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
    gnuplot "set terminal pngcairo size 640,360 font ',10'
set output '[file join $out spectrum_tt.png]'
set title 'Output spectrum at tt, 64 samples, SNDR $sndr dB'
set xlabel 'Frequency (MHz)'
set ylabel 'Power (dBc)'
set yrange \[-80:5\]
set grid
plot '$data' using 1:2 with impulses linewidth 2 notitle"
    puts "wrote [file join $out spectrum_tt.png]"
}

# plot what the runs hold
foreach plot [expr {$argc ? $argv : {spectrum}}] {
    puts "plotting $plot"
    ${plot}_plot $runs $out
}
