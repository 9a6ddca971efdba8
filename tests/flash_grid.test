# Flash threshold grid tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts flash_grid.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# grid decisions of a case
proc grid_of {name} {
    set record [::scrim::flash::read_record [file join $::cases $name]]
    ::scrim::flash::grid [dict get $record decisions] 3
}

# worst bound in mV and where it is
proc worst_of {decisions} {
    set worst [::scrim::flash::worst [::scrim::flash::bounds $decisions]]
    set bound [dict get $worst bound]
    list [expr {$bound eq {} ? {none} : [format %.1f [expr {1e3 * $bound}]]}] [dict get $worst key]
}

test flash-1 {a record of right decisions holds six whole groups} -body {
    set decisions [grid_of flash_right.txt]
    ::scrim::flash::check_groups $decisions {0 1 2} 14
    llength $decisions
} -result 84

test flash-2 {right decisions 0.4 mV above the grid bound every threshold by the nearer side, 5.4 mV} -body {
    lindex [worst_of [grid_of flash_right.txt]] 0
} -result 5.4

test flash-3 {a miss 5 mV below comparator 3 is bounded by comparator 2's grid point, 144.6 mV below} -body {
    worst_of [grid_of flash_miss_five.txt]
} -result {144.6 {1 0 3}}

test flash-4 {of a miss below comparator 3 and one above comparator 6, the one above is farther} -body {
    worst_of [grid_of flash_miss_two.txt]
} -result {145.4 {2 1 6}}

test flash-5 {the worst bound is the same with the decisions in reverse order} -body {
    worst_of [lreverse [grid_of flash_miss_two.txt]]
} -result {145.4 {2 1 6}}

test flash-6 {a comparator that is always high has no bound} -body {
    worst_of [grid_of flash_stuck.txt]
} -result {none {0 0 2}}

test flash-7 {a bound from one side only is given by that side} -body {
    list [::scrim::flash::bound {{-0.015 1} {-0.005 0} {0.005 1} {0.015 1}}] \
        [::scrim::flash::bound {{0.015 1} {0.005 0} {-0.005 1} {-0.015 1}}]
} -result {0.015 0.015}

test flash-8 {a wrong decision farther out than a right one moves the bound past it} -body {
    ::scrim::flash::bound {{-0.015 1} {-0.005 1} {0.005 1} {0.015 0} {0.135 1}}
} -result 0.135

test bubbles-1 {right decisions have no bubble} -body {
    ::scrim::flash::bubbles [grid_of flash_right.txt]
} -result {}

test bubbles-2 {comparator 2 stuck high over a low comparator 1 gives a bubble at the one grid point below it} -body {
    ::scrim::flash::bubbles [grid_of flash_stuck.txt]
} -result 10

test blocks-1 {each block reads its common mode and the 0.4 mV tracking error} -body {
    set result {}
    dict for {block value} [::scrim::flash::blocks [grid_of flash_right.txt]] {
        lappend result $block [format %.1f [expr {1e3 * [dict get $value cm]}]] \
            [format %.1f [expr {1e3 * [dict get $value track]}]]
    }
    set result
} -result {0 905.0 0.4 1 855.0 0.4 2 955.0 0.4}

test record-1 {a missing decision fails} -body {
    ::scrim::flash::read_record [file join $cases flash_missing.txt]
} -returnCodes error -match glob -result {*decision 41 where 40 was expected}

test record-2 {a garbled field fails} -body {
    ::scrim::flash::read_record [file join $cases flash_garbled.txt]
} -returnCodes error -match glob -result {*not a number}

test record-3 {an output between the logic levels fails} -body {
    ::scrim::flash::read_record [file join $cases flash_unresolved.txt]
} -returnCodes error -match glob -result {*neither high nor low}

test record-4 {a record without its header fails} -body {
    ::scrim::flash::read_record [file join $cases codes_empty.txt]
} -returnCodes error -match glob -result {*no header line*}

test record-5 {a group short of decisions fails} -body {
    ::scrim::flash::check_groups [lrange [grid_of flash_right.txt] 1 end] {0 1 2} 14
} -returnCodes error -result {block 0 with DITH 0 holds 13 decisions, not 14}

test record-6 {a record that does not exist fails} -body {
    ::scrim::flash::read_record [file join $cases flash_none.txt]
} -returnCodes error -match glob -result {*no such record}

cleanupTests
