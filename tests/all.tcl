# Run every tcltest file

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# run each file in its own tclsh and read its summary line
foreach file [lsort [glob -directory $directory *.test]] {
    puts "running [file tail $file]"
    if {[catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]} {
        set output $::errorInfo
    }
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    } else {
        puts "[file tail $file] gave no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
