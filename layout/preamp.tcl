# ------------------------------------------------------------------------------
# preamp.tcl   preamplifier layout drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run by Magic in batch from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl
# It writes build/layout/preamp.gds and build/layout/gate_filter.gds.
#
# One routing channel runs left to right, with the nets on metal 2 tracks.
# The pfets, the load filter's resistor chain and its capacitors hang above
# it, the nfets, the gate filters and the wake-up cell below it, and the
# sink and cascode filter capacitors and the compensation capacitor under
# those. Lower drops are metal 3 and upper drops metal 4, so the rows cross
# no metal of each other. An upper drop lands on its track through a metal 3
# pad, so it keeps clear of the lower drops' columns, and the capacitors under
# the lower row rise on metal 4 between those columns.

drc off
units microns
snap user

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout gate_filter.tcl]
source [file join $root layout wake.tcl]
draw_gate_filter
draw_wake

load preamp -silent
units microns

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

set narrow {preset vnk hold holdb inrest pdb vgf fb pre fsr ibn sg vbncf vbnc fold x vbpc ibp lg ld pd in}
set track(vss) 0.8
set i 0
foreach net $narrow {
    set track($net) [expr {2.4 + $i}]
    incr i
}
set track(vdd) [expr {2.4 + $i + 0.35}]
set channel_top [expr {$track(vdd) + 0.8}]
set upper_base [expr {$channel_top + 1.6}]
set lower_top -2.6
set ports {in fb pre vgf inrest preset hold holdb pd pdb ibn ibp vnk vdd vss}

# lower drops, by column, and each net's span on its track
set lower_columns {}
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half_x half_y} {
    set x [grid $x]
    set y [grid $y]
    box [format %.3f [expr {$x - $half_x}]] [format %.3f [expr {$y - $half_y}]] [format %.3f [expr {$x + $half_x}]] [format %.3f [expr {$y + $half_y}]]
    paint $layer
}

# vias with the enclosures of the kit's via procedures
# Those procedures read the box in internal units, so under `units microns`
# they refuse every via.
proc v1 {x y} { square via1 $x $y 0.13 0.13 ; square metal2 $x $y 0.13 0.18 ; square metal1 $x $y 0.18 0.13 }
proc v2 {x y} { square via2 $x $y 0.14 0.14 ; square metal2 $x $y 0.14 0.19 ; square metal3 $x $y 0.19 0.165 }
proc v3 {x y} { square via3 $x $y 0.16 0.16 ; square metal4 $x $y 0.165 0.165 ; square metal3 $x $y 0.21 0.16 }
proc hbar {x1 x2 y {width 0.4}} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $width / 2}]
}

# lower drop: metal 3 from bars at ys up to the net's track; with bars 0 it
# starts on metal 3 itself, a capacitor's bottom plate
proc lower_drop {net x ys {bars 1}} {
    global track lower_columns
    if {$bars} { foreach y $ys { v2 $x $y } }
    set low [tcl::mathfunc::min {*}$ys]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $track($net)
    v2 $x $track($net)
    lappend lower_columns $x
    reach $net $x
}

# upper drop: metal 4 from bars at ys down to the net's track
proc upper_drop {net x ys} {
    global track
    foreach y $ys { v2 $x $y ; v3 $x $y ; square metal3 $x $y 0.3 0.21 }
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.2}] $track($net) [expr {$x + 0.2}] $high
    v3 $x $track($net)
    v2 $x $track($net)
    square metal3 $x $track($net) 0.3 0.21
    reach $net $x
}

# column for an upper drop at or right of x (or nearest to it, either side),
# clear of the lower drops and of taken columns
proc upper_column {from {taken {}} {either 0}} {
    global lower_columns
    set from [expr {round($from * 5) / 5.0}]
    for {set step 0} {$step < 400} {incr step} {
        if {$either} {
            set x [expr {$from + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.2}]
        } else {
            set x [expr {$from + $step * 0.2}]
        }
        set clear 1
        foreach c $lower_columns { if {abs($c - $x) < 0.85} { set clear 0 ; break } }
        foreach c $taken { if {abs($c - $x) < 1.2} { set clear 0 ; break } }
        if {$clear} { return $x }
    }
    error "no upper column near $from"
}

