# Logic testbench in Icarus

set root [pwd]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build rtl]}]
file mkdir $work

set sources [list rtl/align.sv rtl/cal_seq.sv rtl/scrim_pipe_logic.sv model/scrim_pipe_model.sv tests/rtl/tb_logic.sv]
set image [file join $work tb_logic.vvp]

# compile from scratch, so a failed compile never runs an old image
file delete -force $image
puts "compiling [llength $sources] files"
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message options]} {
    puts stderr "iverilog failed: $message"
    exit 1
}
puts "running the testbench"
if {[catch {exec vvp -n $image 2>@1} output options]} {
    puts stderr "vvp failed: $output"
    exit 1
}
puts $output

# read the listed misses, one failing check of one case a line
set listed {}
set channel [open tests/rtl/misses.txt r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] < 3} {
        puts stderr "tests/rtl/misses.txt: a line needs a case, a check and a reason: $line"
        exit 1
    }
    dict set listed "[lindex $line 0] [lindex $line 1]" [lrange $line 2 end]
}
close $channel

# gather each case's failing checks
if {![regexp {end of test} $output] || ![regexp {unknown bits after reset: (\d+)} $output -> unknowns]} {
    puts stderr "the testbench did not finish"
    exit 1
}
set case ""
set results {}
set failed {}
foreach line [split $output \n] {
    if {[regexp {^case (\S+)} $line -> case]} {
        dict set failed $case {}
    } elseif {[regexp {^FAIL (\S+)} $line -> check]} {
        if {$case eq ""} {
            puts stderr "a check failed outside any case: $line"
            exit 1
        }
        dict lappend failed $case $check
    } elseif {[regexp {^result (\S+): (pass|fail)} $line -> name verdict]} {
        dict set results $name $verdict
    }
}
if {[dict size $results] == 0} {
    puts stderr "no case reported a result"
    exit 1
}

# count failed cases, apart from checks on the list
set failures 0
set misses 0
dict for {name verdict} $results {
    set checks [expr {[dict exists $failed $name] ? [dict get $failed $name] : {}}]
    if {$verdict eq "fail" && [llength $checks] == 0} {
        puts "case $name failed with no failing check named"
        incr failures
        continue
    }
    set unlisted 0
    foreach check [lsort -unique $checks] {
        if {[dict exists $listed "$name $check"]} {
            incr misses
            puts "listed miss: $name $check ([dict get $listed "$name $check"])"
        } else {
            incr unlisted
        }
    }
    if {$unlisted > 0} {
        incr failures
    }
}
dict for {key reason} $listed {
    lassign $key name check
    if {![dict exists $failed $name] || $check ni [dict get $failed $name]} {
        puts "listed miss $name $check now passes; take it off tests/rtl/misses.txt"
    }
}
puts "failures = $failures"
puts "listed_misses = $misses"
puts "reset_unknowns = $unknowns"
