# Catch the planted measurement bugs

set root [file dirname [file dirname [file normalize [info script]]]]
set caught 0
set missed 0

# run the tests on a patched copy of each mutant
foreach patch [lsort [glob -directory [file join $root tests mutants] *.patch]] {
    set name [file rootname [file tail $patch]]
    set copy [file join [pwd] build mutants $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {scripts tests} {
        file copy [file join $root $folder] $copy
    }
    if {[catch {exec patch -d $copy -p1 -s -i $patch 2>@1} message]} {
        puts stderr "$name: the patch does not apply: $message"
        exit 1
    }

    # every tcltest file, one tclsh each
    set failed 0
    foreach test [lsort [glob -directory [file join $copy tests] *.test]] {
        catch {exec [info nameofexecutable] $test 2>@1} output
        if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> count]} {
            puts stderr "$name: [file tail $test] gave no summary"
            exit 1
        }
        incr failed $count
    }
    if {$failed > 0} {
        puts "$name caught by $failed failing case(s)"
        incr caught
    } else {
        puts "$name NOT caught"
        incr missed
    }
}

puts "mutants: $caught caught, $missed missed"
exit [expr {$missed > 0 || $caught == 0}]