# column for a lower drop on the odd grid of 0.8 um
proc lower_column {from} {
    return [expr {(ceil(($from - 0.8) / 1.6)) * 1.6 + 0.8}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

proc place {name device params x y {side bottom}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set bb [box values]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {$side eq "top"} { set y [expr {$y - $height}] }
    move to $x $y
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# A MOS whose fingers are joined by bars: the gate pads on the channel side,
# the even and odd source/drain stripes, and the well or substrate ring. Each
# net gets one drop; "-" leaves a bar without one. Returns the right edge.
proc mos {name device row x w l nf gate even odd body} {
    global upper_base lower_top
    set both [expr {$l < 0.26}]
    if {$both} {
        set pads {topc 1 botc 1}
    } elseif {$row eq "lower"} {
        set pads {topc 1 botc 0}
    } else {
        set pads {topc 0 botc 1}
    }
    set params [list w $w l $l nf $nf guard 1 viagl 100 viagr 0 {*}$pads]
    if {$row eq "lower"} {
        set bb [place $name $device $params $x $lower_top top]
    } else {
        set bb [place $name $device $params $x $upper_base]
    }
    lassign $bb x0 y0 x1 y1
    global device_box
    set device_box $bb
    set width [expr {$x1 - $x0}]
    set pitch [expr {($width - 1.67) / $nf}]
    set pad_side [expr {[string match *nfet* $device] ? 1.05 : 1.095}]
    if {$both || $row eq "upper"} {
        set diff0 [expr {$y0 + $pad_side}]
    } else {
        set diff0 [expr {$y0 + 0.74}]
    }
    set diff1 [expr {$diff0 + $w}]
    set pad_offset [expr {$pad_side - 0.775}]

    # stripe and gate centres
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$x0 + 0.835 + $k * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$x0 + 0.835 + ($k + 0.5) * $pitch}] }

    # bar heights
    if {$row eq "lower"} {
        set gate_rows [list [expr {$diff1 + $pad_offset}]]
        if {$both} { lappend gate_rows [expr {$diff0 - $pad_offset}] }
        set even_y [expr {$diff0 + 0.7 * $w}]
        set odd_y [expr {$diff0 + 0.3 * $w}]
        set body_y [expr {$y0 + 0.45}]
    } else {
        set gate_rows [list [expr {$diff0 - $pad_offset}]]
        if {$both} { lappend gate_rows [expr {$diff1 + $pad_offset}] }
        set even_y [expr {$diff0 + 0.3 * $w}]
        set odd_y [expr {$diff0 + 0.7 * $w}]
        set body_y [expr {$both ? $diff0 + 0.5 * $w : $y1 - 0.45}]
    }

    # gate pads joined on metal 1, with a via at the first pad of each row
    # Below 0.26 um the generator puts the pads on alternate sides.
    set bars {}
    foreach gy $gate_rows {
        rect metal1 [expr {[lindex $gates 0] - 0.23}] [expr {$gy - 0.115}] [expr {[lindex $gates end] + 0.23}] [expr {$gy + 0.115}]
        set first [expr {($both && $gy > $diff1) ? 1 : 0}]
        set gx [lindex $gates $first]
        v1 $gx $gy
        lappend bars $gate $gy $gx
    }

    # source and drain stripes
    set k 0
    foreach sx $stripes {
        if {$k % 2 == 0} { v1 $sx $even_y } else { v1 $sx $odd_y }
        incr k
    }
    lappend bars $even $even_y [lindex $stripes 0]
    lappend bars $odd $odd_y [lindex $stripes 1]

    # ring tie on its left strip
    v1 [expr {$x0 + 0.265}] $body_y
    lappend bars $body $body_y [expr {$x0 + 0.265}]

    return [finish_bars $row $x0 $x1 $bars [list [lindex $stripes 0] [lindex $stripes end]]]
}

