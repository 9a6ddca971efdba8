# Flash threshold and bubble figures from the stage six run

source [file join [pwd] scripts flash_grid.tcl]

set vcm 0.9
set targets {0 0 1 -0.05 2 0.05}
set settling 3
set grid_size 14
set cm_band 0.02
set unbounded_mv 1000

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run this through signoff"
    exit 1
}

# read the decisions
puts "reading the flash decisions"
set record [::scrim::flash::read_record [file join $env(SIGNOFF_DIR) flash_decisions.txt]]
set decisions [::scrim::flash::grid [dict get $record decisions] $settling]
::scrim::flash::check_groups $decisions [dict keys $targets] $grid_size
puts "[llength $decisions] grid decisions in [expr {[dict size $targets] * 2}] groups"

# check each block's output common mode
# A block whose common mode missed its target did not test what its row claims.
set failed 0
dict for {block result} [::scrim::flash::blocks $decisions] {
    set target [expr {$vcm + [dict get $targets $block]}]
    puts [format "block %d: stage six's output common mode %.1f mV for %.1f mV, input within %.2f mV of the grid" \
        $block [expr {1e3 * [dict get $result cm]}] [expr {1e3 * $target}] [expr {1e3 * [dict get $result track]}]]
    if {abs([dict get $result cm] - $target) > $cm_band} {
        puts stderr "block $block: output common mode more than [expr {1e3 * $cm_band}] mV from its target"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# bound every threshold
# Each comparator's line gives its largest bound over the blocks and DITH states.
set bounds [::scrim::flash::bounds $decisions]
foreach j {1 2 3 4 5 6 7} {
    set own [dict filter $bounds script {key value} {expr {[lindex $key 2] == $j}}]
    set largest [::scrim::flash::worst $own]
    if {[dict get $largest bound] eq {}} {
        puts "comparator $j: no right decision beyond the wrong ones in block, DITH [lrange [dict get $largest key] 0 1]"
    } else {
        puts [format "comparator %d: threshold within %.2f mV (block, DITH %s)" $j \
            [expr {1e3 * [dict get $largest bound]}] [lrange [dict get $largest key] 0 1]]
    }
}
set worst [::scrim::flash::worst $bounds]
if {[dict get $worst bound] eq {}} {
    set thr_err_mv $unbounded_mv
} else {
    set thr_err_mv [expr {1e3 * [dict get $worst bound]}]
}
puts "worst: block, DITH, comparator [dict get $worst key]"

# count the bubbles
set bubbles [::scrim::flash::bubbles $decisions]
foreach index $bubbles {
    puts "decision $index: bubble"
}

puts [format "thr_err_mv = %.2f" $thr_err_mv]
puts "bubbles = [llength $bubbles]"
