# Phase generator leaf cells

# Every leaf cell shares one row frame, so cells abut on their rails and wells.
# The NMOS row hangs below nmos_edge and the PMOS row stands on pmos_edge, with
# a channel of eight met2 tracks between them. The rows take fingers of up to
# 4 um (NMOS) and 6 um (PMOS), because the extracted netlist holds one device
# a finger and its simulation time grows with their count. Each device takes a column of
# its own (an inverter's pair shares one), and every terminal that is not a
# rail drops a met1 stub to the track of its net.
namespace eval pg {
    variable nmos_edge 5.6
    variable pmos_edge 12.4
    variable track_base 6.9
    variable track_pitch 0.6
    variable rail_width 0.5
    variable cell_height 20.0
    variable well_bottom 11.8
    variable decap_length 4.0
    variable cells
    array set cells {}
}

# Paint one rectangle, coordinates in um
proc pg::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pg::track_y {index} {
    variable track_base
    variable track_pitch
    return [expr {$track_base + $track_pitch * $index}]
}

# Drop a via1 onto a met2 track
proc pg::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Outermost source/drain strip, from the generator's finger pitch
proc pg::strip_span {nf} {
    if {$nf == 1} {return 0.22}
    return [expr {0.24 * $nf}]
}

proc pg::strip_x {nf k} {
    if {$nf == 1} {return [expr {$k == 0 ? -0.22 : 0.22}]}
    return [expr {-0.24 * $nf + 0.48 * $k}]
}

# Paint every other source/drain strip from k between y1 and y2, and return the outer strips' x
proc pg::strips {cx nf k y1 y2} {
    set first 1e9
    set last -1e9
    for {} {$k <= $nf} {incr k 2} {
        set sx [expr {$cx + [strip_x $nf $k]}]
        set first [expr {min($first, $sx)}]
        set last [expr {max($last, $sx)}]
        rect metal1 [expr {$sx - 0.115}] [expr {min($y1, $y2)}] [expr {$sx + 0.115}] [expr {max($y1, $y2)}]
    }
    return [list $first $last]
}

# Gate contact of finger j: x offset and side (+1 top, -1 bottom)
proc pg::pad {nf j} {
    if {$nf == 1} {return {0 0}}
    set x [expr {-0.24 * $nf + 0.24 + 0.48 * $j}]
    return [list $x [expr {$j % 2 ? 1 : -1}]]
}

# Column width: gate stub on the left, source stub on the right
proc pg::column_width {nf} {
    set span [strip_span $nf]
    return [expr {2 * $span + 0.47 + 0.55 + 0.3}]
}

# Move a generated cell so that its bounding box is centred on cx, cy
proc pg::center_cell {name cx cy} {
    select cell $name
    set bounds [box values]
    set dx [expr {round(($cx - 0.005 * ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0) / 0.005)}]
    set dy [expr {round(($cy - 0.005 * ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0) / 0.005)}]
    if {$dx != 0 || $dy != 0} {
        move ${dx}i ${dy}i
    }
    select clear
}

