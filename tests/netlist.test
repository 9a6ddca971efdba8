# Netlist merge tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# instance lines of a netlist
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend found $line
        }
    }
    return $found
}

test merge-1 {four inverter fingers a side become two instances with m=4} -body {
    set output [file join [temporaryDirectory] inverter.spice]
    set counts [::scrim::netlist::merge_files [list [file join $cases netlist_inverter.spice]] $output]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list [dict get $counts before] [dict get $counts after] [devices $text]
} -cleanup {
    file delete $output
} -result {10 4 {{X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=4} {X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=4} {X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u} {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}}}

test merge-2 {drain and source swapped with their junctions merge} -body {
    set text "X1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
X2 s g d b sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58"
    set result [::scrim::netlist::merge $text]
    list [dict get $result after] [dict get $result netlist]
} -result {1 {X1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29 m=2}}

test merge-3 {drain and source swapped with junctions left in place stay apart} -body {
    set text "X1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=1.45
X2 s g d b sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=1.45"
    dict get [::scrim::netlist::merge $text] after
} -result 2

test merge-4 {devices that differ in one net stay apart, in either order} -body {
    set first "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    set second "X2 d g s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    set third "X3 d g2 s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    list [dict get [::scrim::netlist::merge "$first\n$second\n$third"] after] \
        [dict get [::scrim::netlist::merge "$third\n$second\n$first"] after]
} -result {3 3}

test merge-5 {devices that differ in one parameter or the model stay apart} -body {
    set text "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.18
X3 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
X4 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
    dict get [::scrim::netlist::merge $text] after
} -result 4

test merge-6 {multipliers add, and continuation lines are read} -body {
    set text "XA d g s b sky130_fd_pr__pfet_01v8 w={20*s} l=1
+ m=2 ad={0.29*10*s}
XB d g s b sky130_fd_pr__pfet_01v8 w={20*s} ad={0.29*10*s} l=1"
    dict get [::scrim::netlist::merge $text] netlist
} -result {XA d g s b sky130_fd_pr__pfet_01v8 w={20*s} l=1 ad={0.29*10*s} m=3}

test merge-7 {other lines pass through unchanged} -body {
    set text "* title\nR1 a b 10k\nXC a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nXC2 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.end"
    expr {[dict get [::scrim::netlist::merge $text] netlist] eq $text}
} -result 1

test merge-8 {a MOS line that lost a node fails} -body {
    ::scrim::netlist::merge_files [list [file join $cases netlist_garbled.spice]] [file join [temporaryDirectory] garbled.spice]
} -returnCodes error -match glob -result {MOS line with 3 nodes*}

test merge-9 {an unreadable parameter or an open quote fails} -body {
    list [catch {::scrim::netlist::merge "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 junk"} message] $message \
        [catch {::scrim::netlist::merge "X1 d g s b sky130_fd_pr__nfet_01v8 w='1 l=0.15"} message] $message
} -match glob -result {1 {unreadable parameter 'junk'*} 1 {unbalanced*}}

test merge-10 {a continuation with nothing before it fails} -body {
    ::scrim::netlist::merge "+ w=1 l=0.15"
} -returnCodes error -match glob -result {continuation line*}

test merge-11 {a missing file fails} -body {
    ::scrim::netlist::merge_files [list [file join $cases no_such_netlist.spice]] [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
