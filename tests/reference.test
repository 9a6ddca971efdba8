# Reference comparison tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts reference.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test read-trace-1 {aligned words give their nominal corrected values} -body {
    ::scrim::reference::read_trace [file join $cases trace_run.txt]
} -result {4 256.0 5 383.0 6 255.0}

test read-trace-2 {a garbled word fails} -body {
    ::scrim::reference::read_trace [file join $cases trace_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse line*}

test compare-values-1 {a flipped decision that redundancy absorbs is no difference, a changed value is} -body {
    ::scrim::reference::compare_values \
        [::scrim::reference::read_trace [file join $cases trace_run.txt]] \
        [::scrim::reference::read_trace [file join $cases trace_reference.txt]]
} -result {3 {{5 383.0 384.0}}}

test compare-values-2 {runs with no sample in common fail} -body {
    ::scrim::reference::compare_values {1 256.0} {2 256.0}
} -returnCodes error -result {the two runs have no sample in common}

cleanupTests