# Group the bars by net, give each net a drop, and draw the bars to it.
proc finish_bars {row x0 x1 bars extent} {
    global bar_y drop_x
    array unset bar_y
    array unset drop_x
    set nets {}
    foreach {net y x} $bars {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        lappend heights($net) $y
        lappend starts($net) $x
    }
    set taken {}
    set next [expr {$x0 + 0.7}]
    foreach net $nets {
        set bar_y($net) $heights($net)
        if {$net eq "-"} {
            foreach y $heights($net) x $starts($net) {
                hbar [lindex $extent 0] [lindex $extent 1] $y
            }
            continue
        }
        if {$row eq "lower"} {
            set column [lower_column $next]
            set next [expr {$column + 1.6}]
        } else {
            set column [upper_column $next $taken]
            lappend taken $column
            set next [expr {$column + 1.6}]
        }
        foreach y $heights($net) x $starts($net) {
            hbar [expr {min($x, [lindex $extent 0])}] [expr {max($column, [lindex $extent 1])}] $y
        }
        set drop_x($net) $column
        if {$row eq "lower"} {
            lower_drop $net $column $heights($net)
        } else {
            upper_drop $net $column $heights($net)
        }
    }
    return [expr {max($x1, $next - 1.0)}]
}

# A resistor of res_high_po_0p35 with the centre of its contact pads at x.
# Returns the pad centres {bottom top}.
proc resistor {name l x y {side bottom}} {
    set bb [place $name sky130_fd_pr__res_high_po_0p35 [list l $l guard 1] [expr {$x - 1.005}] $y $side]
    lassign $bb x0 y0 x1 y1
    return [list [expr {$y0 + 1.91}] [expr {$y1 - 1.91}]]
}

# nfet over its source resistor: the source bar drops on metal 3 to the
# resistor, whose far end joins the ring's drop to vss
proc degenerated {name device x w l nf gate drain rname rl} {
    global device_box bar_y drop_x
    set right [mos $name $device lower $x $w $l $nf $gate - $drain vss]
    lassign $device_box x0 y0 x1 y1
    set source_y [lindex $bar_y(-) 0]
    set column [expr {ceil(($x0 + 0.8) / 1.6) * 1.6}]
    lassign [resistor $rname $rl $column [expr {$y0 - 1.0}] top] bottom top
    v1 $column $top
    v2 $column $top
    v2 $column $source_y
    rect metal3 [expr {$column - 0.2}] $top [expr {$column + 0.2}] $source_y
    v1 $column $bottom
    hbar $column $drop_x(vss) $bottom
    lower_drop vss $drop_x(vss) [list $bottom]
    return $right
}

# MIM units in columns, one top-plate net a column, bottom plates on one net.
# The bottom plates join on metal 3 across the gaps that keep the MIM layer
# 0.84 um apart, and the top plates of a column on a metal 4 strap. Row
# "under" hangs from y "under" below the lower row, and its plates rise on
# metal 4 between the lower drops.
proc mim_block {row x w nets names rows bottom_net {under 0}} {
    global upper_base track lower_columns
    set unit_w [expr {$w + 1.86}]
    set unit_h [expr {$w + 0.9}]
    set index 0
    set taken {}
    foreach net $nets {
        set cx [expr {$x + $index * $unit_w}]
        for {set r 0} {$r < $rows} {incr r} {
            set name [lindex $names 0]
            set names [lrange $names 1 end]
            if {$row eq "under"} {
                place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $cx [expr {$under - $r * $unit_h}] top
            } else {
                place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $cx [expr {$upper_base + $r * $unit_h}]
            }
        }
        if {$row eq "under"} {
            set low [expr {$under - $rows * $unit_h}]
            set high $under
        } else {
            set low $upper_base
            set high [expr {$upper_base + $rows * $unit_h}]
        }

        # top plates of the column, the bottom plates and their side strips
        rect metal3 $cx [expr {$low + 0.2}] [expr {$cx + $unit_w}] [expr {$high - 0.2}]
        rect metal4 [expr {$cx + 2.0}] [expr {$low + 1.0}] [expr {$cx + 4.0}] [expr {$high - 1.0}]
        rect metal4 [expr {$cx + $w + 1.36}] [expr {$low + 0.06}] [expr {$cx + $w + 1.84}] [expr {$high - 0.06}]

        if {$row eq "under"} {
            set rises [list $net [expr {ceil(($cx + 2.2) / 1.6) * 1.6}]]
            if {$index == 0} { lappend rises $bottom_net [expr {$cx + $w + 1.6}] }
            foreach {rise_net rise_x} $rises {
                rect metal4 [expr {$rise_x - 0.2}] [expr {$high - 1.0}] [expr {$rise_x + 0.2}] $track($rise_net)
                v3 $rise_x $track($rise_net)
                v2 $rise_x $track($rise_net)
                square metal3 $rise_x $track($rise_net) 0.25 0.25
                lappend lower_columns $rise_x
                reach $rise_net $rise_x
            }
        } else {
            set top_x [upper_column [expr {$cx + 2.0}] $taken]
            lappend taken $top_x
            rect metal4 [expr {$top_x - 0.2}] $track($net) [expr {$top_x + 0.2}] [expr {$low + 1.0}]
            v3 $top_x $track($net)
            v2 $top_x $track($net)
            square metal3 $top_x $track($net) 0.3 0.21
            reach $net $top_x
            set bottom_x [expr {$cx + 8.0}]
            rect metal3 [expr {$bottom_x - 0.2}] $track($bottom_net) [expr {$bottom_x + 0.2}] [expr {$low + 0.5}]
            v2 $bottom_x $track($bottom_net)
            reach $bottom_net $bottom_x
        }
        incr index
    }
    return [expr {$x + $index * $unit_w}]
}

