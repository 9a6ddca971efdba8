# Standard cells for a deck

namespace eval ::scrim::stdcells {}

# write the kit's standard cells that the given levels use and the netlist lacks
proc ::scrim::stdcells::write {levels netlist_path library_path out_path} {
    set channel [open $netlist_path r]
    set netlist [read $channel]
    close $channel

    # cells named in the levels
    set used {}
    foreach path $levels {
        set channel [open $path r]
        foreach cell [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $channel]] {
            dict set used $cell 1
        }
        close $channel
    }

    set channel [open $library_path r]
    set library [read $channel]
    close $channel
    set out [open $out_path w]
    foreach cell [dict keys $used] {
        if {[regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} continue
        if {![regexp -nocase "\\.subckt $cell .*?\\.ends" $library block]} {
            close $out
            error "standard cell $cell not found in the kit"
        }
        puts $out $block
    }
    close $out
    return [dict keys $used]
}
