# Logic testbench in Icarus

set root [pwd]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build rtl]}]
file mkdir $work

set sources [list rtl/align.sv rtl/cal_seq.sv rtl/scrim_pipe_logic.sv model/scrim_pipe_model.sv tests/rtl/tb_logic.sv]
set image [file join $work tb_logic.vvp]

# compile and run
puts "compiling [llength $sources] files"
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    if {![file exists $image]} {
        puts stderr "iverilog failed: $message"
        exit 1
    }
}
puts "running the testbench"
if {[catch {exec vvp -n $image} output]} {
    puts stderr "vvp failed: $output"
    exit 1
}
puts $output

# read the listed misses
set listed {}
set channel [open tests/rtl/misses.txt r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne ""} {
        dict set listed [lindex $line 0] [lrange $line 1 end]
    }
}
close $channel

# count failed cases, apart from the listed misses
if {![regexp {end of test} $output] || ![regexp {unknown bits after reset: (\d+)} $output -> unknowns]} {
    puts stderr "the testbench did not finish"
    exit 1
}
set failures 0
set misses 0
set cases 0
foreach {- name verdict} [regexp -all -inline {result (\S+): (pass|fail)} $output] {
    incr cases
    if {$verdict eq "fail" && [dict exists $listed $name]} {
        incr misses
        puts "listed miss: $name ([dict get $listed $name])"
    } elseif {$verdict eq "fail"} {
        incr failures
    } elseif {[dict exists $listed $name]} {
        puts "listed miss $name now passes; take it off tests/rtl/misses.txt"
    }
}
if {$cases == 0} {
    puts stderr "no case reported a result"
    exit 1
}
puts "failures = $failures"
puts "listed_misses = $misses"
puts "reset_unknowns = $unknowns"