# Place one transistor (kind n or p) and wire it to its column
# The device sits on its row edge with the drain toward the channel and the
# source toward the rail. It returns the stubs {net x y} that it drops.
proc pg::device {cell kind w nf cx gate source drain} {
    variable nmos_edge
    variable pmos_edge
    variable rail_width
    variable cell_height
    variable serial

    # side: +1 when the rail lies above (PMOS), -1 below (NMOS)
    if {$kind eq "p"} {
        set side 1
        set edge $pmos_edge
        set rail [list vdd [expr {$cell_height - $rail_width}]]
        set model sky130_fd_pr__pfet_01v8
    } else {
        set side -1
        set edge $nmos_edge
        set rail [list vss $rail_width]
        set model sky130_fd_pr__nfet_01v8
    }
    set cy [expr {$edge + $side * $w / 2.0}]
    set outer [expr {$edge + $side * $w}]
    set span [strip_span $nf]

    # generate the device centred on the column
    set name ${cell}_[incr serial]
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    set parameters [sky130::${model}_defaults]
    dict set parameters w $w
    dict set parameters l 0.15
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters viagate 0
    magic::gencell sky130::$model $name {*}$parameters
    center_cell $name $cx $cy

    # gate: li bars along the contact rows, tied by a li spine on the left
    set gx [expr {$cx - $span - 0.34}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    set reach(1) $gx
    set reach(-1) $gx
    for {set j 0} {$j < $nf} {incr j} {
        lassign [pad $nf $j] px pside
        set px [expr {$cx + $px + 0.165}]
        if {$pside >= 0 && $px > $reach(1)} {set reach(1) $px}
        if {$pside <= 0 && $px > $reach(-1)} {set reach(-1) $px}
    }
    # a single finger is contacted at both ends, so only its channel end is wired
    if {$nf > 1 || $side < 0} {
        rect li [expr {$gx - 0.085}] [expr {$top + 0.19}] $reach(1) [expr {$top + 0.36}]
    }
    if {$nf > 1 || $side > 0} {
        rect li [expr {$gx - 0.085}] [expr {$bottom - 0.36}] $reach(-1) [expr {$bottom - 0.19}]
    }
    set inner_contact [expr {$edge - $side * 0.535}]
    set y1 [expr {$nf > 1 ? $outer + $side * 0.36 : $edge - $side * 0.19}]
    set y2 [expr {$inner_contact - $side * 0.085}]
    rect li [expr {$gx - 0.085}] [expr {min($y1, $y2)}] [expr {$gx + 0.085}] [expr {max($y1, $y2)}]
    rect viali [expr {$gx - 0.085}] [expr {$inner_contact - 0.085}] [expr {$gx + 0.085}] [expr {$inner_contact + 0.085}]

    # drain: odd strips joined by a bar on the channel side
    lassign [strips $cx $nf 1 $edge [expr {$edge - $side * 0.5}]] first last
    set dbar1 [expr {$edge - $side * 0.5}]
    set dbar2 [expr {$edge - $side * 0.76}]
    rect metal1 [expr {$first - 0.13}] [expr {min($dbar1, $dbar2)}] [expr {$last + 0.13}] [expr {max($dbar1, $dbar2)}]
    set dx [expr {$nf == 1 ? $cx + 0.22 : $cx - $span + 0.48}]

    # source: even strips joined by a bar on the rail side
    set sbar1 [expr {$outer + $side * 0.5}]
    set sbar2 [expr {$outer + $side * 0.76}]
    lassign [strips $cx $nf 0 $outer $sbar1] first last
    set sx [expr {$cx + $span + 0.42}]
    if {$source eq [lindex $rail 0]} {
        set ry [lindex $rail 1]
        rect metal1 [expr {$first - 0.13}] [expr {min($sbar1, $ry)}] [expr {$last + 0.13}] [expr {max($sbar1, $ry)}]
        set stubs [list [list $gate $gx [expr {$edge - $side * 0.38}]] [list $drain $dx $dbar2]]
    } else {
        # the source bar runs round the right of the device to the channel
        rect metal1 [expr {$first - 0.13}] [expr {min($sbar1, $sbar2)}] [expr {$sx + 0.13}] [expr {max($sbar1, $sbar2)}]
        set stubs [list [list $gate $gx [expr {$edge - $side * 0.38}]] [list $drain $dx $dbar2] [list $source $sx $sbar2]]
    }
    return $stubs
}

# Build one leaf cell
# columns: a list of {pmos nmos}, each {w nf gate source drain} or {}
# tracks lists the nets of the channel bottom up, ports the nets that get a pin
proc pg::leaf {cell columns tracks ports} {
    variable cells
    variable nmos_edge
    variable pmos_edge
    variable cell_height
    variable rail_width
    variable well_bottom

    load $cell -force
    set x 0.1
    set stubs {}

    # place the columns
    foreach column $columns {
        lassign $column pmos nmos
        set nf [lindex [expr {[llength $pmos] ? $pmos : $nmos}] 1]
        set span [strip_span $nf]
        set cx [expr {$x + 0.15 + $span + 0.47}]
        set pair {}
        if {[llength $pmos]} {
            lassign $pmos w nfp gate source drain
            set pair [device $cell p $w $nfp $cx $gate $source $drain]
        }
        if {[llength $nmos]} {
            lassign $nmos w nfn gate source drain
            set below [device $cell n $w $nfn $cx $gate $source $drain]
            if {[llength $pair]} {
                # a shared column joins the gate and drain stubs straight across
                foreach top $pair bottom $below {
                    lassign $top net tx ty
                    lassign $bottom bnet bx by
                    if {$net ne $bnet || $tx != $bx} {error "$cell: column pair does not line up"}
                    rect metal1 [expr {$tx - 0.13}] $by [expr {$tx + 0.13}] $ty
                }
            }
            set pair [concat $pair $below]
        }
        foreach stub $pair {lappend stubs $stub}
        set x [expr {$x + [column_width $nf]}]
    }
    # keep pins of neighbouring cells apart for their met3 drops
    set width [expr {$x + 0.1}]

    # stubs down or up to their tracks
    foreach stub $stubs {
        lassign $stub net sx sy
        set index [lsearch -exact $tracks $net]
        if {$index < 0} {error "$cell: net $net has no track"}
        set ty [track_y $index]
        rect metal1 [expr {$sx - 0.13}] [expr {min($sy, $ty - 0.18)}] [expr {$sx + 0.13}] [expr {max($sy, $ty + 0.18)}]
        via1 $sx $ty
        lappend xs($net) $sx
    }

    # Pick pins beside the via1 of a stub, so that no via2 sits on a via1,
    # and at least 0.7 um apart for the met3 drops.
    set pins {}
    set taken {}
    foreach net $ports {
        set chosen {}
        set candidates {}
        foreach sx $xs($net) {
            lappend candidates [expr {$sx - 0.3}] [expr {$sx + 0.3}]
        }
        foreach candidate [lsort -real $candidates] {
            set free [expr {$candidate > 0.4 && $candidate < $width - 0.4}]
            foreach other [concat $taken $xs($net)] {
                if {abs($other - $candidate) < 0.28} {set free 0}
            }
            foreach other $taken {
                if {abs($other - $candidate) < 0.7} {set free 0}
            }
            if {$free} {set chosen $candidate; break}
        }
        if {$chosen eq ""} {error "$cell: no room for the pin of $net"}
        lappend taken $chosen
        lappend pins $net [list $chosen [track_y [lsearch -exact $tracks $net]]]
    }

    # met2 tracks over the stubs and pin of each net
    foreach {net at} $pins {lappend xs($net) [lindex $at 0]}
    foreach net $tracks {
        if {![info exists xs($net)]} continue
        set ty [track_y [lsearch -exact $tracks $net]]
        set low [tcl::mathfunc::min {*}$xs($net)]
        set high [tcl::mathfunc::max {*}$xs($net)]
        rect metal2 [expr {$low - 0.2}] [expr {$ty - 0.16}] [expr {$high + 0.2}] [expr {$ty + 0.16}]
    }

    # rails, substrate and well taps along the whole cell
    rect metal1 0 0 $width $rail_width
    rect metal1 0 [expr {$cell_height - $rail_width}] $width $cell_height
    rect psd 0 0.08 $width 0.42
    rect li 0 0.08 $width 0.42
    rect psc 0.15 0.165 [expr {$width - 0.15}] 0.335
    rect viali 0.15 0.165 [expr {$width - 0.15}] 0.335
    set top [expr {$cell_height - $rail_width / 2.0}]
    rect nwell -0.2 $well_bottom [expr {$width + 0.2}] [expr {$cell_height + 0.2}]
    rect nsd 0 [expr {$top - 0.17}] $width [expr {$top + 0.17}]
    rect li 0 [expr {$top - 0.17}] $width [expr {$top + 0.17}]
    rect nsc 0.15 [expr {$top - 0.085}] [expr {$width - 0.15}] [expr {$top + 0.085}]
    rect viali 0.15 [expr {$top - 0.085}] [expr {$width - 0.15}] [expr {$top + 0.085}]

    set cells($cell) [list width $width pins $pins]
    save $cell
    puts "cell $cell: [format %.2f $width] um wide, [llength $stubs] stubs"
}

# Row frame: rails, taps and well only
proc pg::frame {cell width} {
    variable cell_height
    variable rail_width
    variable well_bottom
    load $cell -force
    rect metal1 0 0 $width $rail_width
    rect metal1 0 [expr {$cell_height - $rail_width}] $width $cell_height
    rect psd 0 0.08 $width 0.42
    rect li 0 0.08 $width 0.42
    set top [expr {$cell_height - $rail_width / 2.0}]
    rect nwell -0.2 $well_bottom [expr {$width + 0.2}] [expr {$cell_height + 0.2}]
    rect nsd 0 [expr {$top - 0.17}] $width [expr {$top + 0.17}]
    rect li 0 [expr {$top - 0.17}] $width [expr {$top + 0.17}]
    if {$width >= 0.67} {
        rect psc 0.15 0.165 [expr {$width - 0.15}] 0.335
        rect viali 0.15 0.165 [expr {$width - 0.15}] 0.335
        rect nsc 0.15 [expr {$top - 0.085}] [expr {$width - 0.15}] [expr {$top + 0.085}]
        rect viali 0.15 [expr {$top - 0.085}] [expr {$width - 0.15}] [expr {$top + 0.085}]
    }
}

proc pg::filler {cell width} {
    variable cells
    frame $cell $width
    set cells($cell) [list width $width pins {}]
    save $cell
}

# Place one gate capacitor of nf fingers with its diffusion from y up, its
# gate contacts on the side that faces the other device of the pair
proc pg::gate_capacitor {cell kind w nf cx y} {
    variable serial
    variable decap_length
    set model [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
    set name ${cell}_[incr serial]
    box [format %.3fum $cx] [format %.3fum $y] [format %.3fum $cx] [format %.3fum $y]
    set parameters [sky130::${model}_defaults]
    dict set parameters w $w
    dict set parameters l $decap_length
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters viagate 0
    dict set parameters topc [expr {$kind eq "n"}]
    dict set parameters botc [expr {$kind eq "p"}]
    magic::gencell sky130::$model $name {*}$parameters

    # The NMOS cell ends with its poly, 0.13 um below and 0.44 um above the
    # diffusion, the PMOS one with its well, 0.5 um below and 0.31 um above.
    lassign [dict get {n {0.13 0.44} p {0.5 0.31}} $kind] below above
    set cy [expr {$y - $below + ($w + $below + $above) / 2.0}]
    center_cell $name $cx $cy
}

# Decoupling cell: a row filler with an NMOS gate capacitor (gate on vdd)
# below and a PMOS one (gate on vss) in the well above, as many fingers as fit.
# The PMOS sits half a pitch to the left, so every source/drain strip of one
# device runs straight up or down onto a gate contact of the other, and no
# wire crosses another.
proc pg::decap {cell width} {
    variable decap_length
    variable cell_height
    variable rail_width
    variable cells
    set pitch [expr {$decap_length + 0.29}]
    set nf [expr {int(($width - 1.29) / $pitch - 0.5)}]
    if {$nf < 1} {
        filler $cell $width
        return 0
    }
    frame $cell $width

    # NMOS from 1.0 to 10.2 um, PMOS from 12.6 to 19.0 um, both clear of the taps and the well edge
    set cx [expr {round(($width / 2.0 + $pitch / 4.0) / 0.005) * 0.005}]
    gate_capacitor $cell n 9.2 $nf $cx 1.0
    gate_capacitor $cell p 6.4 $nf [expr {$cx - $pitch / 2.0}] 12.6

    # gate contacts: NMOS ones up to 10.975, PMOS ones down to 11.825
    for {set k 0} {$k < $nf} {incr k} {
        set gn [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        rect li [expr {$gn - 0.2}] 10.39 [expr {$gn + 0.2}] 10.975
        rect viali [expr {$gn - 0.085}] 10.72 [expr {$gn + 0.085}] 10.89
        set gp [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        rect li [expr {$gp - 0.2}] 11.825 [expr {$gp + 0.2}] 12.41
        rect viali [expr {$gp - 0.085}] 11.91 [expr {$gp + 0.085}] 12.08
    }

    # NMOS strips to vss and up to the PMOS gates, PMOS strips to vdd and down to the NMOS gates
    for {set k 0} {$k <= $nf} {incr k} {
        set sn [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$sn - 0.115}] $rail_width [expr {$sn + 0.115}] 1.0
        if {$k < $nf} {
            rect metal1 [expr {$sn - 0.13}] 10.2 [expr {$sn + 0.13}] 12.14
        }
        set sp [expr {$sn - $pitch / 2.0}]
        rect metal1 [expr {$sp - 0.115}] 19.0 [expr {$sp + 0.115}] [expr {$cell_height - $rail_width}]
        if {$k > 0} {
            rect metal1 [expr {$sp - 0.13}] 10.66 [expr {$sp + 0.13}] 12.6
        }
    }
    set cells($cell) [list width $width pins {}]
    save $cell
    puts "cell $cell: [format %.2f $width] um wide, $nf fingers of each gate capacitor"
    return $nf
}

# Inverter column: per-finger widths wp/nf and wn/nf
proc pg::inverter_column {wn wp nf in out} {
    return [list [list [expr {$wp / $nf}] $nf $in vdd $out] [list [expr {$wn / $nf}] $nf $in vss $out]]
}

# Leaf cells of the schematic
proc pg::build_cells {} {
    # TSPC flop
    leaf flop {
        {{2 1 d vdd a} {}}
        {{2 1 clk a x} {}}
        {{} {1 1 d vss x}}
        {{2.5 1 clk vdd y} {}}
        {{} {4 2 x b y}}
        {{} {4 2 clk vss b}}
        {{6 2 y vdd z} {}}
        {{} {4 1 y c z}}
        {{} {4 1 clk vss c}}
    } {b c x clk y d a z} {d clk z}

    # Inverters and buffers keep their nets on the top tracks, which face the
    # channel in the outer rows and so shorten the drops of the tap and nextb pins.
    foreach {name wn wp nf} {
        inverter_tap 1.68 3.36 1
        inverter_reset 1 2 1
    } {
        leaf $name [list [inverter_column $wn $wp $nf in out]] {- - - - - - in out} {in out}
    }

    # Tap with the minimum inverter of the repairing stage beside it
    leaf tap_pair [list [inverter_column 1.68 3.36 1 in out] [inverter_column 0.42 0.84 1 out late]] {- - - - - in out late} {in out late}

    leaf buffer [list [inverter_column 3 6 1 in mid] [inverter_column 6 12 2 mid out]] {- - - - - in mid out} {in out}
    leaf clockdriver [list [inverter_column 4 8 2 clk clkb] [inverter_column 16 32 8 clkb clki]] {clk clkb clki} {clk clki}
    leaf counttap [list [inverter_column 0.6 1.2 1 in countb] [inverter_column 2 4 1 countb out]] {in countb out} {in out}

    leaf nor2 {
        {{6 1 a vdd m} {}}
        {{6 1 b m out} {}}
        {{} {2 1 a vss out}}
        {{} {2 1 b vss out}}
    } {a b out m} {a b out}

    leaf nand2 {
        {{4 1 a vdd out} {}}
        {{4 1 b vdd out} {}}
        {{} {3 1 a n out}}
        {{} {3 1 b vss n}}
    } {n a b out} {a b out}

    leaf aoi {
        {{4 2 a vdd m1} {}}
        {{4 2 b m1 m2} {}}
        {{4 2 c m2 out} {}}
        {{4 2 d m2 out} {}}
        {{} {2 1 a vss out}}
        {{} {2 1 b vss out}}
        {{} {4 1 c n out}}
        {{} {4 1 d vss n}}
    } {n out b c d a m1 m2} {a b c d out}

    leaf oai {
        {{4 1 a vdd out} {}}
        {{4 1 b vdd out} {}}
        {{4 2 c vdd m} {}}
        {{4 2 d m out} {}}
        {{} {4 1 a n1 out}}
        {{} {4 1 b n2 n1}}
        {{} {4 1 c vss n2}}
        {{} {4 1 d vss n2}}
    } {n2 n1 out a b c d m} {a b c d out}

    leaf oaoi {
        {{6 1 a vdd m} {}}
        {{6 1 b m out} {}}
        {{3 1 c m p} {}}
        {{3 1 d p out} {}}
        {{} {2 1 a vss out}}
        {{} {4 1 b n out}}
        {{} {2 1 c vss n}}
        {{} {4 1 d vss n}}
    } {n out a b c d p m} {a b c d out}

    leaf aoai {
        {{4 1 a vdd out} {}}
        {{4 2 b vdd m} {}}
        {{2 1 c m out} {}}
        {{4 2 d m out} {}}
        {{} {3 1 a vss n}}
        {{} {3 1 b n out}}
        {{} {2 1 c p out}}
        {{} {2 1 d n p}}
    } {n p out a b c d m} {a b c d out}
}
