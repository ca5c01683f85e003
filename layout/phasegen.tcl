# Phase generator layout

set here [file dirname [file normalize [info script]]]
if {[catch {source [file join $here cells.tcl]} message]} {
    puts stderr "layout failed: $message"
    exit 1
}

# Three rows: stages 1 and 2 below, the next-state gates, reset retiming and
# clock driver in the middle, and stages 4 and 3 above, upside down and straight
# over stages 1 and 2. Each gate sits between the stages it joins, so every
# next-state net stays short. The rows are mirror images about the middle of
# the middle row, which carries the clock tree's spine on met4.
namespace eval pg {
    variable pins
    array set pins {}
    variable drops {}
    variable channel_base 0.0
    variable channel_pitch 0.6
    variable channel_tracks 9
    variable middle_row 0.0
    variable upper_row 0.0
    variable axis 0.0
}

# Place a leaf cell with its left edge at x in row lower, middle or upper
# mirror flips it left to right, and the upper row is upside down
proc pg::place {cell instance x row {mirror 0}} {
    variable cells
    variable pins
    variable cell_height
    variable middle_row
    variable upper_row
    set width [dict get $cells($cell) width]
    set height [expr {$cell_height + 0.2}]
    set base [dict get [list lower 0.0 middle $middle_row upper $upper_row] $row]
    set flip [expr {$row eq "upper"}]

    # the cell's bounding box starts at its well, 0.2 um left of its origin
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum $base] [format %.3fum [expr {$x - 0.2}]] [format %.3fum $base]
    getcell $cell
    identify $instance
    if {$mirror} {sideways}
    if {$flip} {upsidedown}
    select clear
    foreach {net at} [dict get $cells($cell) pins] {
        lassign $at px py
        set px [expr {$mirror ? $x + $width - $px : $x + $px}]
        set py [expr {$flip ? $base + $height - $py : $base + $py}]
        set pins($instance.$net) [list $px $py]
    }
    return [expr {$x + $width}]
}

# Track k of the lower channel, or of the upper channel for 100 + k, which
# mirrors the lower one about the axis
proc pg::channel_y {index} {
    variable channel_base
    variable channel_pitch
    variable axis
    if {$index >= 100} {
        return [expr {2 * $axis - $channel_base - $channel_pitch * ($index - 100)}]
    }
    return [expr {$channel_base + $channel_pitch * $index}]
}

proc pg::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pg::via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Drop met3 from y1 to y2 with a via2 at each end
# Every drop is kept, so that two nets that would touch stop the build.
proc pg::drop {net x y1 y2 {ends 2}} {
    variable drops
    set low [expr {min($y1, $y2) - 0.18}]
    set high [expr {max($y1, $y2) + 0.18}]
    foreach other $drops {
        lassign $other onet ox olow ohigh
        if {$onet ne $net && abs($ox - $x) < 0.66 && $low < $ohigh + 0.3 && $olow < $high + 0.3} {
            error "met3 of $net at [format %.2f $x] meets $onet at [format %.2f $ox]"
        }
    }
    lappend drops [list $net $x $low $high]
    rect metal3 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
    if {$ends > 0} {via2 $x $y1}
    if {$ends > 1} {via2 $x $y2}
}

# Tie a met1 rail to its met4 strap at x with a via stack, unless a met3 drop
# passes within reach of its met3 pad
proc pg::rail_stack {x y} {
    variable drops
    foreach other $drops {
        lassign $other net ox low high
        if {abs($ox - $x) < 0.8 && $low < $y + 0.6 && $high > $y - 0.6} {return 0}
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    return 1
}

# Run one met2 channel track over a list of x
proc pg::run {index xs} {
    set y [channel_y $index]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.16}]
}

# Connect pins through one channel track
proc pg::connect {net index args} {
    variable pins
    set xs {}
    foreach pin $args {
        lassign $pins($pin) x y
        drop $net $x $y [channel_y $index]
        lappend xs $x
    }
    run $index $xs
    return $xs
}

