# Phase generator layout

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]

namespace eval pg {
    variable pins
    array set pins {}
    variable channel_top -1.2
}

# Place a leaf cell with its left edge at x; mirrored cells are flipped in place
proc pg::place {cell instance x {mirror 0}} {
    variable cells
    variable pins
    set width [dict get $cells($cell) width]
    # the cell's bounding box starts at its well, 0.2 um left of its origin
    box [format %.3fum [expr {$x - 0.2}]] 0um [format %.3fum [expr {$x - 0.2}]] 0um
    getcell $cell
    identify $instance
    if {$mirror} {sideways}
    select clear
    foreach {net at} [dict get $cells($cell) pins] {
        lassign $at px py
        set px [expr {$mirror ? $x + $width - $px : $x + $px}]
        set pins($instance.$net) [list $px $py]
    }
    return [expr {$x + $width}]
}

proc pg::channel_y {index} {
    variable channel_top
    return [expr {$channel_top - 0.6 * $index}]
}

proc pg::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop met3 from y1 to y2 with a via2 at each end
proc pg::drop {x y1 y2} {
    rect metal3 [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.18}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.18}]
    via2 $x $y1
    via2 $x $y2
}

# Run one met2 channel track over a list of x
proc pg::run {index xs} {
    set y [channel_y $index]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
}

# Connect pins through one channel track
proc pg::connect {index args} {
    variable pins
    set xs {}
    foreach pin $args {
        lassign $pins($pin) x y
        drop $x $y [channel_y $index]
        lappend xs $x
    }
    run $index $xs
    return $xs
}

# Label a port on a short met3 tail below its pin
proc pg::port_label {pin name index} {
    variable pins
    lassign $pins($pin) x y
    via2 $x $y
    rect metal3 [expr {$x - 0.18}] -0.6 [expr {$x + 0.18}] [expr {$y + 0.18}]
    box [format %.3fum [expr {$x - 0.18}]] -0.6um [format %.3fum [expr {$x + 0.18}]] -0.2um
    label $name c metal3
    port make $index
}