# A cell of this project whose ports are metal 2 pads along its top edge,
# pad i centred 1.0 + 2.0 i um from its left edge. A cell placed lower, with
# its top at "top", rises on metal 3 from its pads over the cell above it,
# which holds nothing above metal 2.
proc block {cell name x nets {top ""}} {
    global lower_top
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    set bb [box values]
    set height [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {$top eq ""} { set cell_top $lower_top } else { set cell_top $top }
    move to $x [expr {$cell_top - $height}]
    select cell $name
    set bb [box values]
    select clear

    # pads in the row rise on metal 2 first, to keep the vias clear of the
    # cell's MIMs
    set i 0
    foreach net $nets {
        set pad_x [expr {$x + 1.0 + 2.0 * $i}]
        if {$top eq ""} {
            rect metal2 [expr {$pad_x - 0.2}] [expr {$lower_top - 0.8}] [expr {$pad_x + 0.2}] [expr {$lower_top + 1.4}]
            lower_drop $net $pad_x [list [expr {$lower_top + 1.4}]]
        } else {
            lower_drop $net $pad_x [list [expr {$cell_top - 0.4}]]
        }
        incr i
    }
    return [list [lindex $bb 2] [lindex $bb 1]]
}

# ------------------------------------------------------------------------------
# Lower row
# ------------------------------------------------------------------------------

set x 2.0

# Cf, then Mf beside it as the pole-zero copies are drawn
set bb [place xcf sky130_fd_pr__cap_mim_m3_1 {w 14 l 14} $x $lower_top top]
set fb_x [lower_column [expr {$x + 2.0}]]
rect metal4 [expr {$fb_x - 0.2}] [expr {$lower_top - 1.0}] [expr {$fb_x + 0.2}] [expr {$lower_top + 1.6}]
v3 $fb_x [expr {$lower_top + 1.6}]
lower_drop fb $fb_x [list [expr {$lower_top + 1.6}]]
lower_drop pre [lower_column [expr {$fb_x + 4.0}]] [list [expr {$lower_top - 0.5}]] 0

# Cf's top plate on one via column, slid under the fb rise
# The generator covers the whole top plate with via3 and metal 4, and the
# kit's extraction counts that metal 4 against the bottom plate as if the
# MIM did not shield it, about 18 fF across Cf. With ccov at its minimum the
# contact is a single column, 0.56 um in from the bottom plate's left edge.
# Cf is regenerated here, keeping its size, so the place line above stays as
# tests/faults/cf_short.patch expects it.
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf ccov +1
select cell xcf
move e [expr {$fb_x - [lindex $bb 0] - 0.56}]
set bb [box values]
select clear
set x [expr {[lindex $bb 2] + 1.5}]
set x [expr {[mos xmf sky130_fd_pr__nfet_01v8 lower $x 2 8 1 vgf fb pre vss] + 1.5}]

# wake-up timers and clamps
set x [expr {[lindex [block wake xwake $x {ibp pd pdb preset hold holdb in inrest pre vgf x fold ibn lg vdd vss}] 0] + 1.5}]

# folding sinks over their degeneration
set sinks_x $x
for {set k 1} {$k <= 11} {incr k} {
    set x [expr {[degenerated xms$k sky130_fd_pr__nfet_01v8 $x 5 2 3 sg fold xrd$k 7] + 1.5}]
}

# folding cascode and compensation
set x [expr {[mos xmcn sky130_fd_pr__nfet_01v8 lower $x 10 0.5 2 vbncf fold x vss] + 1.5}]
set compensation_x $x

# follower and its sink
set x [expr {[mos xmfo sky130_fd_pr__nfet_01v8_lvt lower $x 5 0.5 4 x pre vdd vss] + 1.5}]
set x [expr {[mos xmfs sky130_fd_pr__nfet_01v8 lower $x 5 2 4 fsr vss pre vss] + 1.5}]
set x [expr {[mos xfsn sky130_fd_pr__nfet_01v8 lower $x 5 2 1 fsr vss fsr vss] + 1.5}]

# mirror and cascode references
set x [expr {[degenerated xdn sky130_fd_pr__nfet_01v8 $x 5 2 1 ibn ibn xrdn 22] + 1.5}]
set x [expr {[degenerated xbn1 sky130_fd_pr__nfet_01v8 $x 5 2 1 ibn vbpc xrbn1 22] + 1.5}]
set x [expr {[degenerated xbn2 sky130_fd_pr__nfet_01v8 $x 4 12 1 vbnc vbnc xrbn2 13] + 1.5}]

# gate filters of the sinks and of the nmos cascode, one above the other,
# the lower one a pad pitch to the right
lassign [block gate_filter xsgf $x {ibn sg preset vnk vdd vss}] right bottom
set x [expr {[lindex [block gate_filter xcgf [expr {$x + 1.0}] {vbnc vbncf preset vnk vdd vss} [expr {$bottom - 2.0}]] 0] + 1.5}]

# compensation capacitor under the cascode and the follower
set compensation_x [expr {ceil(($compensation_x + 17.6) / 1.6) * 1.6 - 17.6}]
mim_block under $compensation_x 16 {x} {xcc1 xcc2 xcc3 xcc4} 4 vss -26.0

# filter capacitors of sg and vbncf, under the sinks
# The vss rise starts from the first column's bottom-plate strip, so the
# block is placed to put that strip on the even grid.
set caps_x [expr {ceil(($sinks_x + 30.5) / 1.6) * 1.6 - 30.5}]
set lower_end [mim_block under $caps_x 28.9 {sg sg vbncf} {xcs1 xcs2 xcs3 xcs4 xcs5 xcs6 xccf1 xccf2 xccf3} 3 vss -26.0]
set lower_end [expr {max($lower_end, $x)}]

# ------------------------------------------------------------------------------
# Upper row
# ------------------------------------------------------------------------------

set x 2.0

# power-down header, pads on both sides at 0.15 um
set header [place xmh1 sky130_fd_pr__pfet_01v8 {w 10 l 0.15 nf 20 guard 1 viagl 100 viagr 0 topc 1 botc 1} $x $upper_base]
lassign $header hx0 hy0 hx1 hy1
set diff0 [expr {$upper_base + 1.095}]
set header_stripes {}
for {set k 0} {$k <= 20} {incr k} { lappend header_stripes [expr {$hx0 + 0.835 + $k * 0.48}] }

# input device, 144 fingers of 25 um and a dummy finger at each end
set array [place xm1a sky130_fd_pr__pfet_01v8 {w 25 l 0.5 nf 146 guard 1 viagl 100 viagr 0 topc 1 botc 1} [expr {$hx1 + 1.3}] $upper_base]
lassign $array ax0 ay0 ax1 ay1
set array_stripes {}
for {set k 0} {$k <= 146} {incr k} { lappend array_stripes [expr {$ax0 + 0.835 + $k * 0.79}] }
set array_gates {}
for {set k 0} {$k < 146} {incr k} { lappend array_gates [expr {$ax0 + 0.835 + ($k + 0.5) * 0.79}] }
set gate_low [expr {$upper_base + 0.775}]
set gate_high [expr {$diff0 + 25.32}]

# src: two wide bars through the header's drains and the array's sources
set src_bars [list [expr {$diff0 + 3.0}] [expr {$diff0 + 7.0}]]
foreach y $src_bars {
    hbar [lindex $header_stripes 1] [lindex $array_stripes end] $y 2.0
    for {set k 1} {$k < 20} {incr k 2} { v1 [lindex $header_stripes $k] $y }
    for {set k 0} {$k <= 146} {incr k} {
        if {$k == 0 || $k == 146 || $k % 2 == 1} { v1 [lindex $array_stripes $k] $y }
    }
}

# vdd: the header's sources and both wells
set vdd_y [expr {$diff0 + 5.0}]
hbar [expr {$hx0 + 0.265}] [expr {$ax0 + 0.265}] $vdd_y
v1 [expr {$hx0 + 0.265}] $vdd_y
v1 [expr {$ax0 + 0.265}] $vdd_y
for {set k 0} {$k <= 20} {incr k 2} { v1 [lindex $header_stripes $k] $vdd_y }

# pd on the header's gates, pads alternating between its two sides
set header_low [expr {$upper_base + 0.775}]
set header_high [expr {$diff0 + 10.32}]
set header_gates {}
for {set k 0} {$k < 20} {incr k} { lappend header_gates [expr {$hx0 + 0.835 + ($k + 0.5) * 0.48}] }
foreach y [list $header_low $header_high] first {0 1} {
    rect metal1 [expr {[lindex $header_gates 0] - 0.15}] [expr {$y - 0.115}] [expr {[lindex $header_gates end] + 0.15}] [expr {$y + 0.115}]
    v1 [lindex $header_gates $first] $y
    hbar [lindex $header_gates 0] [lindex $header_gates end] $y
}
set taken {}
set column [upper_column [expr {$hx0 + 1.0}]]
upper_drop pd $column [list $header_low $header_high]
lappend taken $column
foreach k {1 2 3} {
    set column [upper_column [expr {$column + 1.6}] $taken]
    if {$column > $hx1 - 0.6} { break }
    upper_drop vdd $column [list $vdd_y]
    lappend taken $column
}

# fold: two wide bars on the array's drains, with drops spread along it
set fold_bars [list [expr {$diff0 + 15.0}] [expr {$diff0 + 20.0}]]
foreach y $fold_bars {
    hbar [lindex $array_stripes 2] [lindex $array_stripes 144] $y 2.0
    for {set k 2} {$k <= 144} {incr k 2} { v1 [lindex $array_stripes $k] $y }
}
set fold_columns {}
foreach share {0.25 0.75} {
    set column [upper_column [expr {$ax0 + $share * ($ax1 - $ax0)}] $fold_columns]
    upper_drop fold $column $fold_bars
    lappend fold_columns $column
}

# in: both rows of gate pads on metal 1 and 2, joined by metal 3 straps
foreach y [list $gate_low $gate_high] {
    rect metal1 [expr {[lindex $array_gates 1] - 0.23}] [expr {$y - 0.115}] [expr {[lindex $array_gates 144] + 0.23}] [expr {$y + 0.115}]
    for {set k 1} {$k <= 144} {incr k 4} { v1 [lindex $array_gates $k] $y }
    hbar [lindex $array_gates 1] [lindex $array_gates 144] $y
}
set in_column [upper_column [expr {$ax0 + 2.0}] $fold_columns]
upper_drop in $in_column [list $gate_low]
set straps [list $in_column]
set strap_x [expr {$in_column + 10.0}]
while {$strap_x < $ax1 - 2.0} {
    set clear 1
    foreach c $fold_columns { if {abs($c - $strap_x) < 1.4} { set clear 0 } }
    if {$clear} { lappend straps $strap_x ; set strap_x [expr {$strap_x + 10.0}] } else { set strap_x [expr {$strap_x + 0.4}] }
}
foreach sx $straps {
    v2 $sx $gate_low
    v2 $sx $gate_high
    rect metal3 [expr {$sx - 0.4}] $gate_low [expr {$sx + 0.4}] $gate_high
}

# dummy gates tied to src
foreach k {0 145} {
    set gx [lindex $array_gates $k]
    v1 $gx $gate_low
    rect metal2 [expr {$gx - 0.15}] $gate_low [expr {$gx + 0.15}] [lindex $src_bars 0]
}
set x [expr {$ax1 + 1.5}]

# load and its cascode
set x [expr {[mos xml1 sky130_fd_pr__pfet_01v8 upper $x 15 2 2 lg vdd ld vdd] + 1.5}]
set x [expr {[mos xmcp sky130_fd_pr__pfet_01v8 upper $x 10 0.5 2 vbpc ld x vdd] + 1.5}]

# bias references
set x [expr {[mos xbp2 sky130_fd_pr__pfet_01v8 upper $x 10 8 1 vbpc vdd vbpc vdd] + 1.5}]
set x [expr {[mos xbp1 sky130_fd_pr__pfet_01v8 upper $x 10 2 1 ibp vdd vbnc vdd] + 1.5}]
set x [expr {[mos xdp sky130_fd_pr__pfet_01v8 upper $x 10 2 1 ibp vdd ibp vdd] + 1.5}]
set x [expr {[mos xfsp sky130_fd_pr__pfet_01v8 upper $x 10 2 1 ibp vdd fsr vdd] + 1.5}]

# load gate filter: eleven 100 um resistors in series, then its capacitors
set ends {}
for {set k 1} {$k <= 11} {incr k} {
    set pads [resistor xrl$k 100 [expr {$x + 1.005 + ($k - 1) * 3.0}] $upper_base]
    lappend ends [expr {$x + 1.005 + ($k - 1) * 3.0}] $pads
}
for {set k 1} {$k < 11} {incr k} {
    lassign [lrange $ends [expr {2 * ($k - 1)}] [expr {2 * $k - 1}]] xa pads
    set xb [lindex $ends [expr {2 * $k}]]
    set y [lindex $pads [expr {$k % 2}]]
    rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.25}] [expr {$xb + 0.125}] [expr {$y + 0.25}]
}
lassign [lrange $ends 0 1] xa pads
v1 $xa [lindex $pads 0]
set column [upper_column [expr {$xa + 0.8}]]
hbar $xa $column [lindex $pads 0]
upper_drop ibp $column [list [lindex $pads 0]]
lassign [lrange $ends 20 21] xa pads
v1 $xa [lindex $pads 1]
set column [upper_column [expr {$xa - 1.5}] {} 1]
hbar $xa $column [lindex $pads 1]
upper_drop lg $column [list [lindex $pads 1]]
set x [expr {$xa + 6.0}]

set upper_end [mim_block upper $x 25 {lg lg} {xcl1 xcl2 xcl3 xcl4 xcl5 xcl6 xcl7 xcl8} 4 vdd]

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

foreach net [array names span] {
    lassign $span($net) a b
    if {[lsearch -exact $ports $net] >= 0} { set a 0.0 }
    set width [expr {$net eq "vdd" || $net eq "vss" ? 1.6 : 0.5}]
    rect metal2 [expr {$a - 0.3}] [expr {$track($net) - $width / 2}] [expr {$b + 0.3}] [expr {$track($net) + $width / 2}]
}
foreach net $ports {
    set width [expr {$net eq "vdd" || $net eq "vss" ? 1.6 : 0.5}]
    box -0.3 [grid [expr {$track($net) - $width / 2}]] 0.7 [grid [expr {$track($net) + $width / 2}]]
    label $net FreeSans 0.3 0 0 0 c metal2
    port make
}

# the gate filter also alone, for its own checks
file mkdir [file join $root build layout]
load gate_filter
select top cell
gds write [file join $root build layout gate_filter.gds]
load preamp
select top cell
gds write [file join $root build layout preamp.gds]
quit -noprompt