# Label a port on a met3 tail, which leaves an outer row away from the
# channels and stays short in the middle row. The eight phase buffers are one
# cell, so every phase gets the same tail.
proc pg::port_label {pin name index} {
    variable pins
    variable middle_row
    variable upper_row
    variable cell_height
    lassign $pins($pin) x y
    if {$y < $middle_row} {
        set end -0.6
    } elseif {$y < $upper_row} {
        set end [expr {$y + 1.0}]
    } else {
        set end [expr {$upper_row + $cell_height + 0.8}]
    }
    drop $name $x $y $end 1
    box [format %.3fum [expr {$x - 0.18}]] [format %.3fum [expr {$end - 0.18}]] [format %.3fum [expr {$x + 0.18}]] [format %.3fum [expr {$end + 0.18}]]
    label $name c metal3
    port make $index
}

# One counter stage, mirrored about its centre so that zt and zc run the same
# wire to the same buffer cell, and the clock reaches both flops through the
# same length from the stage centre. Stages 2 and 3 carry the inverted taps of
# the repairing stage beside their taps, and stages 1 and 4 a filler as wide.
proc pg::stage {i x row} {
    set x [place buffer buffer[expr {$i + 3}] $x $row]
    set x [place flop true$i $x $row 1]
    if {$i == 2 || $i == 3} {
        set x [place tap_pair tapt$i $x $row]
        set center $x
        set x [place tap_pair tapc$i $x $row 1]
    } else {
        set x [place inverter_tap tapt$i $x $row]
        set x [place fill_tap fill_tapt$i $x $row]
        set center $x
        set x [place fill_tap fill_tapc$i $x $row]
        set x [place inverter_tap tapc$i $x $row 1]
    }
    set x [place flop comp$i $x $row]
    set x [place buffer buffer[expr {$i - 1}] $x $row 1]
    return [list $x $center]
}

# Fill the middle row from x up to a cell edge, with decoupling where it fits
proc pg::fill_to {x edge name} {
    set width [expr {round(($edge - $x) / 0.005) * 0.005}]
    if {$width < 0} {error "middle row overlaps at $name"}
    if {$width == 0} {return $x}
    decap $name $width
    load phasegen
    return [place $name $name $x middle]
}