proc pg::build {} {
    variable cells
    variable pins
    build_cells

    load phasegen -force

    # reset retiming, next-state gates and count tap
    set x 0.0
    set x [place flop sync1 $x]
    set x [place flop sync2 $x]
    set x [place inverter_reset rst $x]
    set x [place nor2 next1 $x]
    set x [place aoi next2 $x]
    set x [place nor2 next3 $x]
    set x [place nor2 next4 $x]
    set x [place counttap count $x]

    # counter stages, each mirrored about its nextb inverter so that zt and zc
    # run the same wire to the same buffer cell
    set middle [dict get $cells(inverter_next) width]
    set group [expr {2 * ([dict get $cells(buffer) width] + [dict get $cells(inverter_min) width] + [dict get $cells(flop) width]) + $middle}]
    set stage_x {}
    for {set i 1} {$i <= 4} {incr i} {
        if {$i == 3} {
            # The clock driver sits so that its output lies exactly midway
            # between stages 2 and 3, which the H tree below depends on.
            set driver [dict get $cells(clockdriver) width]
            lassign [dict get [dict get $cells(clockdriver) pins] clki] offset
            set center2 [lindex $stage_x 1]
            set start [expr {$x + max(0.0, $driver - 2 * $offset)}]
            if {$start > $x} {
                filler fill_driver [expr {$start - $x}]
                load phasegen
                set x [place fill_driver fill1 $x]
            }
            set x [place clockdriver clock $x]
            set clock_x [expr {$start + $offset}]
            set next_start [expr {2 * $clock_x - $center2 - $group / 2.0}]
            set gap [expr {round(($next_start - $x) / 0.005) * 0.005}]
            if {$gap < 0} {error "clock driver does not fit between stages 2 and 3"}
            if {$gap > 0} {
                filler fill_tree $gap
                load phasegen
                set x [place fill_tree fill2 $x]
            }
        }
        set x [place buffer buffer[expr {$i + 3}] $x]
        set x [place inverter_min tapt$i $x]
        set x [place flop true$i $x]
        lappend stage_x [expr {$x + $middle / 2.0}]
        set x [place inverter_next nextb$i $x]
        set x [place flop comp$i $x 1]
        set x [place inverter_min tapc$i $x 1]
        set x [place buffer buffer[expr {$i - 1}] $x 1]
    }
    set width $x

    # logic nets, one channel track each
    connect 0 sync1.z sync2.d
    connect 1 sync2.z rst.in
    connect 2 rst.out next1.a next2.a next3.a next4.a
    connect 3 tapt4.out next1.b next2.d
    connect 4 tapc1.out next2.b
    connect 5 tapc2.out next2.c next3.b
    connect 6 tapc3.out next4.b
    connect 7 tapt1.out count.in
    for {set i 1} {$i <= 4} {incr i} {
        connect [expr {7 + $i}] next$i.out true$i.d nextb$i.in
    }

    # Stage-local nets share two tracks, since no two stages overlap. Each
    # zc run is the mirror image of its zt run.
    for {set i 1} {$i <= 4} {incr i} {
        connect 12 nextb$i.out comp$i.d
        connect 13 true$i.z tapt$i.in buffer[expr {$i + 3}].in
        connect 13 comp$i.z tapc$i.in buffer[expr {$i - 1}].in
    }

    # Clock H tree at the bottom of the channel, below every other drop:
    # driver to the midpoints of stages 1-2 and 3-4 (track 16), on to the
    # stage centres (track 15), and out to both flops of each stage (track 14).
    # Every flop sees the same length of each level.
    lassign $stage_x x1 x2 x3 x4
    set left [expr {($x1 + $x2) / 2.0}]
    set right [expr {($x3 + $x4) / 2.0}]
    if {abs(($clock_x - $left) - ($right - $clock_x)) > 0.001} {error "clock tree is not balanced"}
    for {set i 1} {$i <= 4} {incr i} {
        set xi [lindex $stage_x [expr {$i - 1}]]
        set xs [connect 14 true$i.clk comp$i.clk]
        if {abs(($xi - [lindex $xs 0]) - ([lindex $xs 1] - $xi)) > 0.001} {error "stage $i clock is not balanced"}
        run 14 [concat $xs $xi]
        drop $xi [channel_y 14] [channel_y 15]
    }
    run 15 [list $x1 $x2]
    run 15 [list $x3 $x4]
    drop $left [channel_y 15] [channel_y 16]
    drop $right [channel_y 15] [channel_y 16]
    run 16 [list $left $right]
    lassign $pins(clock.clki) cx cy
    drop $cx $cy [channel_y 17]
    via2 $cx [channel_y 16]

    # reset flops hang off the driver on their own track
    connect 17 sync1.clk sync2.clk
    run 17 [list [lindex $pins(sync1.clk) 0] $cx]

    # ports
    port_label clock.clk clk 1
    port_label sync1.d rstb 2
    for {set k 0} {$k < 8} {incr k} {
        port_label buffer$k.out ph$k [expr {3 + $k}]
    }
    port_label count.out pcnt 11
    rect metal1 0 [expr {$pg::cell_height - 0.5}] 2 $pg::cell_height
    box 0um [format %.3fum [expr {$pg::cell_height - 0.5}]] 2um [format %.3fum $pg::cell_height]
    label vdd c metal1
    port make 12
    rect metal1 0 0 2 0.5
    box 0um 0um 2um 0.5um
    label vss c metal1
    port make 13

    save phasegen
    puts "phasegen: [format %.2f $width] um wide, clock driver at [format %.3f $cx] um"
    return $width
}

# Build, check in Magic's full rules and write the GDS
if {[catch {
    drc off
    set width [pg::build]
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) first at [lindex $boxes 0]"
        incr count [llength $boxes]
    }
    puts "drc: $count errors in Magic's full rules"
    writeall force
    gds write phasegen.gds
    puts "wrote [file normalize phasegen.gds]"
    if {$count > 0} {error "Magic DRC found $count errors"}
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
