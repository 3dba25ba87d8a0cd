# ------------------------------------------------------------------------------
# gate_filter.tcl   layout of the gigaohm gate filter
# ------------------------------------------------------------------------------

namespace eval gate_filter {}

proc gate_filter::place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to $x $y
}

proc gate_filter::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# via1 centred on x y, met1 extended east-west and met2 north-south
proc gate_filter::via1 {x y} {
    gate_filter::rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    gate_filter::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    gate_filter::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_gate_filter {} {
    load gate_filter -silent

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # n-well on in
    # Each guard ring gets mcon on one side only, because two such sides meet
    # at a corner with their mcon closer than ct.2 allows. The resistors sit at
    # the ring pitch, so neighbouring rings share one side exactly.
    gate_filter::place xmd  $pfet  0.00 0.00 w 0.42 l 10 nf 5 m 4 poverlap 1 \
        guard 1 viagb 100
    gate_filter::place xsw  $pfet  0.00 5.70 w 1 l 0.15 guard 1 topc 0 viagl 100
    gate_filter::place xmr4 $pfet  2.02 5.70 w 0.42 l 10 guard 1
    gate_filter::place xmr3 $pfet 13.45 5.70 w 0.42 l 10 guard 1
    gate_filter::place xmr2 $pfet 24.88 5.70 w 0.42 l 10 guard 1
    gate_filter::place xmr1 $pfet 36.31 5.70 w 0.42 l 10 guard 1 viagr 100

    # n-well on vdd, 1.27 um clear of the in well
    gate_filter::place xfip $pfet 50.66 7.10 w 0.42 l 0.5 guard 1 viagr 100

    # p-substrate, xmb1 and xmb2 also sharing one ring side
    gate_filter::place xswn $nfet  0.00 8.70 w 0.42 l 0.15 guard 1 botc 0 viagt 100
    gate_filter::place xfin $nfet  3.77 8.70 w 0.42 l 0.5 guard 1 botc 0 viagt 100
    gate_filter::place xmb1 $nfet  6.40 8.70 w 0.45 l 20 guard 1 botc 0 viagt 100
    gate_filter::place xmb2 $nfet 27.83 8.70 w 0.45 l 20 guard 1 botc 0 viagt 100

    # --------------------------------------------------------------------------
    # Pseudo-resistor
    # --------------------------------------------------------------------------

    # xmd columns 0, 2 and 4 and every gate bar as g
    foreach x {0.72 21.25 41.83} {
        gate_filter::rect metal1 $x 0.66 [expr {$x + 0.33}] 5.13
    }
    foreach x {10.96 31.54} {
        gate_filter::rect metal1 $x 0.66 [expr {$x + 0.33}] 0.89
        gate_filter::rect metal1 $x 4.90 [expr {$x + 0.33}] 5.13
    }

    # xmd columns 1, 3 and 5 to the bottom of the ring
    foreach x {11.125 31.705 52.285} {
        foreach y {0.265 1.305 2.365 3.425 4.485} {
            gate_filter::via1 $x $y
        }
        gate_filter::rect metal2 [expr {$x - 0.13}] 0.085 [expr {$x + 0.13}] 4.665
    }

    # g from the top bar of xmd to the bottom bar of every resistor
    foreach x {8.02 19.45 30.88 42.31} {
        gate_filter::rect metal1 $x 4.90 [expr {$x + 0.30}] 6.59
    }

    # series chain, xsw and xmr4 share out
    gate_filter::rect metal1  1.16 6.800  2.97 7.215
    gate_filter::rect metal1 13.03 6.795 14.40 7.215
    gate_filter::rect metal1 24.46 6.795 25.83 7.215
    gate_filter::rect metal1 35.89 6.795 37.26 7.215

    # xmr1 source and ring down to column 5
    gate_filter::rect metal1 47.32 6.795 48.12 7.215
    gate_filter::rect metal1 47.89 5.30 52.47 5.60
    gate_filter::rect metal1 47.89 5.30 48.12 5.99
    gate_filter::via1 52.285 5.45
    gate_filter::rect metal2 52.155 4.485 52.415 5.45

    # --------------------------------------------------------------------------
    # Bypass and inverter
    # --------------------------------------------------------------------------

    # xswn over xsw, drains on in and sources on out
    gate_filter::rect metal1 0.72 7.80 0.95 9.44
    gate_filter::rect metal1 1.16 7.80 1.39 9.44
    gate_filter::rect metal1 0.15 7.00 0.95 7.30

    # bypassb from the xsw gate, xfin drain and xfip drain
    gate_filter::via1 1.055 6.48
    gate_filter::rect metal2 0.925 6.35 1.73 6.61
    gate_filter::rect metal2 1.47 6.35 1.73 11.48
    gate_filter::rect metal1 4.035 9.44 4.72 9.86
    gate_filter::via1 4.035 9.65
    gate_filter::rect metal2 3.905 9.65 4.165 11.48
    gate_filter::rect metal1 50.925 8.195 51.61 8.615
    gate_filter::via1 50.925 8.405
    gate_filter::rect metal2 50.795 8.405 51.055 11.48

    # bypass on the three gates
    gate_filter::via1 1.055 10.135
    gate_filter::rect metal2 0.925 10.135 1.185 11.08
    gate_filter::via1 5.00 10.135
    gate_filter::via1 51.89 8.935
    gate_filter::rect metal2 51.76 8.935 52.02 11.08

    # vdd on xfip source and ring
    gate_filter::rect metal1 52.17 8.195 52.97 8.615
    gate_filter::via1 52.855 9.10
    gate_filter::rect metal2 52.725 9.10 52.985 11.88

    # vss on xfin and xmb2 sources, one bus along the top of the rings
    gate_filter::rect metal1  5.28 9.44  6.40 9.86
    gate_filter::rect metal1  6.17 9.44  6.40 10.79
    gate_filter::rect metal1 48.84 9.44 50.10 9.89
    gate_filter::rect metal1 49.87 9.44 50.10 10.79
    gate_filter::rect metal1 49.40 10.56 50.10 10.79
    gate_filter::rect metal1  1.82 10.53 4.06 10.76
    gate_filter::rect metal1  5.90 10.53 6.80 10.79
    gate_filter::rect metal1 28.00 10.56 28.20 10.79

    # --------------------------------------------------------------------------
    # Bias
    # --------------------------------------------------------------------------

    # g from the top bar of xmr4 to the xmb1 drain, gb between the pair
    gate_filter::rect metal1  7.12 7.42  7.35 9.89
    gate_filter::rect metal1 27.41 9.44 28.78 9.89

    # vnk on both gate bars
    gate_filter::rect metal1 27.36 10.05 28.83 10.28
    gate_filter::via1 7.60 10.165

    # --------------------------------------------------------------------------
    # Tracks and ports
    # --------------------------------------------------------------------------

    # bypass, bypassb and vdd tracks under the pads
    gate_filter::rect metal1 0.875 10.95 52.07 11.21
    gate_filter::rect metal1 1.42 11.35 51.105 11.61
    gate_filter::rect metal1 8.82 11.75 53.035 12.01
    foreach {x y} {1.055 11.08 5.00 11.08 51.89 11.08 1.60 11.48 4.035 11.48 \
                   50.925 11.48 9.00 11.88 52.855 11.88} {
        gate_filter::via1 $x $y
    }

    # pads along the top edge with their wires down
    set top 13.60
    set ports {in out bypass vnk vdd vss}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {1.0 + 2.0 * $i}]
        gate_filter::rect metal2 [expr {$x - 0.4}] [expr {$top - 0.8}] [expr {$x + 0.4}] $top
    }

    # in down the left edge to the xsw ring and the bottom of the xmd ring
    gate_filter::rect metal2  0.87 11.45  1.13 12.80
    gate_filter::rect metal2  0.135 11.45 1.13 11.71
    gate_filter::rect metal2  0.135 0.085 0.395 11.71
    gate_filter::via1 0.265 7.60
    gate_filter::via1 0.46 0.265

    # out, bypass, vnk, vdd and vss
    gate_filter::rect metal2  2.87 7.00  3.13 12.80
    gate_filter::via1 3.00 7.00
    gate_filter::rect metal2  4.87 10.135 5.13 12.80
    gate_filter::rect metal2  6.87 11.45  7.13 12.80
    gate_filter::rect metal2  6.87 11.45  7.73 11.71
    gate_filter::rect metal2  7.47 10.165 7.73 11.71
    gate_filter::rect metal2  8.87 11.88  9.13 12.80
    gate_filter::rect metal2 10.87 10.675 11.13 12.80
    gate_filter::via1 11.00 10.675

    # port labels in pad order
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {1.0 + 2.0 * $i}]
        box [expr {$x - 0.4}] [expr {$top - 0.8}] [expr {$x + 0.4}] $top
        label [lindex $ports $i] FreeSans 0.3 0 0 0 c metal2
        port make [expr {$i + 1}]
    }
}