proc pg::build {} {
    variable cells
    variable pins
    variable middle_row
    variable upper_row
    variable axis
    variable cell_height
    variable channel_tracks
    variable channel_base
    build_cells

    # rows mirror about the axis in the middle of the middle row
    set channel_base [expr {$cell_height + 1.2}]
    set middle_row [expr {[channel_y [expr {$channel_tracks - 1}]] + 1.0}]
    set axis [expr {$middle_row + ($cell_height + 0.2) / 2.0}]
    set upper_row [expr {2 * $axis - $cell_height - 0.2}]

    # Leave room on the left of both outer rows for the reset flops, count tap
    # and clock driver in the middle row, and fill it with decoupling.
    set margin 39.8
    decap decap_margin $margin
    filler fill_tap [expr {[dict get $cells(tap_pair) width] - [dict get $cells(inverter_tap) width]}]
    load phasegen -force

    # Outer rows: stage 4 over stage 1, stage 3 over stage 2. Both rows run on
    # past stages 2 and 3 as far as the gates of stage 3 in the middle row.
    set x [place decap_margin margin_lower 0.0 lower]
    lassign [stage 1 $x lower] x center1
    lassign [stage 2 $x lower] x center2
    set gates [expr {[dict get $cells(oaoi) width] + [dict get $cells(aoai) width]}]
    set end [expr {round(($center2 + 1.08 + $gates + 0.1) / 0.005) * 0.005}]
    filler fill_end [expr {$end - $x}]
    load phasegen
    set width [place fill_end end_lower $x lower]
    set x [place decap_margin margin_upper 0.0 upper]
    lassign [stage 4 $x upper] x center4
    lassign [stage 3 $x upper] x center3
    place fill_end end_upper $x upper
    set middle [expr {($center1 + $center2) / 2.0}]

    # Middle row. Each flop's gate sits between the stage that it reads and
    # the stage that it drives: stage 1 left of its centre, stages 4 and 2
    # between the centres and stage 3 right of its centre. No gate pin may
    # lie within 0.7 um of a stage centre, of the clock feed or of a flop
    # clock drop, where the tree runs, nor beside an outer pin whose drop
    # reaches past its track. The offsets of next4 and next3 are the first
    # places right of their stage centres that meet none.
    set x 0.0
    set x [place flop sync1 $x middle]
    set x [place flop sync2 $x middle]
    set x [place inverter_reset rst $x middle]
    set x [place counttap count $x middle]
    set x [place clockdriver clock $x middle]
    set x [place nor2 next1 $x middle]
    set x [place nand2 nextb1 $x middle]
    set x [fill_to $x [expr {$center1 + 5.54}] fill_m2]
    set x [place nor2 next4 $x middle]
    set x [place nand2 nextb4 $x middle]
    set x [place aoi next2 $x middle]
    set x [place oai nextb2 $x middle]
    set x [fill_to $x [expr {$center2 + 1.08}] fill_m4]
    set x [place oaoi next3 $x middle]
    set x [place aoai nextb3 $x middle]
    set x [fill_to $x $width fill_m5]

    # Clock H tree. The spine on met4 runs along the axis from one stage
    # centre to the other and is fed at its midpoint. At each centre a met3
    # riser reaches the top track of the lower channel and the bottom track of
    # the upper one, each a track clear of the others, and these run out to the
    # two flops of each stage. Every flop sees the same length from the feed.
    lassign $pins(clock.clki) cx cy
    foreach {lower upper center} [list 1 4 $center1 2 3 $center2] {
        set xs [connect clki 8 true$lower.clk comp$lower.clk]
        if {abs(($center - [lindex $xs 0]) - ([lindex $xs 1] - $center)) > 0.001} {error "stage $lower clock is not balanced"}
        run 8 [concat $xs $center]
        run 108 [concat [connect clki 108 true$upper.clk comp$upper.clk] $center]
        drop clki $center [channel_y 8] [channel_y 108]
        via3 $center $axis
    }
    rect metal4 [expr {$center1 - 0.3}] [expr {$axis - 0.24}] [expr {$center2 + 0.3}] [expr {$axis + 0.24}]

    # feed: the driver output rises to a second met4 line above the spine and
    # comes down onto the spine at its midpoint
    set feed [expr {$axis + 1.2}]
    drop clki $cx $cy $feed 1
    via3 $cx $feed
    rect metal4 [expr {$cx - 0.3}] [expr {$feed - 0.24}] [expr {$middle + 0.3}] [expr {$feed + 0.24}]
    via3 $middle $feed
    drop clki $middle $axis $feed 0
    via3 $middle $axis

    # Lower channel: stage 1 and 2 nets and the middle row's own nets. Nets
    # that do not overlap share a track, which keeps the channels low.
    foreach i {1 2} {
        connect zt$i 0 true$i.z tapt$i.in buffer[expr {$i + 3}].in
        connect zc$i 0 comp$i.z tapc$i.in buffer[expr {$i - 1}].in
        connect nextb$i 1 nextb$i.out comp$i.d
        connect next$i 2 next$i.out true$i.d
    }
    connect q1 3 tapt1.out count.in nextb2.b
    connect nq2 3 tapt2.late next3.c
    connect qb1 4 tapc1.out next2.b
    connect qb2 4 tapc2.out next2.c next3.b
    connect sync2 5 sync2.z rst.in nextb1.a nextb4.a nextb2.a nextb3.a
    connect q2 6 tapt2.out nextb2.c nextb3.b
    connect nqb2 7 tapc2.late nextb3.c
    connect sync1 0 sync1.z sync2.d
    connect clki 6 clock.clki sync1.clk sync2.clk

    # upper channel: stage 3 and 4 nets
    foreach i {3 4} {
        connect zt$i 100 true$i.z tapt$i.in buffer[expr {$i + 3}].in
        connect zc$i 100 comp$i.z tapc$i.in buffer[expr {$i - 1}].in
        connect nextb$i 101 nextb$i.out comp$i.d
    }
    connect qb3 102 tapc3.out next4.b
    connect q4 103 tapt4.out next1.b next2.d
    connect nq3 103 tapt3.late nextb3.d
    connect qb4 104 tapc4.out nextb1.b nextb2.d
    connect nqb3 104 tapc3.late next3.d
    connect rst 105 rst.out next1.a next4.a next2.a next3.a
    connect next4 106 next4.out true4.d
    connect q3 106 tapt3.out nextb4.b
    connect next3 107 next3.out true3.d

    # ports
    port_label clock.clk clk 1
    port_label sync1.d rstb 2
    for {set k 0} {$k < 8} {incr k} {
        port_label buffer$k.out ph$k [expr {3 + $k}]
    }
    port_label count.out pcnt 11

    # Supply grid. Each rail carries a met2 strap and a met4 strap, joined to
    # it by via stacks wherever no met3 drop passes. Seven pairs of met5 straps
    # cross every row and tie the met4 straps of their own net, so each rail
    # is fed at both ends and between. The ports sit on the middle pair.
    set top [expr {$upper_row + $cell_height + 0.2}]
    set rails [list \
        vss 0.0 1 vdd [expr {$cell_height - 0.5}] -1 \
        vss $middle_row 1 vdd [expr {$middle_row + $cell_height - 0.5}] -1 \
        vdd [expr {$upper_row + 0.2}] 1 vss [expr {$top - 0.5}] -1]
    set straps {}
    set stacks 0
    foreach {net y inward} $rails {
        rect metal2 0 $y $width [expr {$y + 0.5}]
        if {$inward > 0} {
            set low [expr {$y - 0.3}]
            set high [expr {$y + 2.5}]
        } else {
            set low [expr {$y - 2.0}]
            set high [expr {$y + 0.8}]
        }
        rect metal4 0 $low $width $high
        lappend straps $net $low $high
        for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 3.0}]} {
            incr stacks [rail_stack $x [expr {$y + 0.25}]]
        }
    }
    set pairs 7
    set bottom [expr {[tcl::mathfunc::min {*}[lmap {net low high} $straps {set low}]]}]
    set ceiling [expr {[tcl::mathfunc::max {*}[lmap {net low high} $straps {set high}]]}]
    for {set i 0} {$i < $pairs} {incr i} {
        set x [expr {round($i * ($width - 8.0) / ($pairs - 1) / 0.005) * 0.005}]
        foreach {net left} [list vdd $x vss [expr {$x + 4.8}]] {
            rect metal5 $left $bottom [expr {$left + 3.2}] $ceiling
            foreach {strap low high} $straps {
                if {$strap eq $net} {
                    rect via4 [expr {$left + 0.2}] [expr {$low + 0.2}] [expr {$left + 3.0}] [expr {$high - 0.2}]
                }
            }
            if {$i == $pairs / 2} {
                box [format %.3fum [expr {$left + 0.6}]] [format %.3fum [expr {$axis - 0.5}]] [format %.3fum [expr {$left + 2.6}]] [format %.3fum [expr {$axis + 0.5}]]
                label $net c metal5
                port make [dict get {vdd 12 vss 13} $net]
            }
        }
    }

    save phasegen
    puts "phasegen: [format %.2f $width] x [format %.2f $top] um, clock spine fed at [format %.3f $middle] um, $stacks rail via stacks"
}

# Build, check in Magic's full rules and write the GDS
if {[catch {
    drc off
    pg::build
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) first at [lindex $boxes 0]"
        incr count [llength $boxes]
    }
    puts "drc: $count errors in Magic's full rules"
    writeall force
    gds write phasegen.gds
    if {![file exists phasegen.gds]} {error "phasegen.gds was not written"}
    puts "wrote [file normalize phasegen.gds]"
    if {$count > 0} {error "Magic DRC found $count errors"}
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
