# ------------------------------------------------------------------------------
# wake.tcl   layout of the wake-up timers and preamplifier clamps
# ------------------------------------------------------------------------------

namespace eval wake {
    variable ports {ibp pd pdb preset hold holdb in inrest pre vgf x fold ibn lg vdd vss}
    variable top   28.0
}

proc wake::area {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

proc wake::rect {layer x1 y1 x2 y2} {
    wake::area $x1 $y1 $x2 $y2
    paint $layer
}

# vertical and horizontal straps, 0.26 um wide unless told
proc wake::vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    wake::rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc wake::hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    wake::rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# via1 with met1 wide east-west and met2 tall north-south
proc wake::via1 {x y} {
    wake::rect via1  [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    wake::rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    wake::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# The kit's via2_draw and via3_draw read the box in internal units, so the
# upper vias are painted here with the same enclosures.
proc wake::via2 {x y} {
    wake::rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    wake::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    wake::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc wake::via3 {x y} {
    wake::rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    wake::rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    wake::rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Place a one-finger MOS by the centre x and the top edge of its diffusion.
# The gate contact is at the bottom unless told otherwise. The margins below
# the diffusion are those of the generator's bounding box (n-well or poly).
proc wake::mos {name type w l x top {gate bottom}} {
    box 0 0 0 0
    if {$gate eq "bottom"} {
        magic::gencell sky130::$type $name w $w l $l nf 1 guard 0 topc 0 botc 1
    } else {
        magic::gencell sky130::$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
    }
    select cell $name
    set bbox  [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    if {$gate eq "bottom"} {
        set margin [expr {[string match *pfet* $type] ? 0.5 : 0.44}]
    } else {
        set margin [expr {[string match *pfet* $type] ? 0.31 : 0.13}]
    }
    move to [expr {$x - $width / 2.0}] [expr {$top - $w - $margin}]
}

# vertical tap strip tied up to met1
proc wake::tap {kind x y1 y2} {
    if {$kind eq "p"} {
        set contact psubdiffcont
        set diffusion psubdiff
    } else {
        set contact nsubdiffcont
        set diffusion nsubdiff
    }
    wake::rect $diffusion [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    wake::rect $contact   [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    wake::rect locali     [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    wake::rect mcon       [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc draw_wake {} {
    variable wake::ports
    variable wake::top

    load wake -silent

    # ------------------------------------------------------------------------
    # MIM capacitors
    # ------------------------------------------------------------------------
    # The timer capacitors fill the cell. Their bottom plates abut on met3,
    # and every transistor sits below them or above the smaller one.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xtc w 20 l 20
    select cell xtc
    move to 0 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xhc w 26 l 26
    select cell xhc
    move to 21.86 0

    # ------------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------------
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # settling current source
    wake::mos xmii $pfet 0.42 2.8  9.005  25.25
    wake::mos xmis $pfet 0.42 0.15 11.33  25.25 top
    wake::mos xmih $pfet 0.42 0.15 12.33  25.25

    # preset clamps, follower and power-down clamps, drains under their pads
    wake::mos xmti $nfet 0.42 0.5  13.795 25.25
    wake::mos xmtp $nfet 4    0.15 17.22  25.25
    wake::mos xmtg $nfet 1    0.15 19.22  25.25
    wake::mos xmpx $nfet 1    0.15 21.22  25.25
    wake::mos xmpf $nfet 2    0.15 23.22  25.25
    wake::mos xmpn $nfet 1    0.15 25.22  25.25
    wake::mos xlbp $nfet 1    0.15 27.22  25.25

    # timer logic, p row over n row
    wake::mos xmpp $pfet 1    0.15 1.22   23.0
    wake::mos xtip $pfet 0.42 1    6.355  23.0
    wake::mos xhip $pfet 0.42 1    8.355  23.0
    wake::mos xhbp $pfet 0.42 0.5  10.605 23.0
    wake::mos xtr  $nfet 0.42 0.5  2.0    20.85
    wake::mos xhr  $nfet 0.42 0.5  4.0    20.85
    wake::mos xtin $nfet 0.42 1    6.355  20.85
    wake::mos xhin $nfet 0.42 1    8.355  20.85
    wake::mos xhbn $nfet 0.42 0.5  10.605 20.85

    # timer charging sources
    wake::mos xtp  $pfet 0.42 20   11.645 17.0
    wake::mos xhp  $pfet 0.42 20   34.345 17.0

    # ------------------------------------------------------------------------
    # Wells and taps
    # ------------------------------------------------------------------------
    wake::rect nwell 0.675 21.5 12.875 25.56
    wake::rect nwell 0.435 16.08 45.3 17.31
    wake::tap n 11.685 22.45 23.0
    wake::tap n 0.7 16.6 17.0
    wake::tap n 22.9 16.6 17.0
    wake::tap n 45.0 16.6 17.0
    wake::tap p 11.685 20.45 20.85
    wake::tap p 0.635 20.45 20.85
    wake::tap p 28.185 24.6 25.2
    wake::vwire metal1 11.685 22.4 23.56 0.23
    foreach x {0.7 22.9 45.0} {
        wake::vwire metal1 $x 16.6 17.42 0.23
    }
    wake::vwire metal1 11.685 20.4 21.26 0.23
    wake::vwire metal1 0.635 20.4 21.26 0.23
    wake::vwire metal1 28.185 24.55 26.16 0.23

    # ------------------------------------------------------------------------
    # Pads
    # ------------------------------------------------------------------------
    set index 0
    foreach port $ports {
        set x [expr {1.0 + 2.0 * $index}]
        wake::rect metal2 [expr {$x - 0.4}] [expr {$top - 0.8}] [expr {$x + 0.4}] $top
        label $port FreeSans 0.3 0 0 0 c metal2
        port make
        incr index
    }

    # ------------------------------------------------------------------------
    # Input node
    # ------------------------------------------------------------------------
    # xmih and xmti meet on one short bar right under the in pad.
    wake::hwire metal1 25.28 12.435 13.515
    wake::via1 13.0 25.28
    wake::vwire metal2 13.0 25.1 27.2

    # inrest steps over to its pad
    wake::via1 14.19 25.09
    wake::vwire metal2 14.19 24.91 26.3
    wake::hwire metal2 26.17 14.06 15.13
    wake::vwire metal2 15.0 26.04 27.2

    # ------------------------------------------------------------------------
    # Clamp drains up to their pads, sources to the top vss bar
    # ------------------------------------------------------------------------
    foreach x {17.0 19.0 21.0 23.0 25.0 27.0} {
        wake::via1 $x 25.09
        wake::vwire metal2 $x 24.91 27.2
    }
    foreach x {17.44 19.44 21.44 23.44 25.44} {
        wake::vwire metal1 $x 25.2 26.16 0.23
    }
    wake::hwire metal1 26.03 17.325 31.18
    wake::via1 31.0 26.03

    # ------------------------------------------------------------------------
    # Port columns
    # ------------------------------------------------------------------------
    wake::vwire metal2 1.0  15.68 27.2
    wake::vwire metal2 3.0  17.55 27.2
    wake::vwire metal2 5.0  21.5  27.2
    wake::vwire metal2 7.0  18.05 27.2
    wake::vwire metal2 9.0  18.55 27.2
    wake::vwire metal2 11.0 20.46 27.2
    wake::vwire metal2 29.0 17.11 27.2
    wake::vwire metal2 31.0 15.32 27.2

    # ------------------------------------------------------------------------
    # Settling current chain
    # ------------------------------------------------------------------------
    # preset to the top gate contact of xmis
    wake::hwire metal1 26.1 6.82 11.46
    wake::via1 7.0 26.1
    wake::vwire metal1 11.33 25.5 26.2

    # links along the chain
    wake::hwire metal1 25.04 10.435 11.225
    wake::hwire metal1 25.04 11.435 12.225

    # ibp and holdb to the chain gates
    wake::hwire metal1 24.03 0.82 10.13
    wake::hwire metal1 24.03 10.82 12.46
    wake::via1 1.0 24.03
    wake::via1 11.0 24.03
    wake::vwire metal1 10.0 23.9 24.5
    wake::vwire metal1 12.33 23.9 24.5

    # ------------------------------------------------------------------------
    # Logic rows
    # ------------------------------------------------------------------------
    # vdd for the chain and the p row
    wake::hwire metal1 23.43 0.22 12.2
    wake::via1 7.46 25.04
    wake::vwire metal2 7.46 23.25 25.22
    wake::via1 7.46 23.43
    foreach x {1.44 5.71 7.71 10.21} {
        wake::vwire metal1 $x 22.9 23.56 0.23
    }

    # drains on the port columns
    wake::via1 1.0 22.5
    foreach x {7.0 9.0 11.0} {
        wake::via1 $x 22.79
        wake::via1 $x 20.64
    }

    # inverter inputs, one met2 line from the p gate to the n gate
    foreach x {6.2 8.35 10.45} {
        wake::via1 $x 22.26
        wake::via1 $x 20.155
    }
    wake::vwire metal2 6.2  19.55 22.44
    wake::vwire metal2 8.35 19.05 22.44
    wake::vwire metal2 10.45 18.55 22.44

    # pdb along the bottom of the p row
    wake::hwire metal1 21.68 1.075 5.18 0.23
    wake::via1 5.0 21.68

    # pd to the reset gates
    wake::hwire metal1 20.155 1.77 4.23 0.23
    wake::via1 3.0 20.155

    # reset drains down to the timer tracks
    wake::via1 2.395 20.64
    wake::vwire metal2 2.395 19.55 20.82
    wake::via1 3.605 20.64
    wake::vwire metal2 3.605 19.05 20.82

    # vss for the n row
    wake::hwire metal1 21.13 0.52 12.48
    foreach x {1.605 4.395 5.71 7.71 10.21} {
        wake::vwire metal1 $x 20.75 21.26 0.23
    }
    wake::via1 12.3 21.13
    wake::vwire metal2 12.3 15.32 21.31

    # ------------------------------------------------------------------------
    # Timer and gate tracks
    # ------------------------------------------------------------------------
    wake::hwire metal1 19.73 1.32 18.48
    foreach x {1.5 2.395 6.2 18.3} { wake::via1 $x 19.73 }

    wake::hwire metal1 19.23 3.42 24.38
    foreach x {3.605 8.35 20.5 24.2} { wake::via1 $x 19.23 }

    wake::hwire metal1 18.73 8.82 10.63
    foreach x {9.0 10.45} { wake::via1 $x 18.73 }

    wake::hwire metal1 18.23 6.82 27.35
    foreach x {7.0 13.9 17.22 19.22 21.22} { wake::via1 $x 18.23 }

    wake::hwire metal1 17.73 2.82 25.40
    foreach x {3.0 23.22 25.22} { wake::via1 $x 17.73 }

    # clamp gates down to preset and pd
    wake::via1 13.9 24.555
    wake::vwire metal2 13.9 18.05 24.735
    wake::via1 17.22 20.975
    wake::vwire metal2 17.22 18.05 21.155
    foreach x {19.22 21.22} {
        wake::via1 $x 23.975
        wake::vwire metal2 $x 18.05 24.155
    }
    wake::via1 23.22 22.975
    wake::vwire metal2 23.22 17.55 23.155
    wake::via1 25.22 23.975
    wake::vwire metal2 25.22 17.55 24.155
    wake::vwire metal1 27.22 18.1 23.95

    # ------------------------------------------------------------------------
    # Charging sources
    # ------------------------------------------------------------------------
    wake::hwire metal1 17.29 0.22 45.115
    wake::via1 0.4 17.29
    wake::via1 0.4 23.43
    wake::vwire metal2 0.4 17.11 23.61
    wake::via1 29.0 17.29
    foreach x {21.79 44.49} {
        wake::vwire metal1 $x 16.9 17.42 0.23
    }

    # gates joined and fed from ibp at both ends
    wake::hwire metal1 16.26 0.82 24.4 0.23
    wake::via1 1.0 16.26
    wake::via1 27.44 24.5
    wake::vwire metal2 27.44 16.08 24.68
    wake::via1 27.44 16.26

    # drains up to timer and tmh
    wake::via1 1.5 16.79
    wake::vwire metal2 1.5 16.61 19.91
    wake::via1 24.2 16.79
    wake::vwire metal2 24.2 16.61 19.41

    # ------------------------------------------------------------------------
    # Bottom vss and plate tie
    # ------------------------------------------------------------------------
    wake::hwire metal1 15.5 12.12 31.18
    wake::via1 12.3 15.5
    wake::via1 21.1 15.5
    wake::via1 31.0 15.5
    wake::vwire metal2 21.1 14.76 15.68
    wake::via2 21.1 14.95

    # ------------------------------------------------------------------------
    # Top plates
    # ------------------------------------------------------------------------
    # Each top plate leaves its capacitor on a met4 strip to a met3 island
    # 1.34 um clear of the capacitor, the nearest that capm.11 allows.
    wake::rect metal4 18.05 19.8 18.55 22.35
    wake::rect metal3 17.95 21.55 18.65 22.45
    wake::via3 18.3 22.16
    wake::via2 18.3 21.74
    wake::vwire metal2 18.3 19.55 21.93

    wake::rect metal4 19.9 21.7 22.5 22.2
    wake::rect metal3 19.85 21.55 20.7 22.45
    wake::via3 20.11 21.95
    wake::via2 20.5 21.74
    wake::vwire metal2 20.5 19.05 21.93
}
