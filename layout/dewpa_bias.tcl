# Dewpa bias layout, run by `make layout` from the project's root
#
# The Rn and Rp strings stand on the left as two rows of vertical units, the transistors
# in a column on the right, and between them a bus of metal3 spines, one for each port.
# Every terminal reaches its spine by a metal2 strap, and each spine its metal4 pin on
# the right edge. The Rp units (70 um) set the height. The two resistor rows, the bus and
# the W 8 L 20 sink units laid flat, with the cascodes and pull-downs beside them, set
# the width.

source layout/common.tcl

namespace eval bias {
    namespace path ::layout
    variable gds build/layout/dewpa_bias.gds

    variable width 53.2
    variable height 77.6

    # spines from the left, pins from the bottom in the order of the core's port edge
    variable spines {vbpc vbn vbnc vbp vss vdd sleep sleep_n ibias}
    variable pins {sleep vdd vss vbn vbnc vbp vbpc sleep_n ibias}
    variable reach {}
}

proc bias::spine {net} {
    variable spines
    return [expr {15.4 + 1.2 * [lsearch -exact $spines $net]}]
}

# Metal2 strap from a terminal at (x, y) to its net's spine, with a via1 down to the
# terminal unless contact is 0
proc bias::link {net x y {contact 1}} {
    variable reach
    if {$contact} {
        via1 $x $y
    }
    strap metal2 0.3 $x $y [spine $net] $y
    via2 [spine $net] $y
    dict lappend reach $net $y
}

# Tap strip with its metal1, contacted along its length
proc bias::rail {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# Dummy at (x, y) with every terminal on its gate: each side strip is joined to the
# gate bar at its own end. The strips sit at +-strip, the channel ends at +-half and the
# gate bars at +-edge.
proc bias::dummy {x y strip half edge} {
    rect metal1 [expr {$x - $strip - 0.115}] [expr {$y - $edge}] [expr {$x - $strip + 0.35}] [expr {$y - $half + 0.2}]
    rect metal1 [expr {$x + $strip - 0.35}] [expr {$y + $half - 0.2}] [expr {$x + $strip + 0.115}] [expr {$y + $edge}]
}

# Rn and Rp: a dummy at each end of a row, the five units joined in serpentine at
# alternate ends. The string's first net leaves from the top of its first unit and its
# last from the bottom of its fifth, at a height of its own.
proc bias::resistors {} {
    variable height
    set pitch 0.83
    set bottom 1.6
    set top_rail [expr {$height - 0.5}]

    # ring, with metal out to the cell's edge so that its implant stays inside the cell
    set ring_top [expr {$top_rail + 0.25}]
    rail psd 0.125 0.125 0.625 $ring_top
    rail psd 0.125 [expr {$top_rail - 0.25}] 14.4 $ring_top
    rail psd 13.9 0.125 14.4 $ring_top
    rect metal1 0 0.125 0.125 $height
    rect metal1 0.125 $top_rail 14.4 $height

    foreach {first length names exit} {
        0 62 {D Rn1 Rn2 Rn3 Rn4 Rn5 D} 2.0
        7 70 {D Rp1 Rp2 Rp3 Rp4 Rp5 D} 1.07
    } {
        set top [expr {$bottom + $length + 4.56}]
        set middle [expr {($bottom + $top) / 2.0}]
        foreach name $names index {0 1 2 3 4 5 6} {
            set x [expr {1.9 + ($first + $index) * $pitch}]
            if {$name eq "D"} {
                set name Rdummy_[expr {$first + $index}]
                strap metal1 0.25 $x 0.4 $x [expr {$bottom + 0.5}]
                strap metal1 0.25 $x [expr {$top - 0.5}] $x $top_rail
            }
            device $name sky130_fd_pr__res_high_po_0p35 $x $middle 0 guard 0 w 0.35 l $length

            # serpentine joins
            if {$index >= 1 && $index <= 4} {
                set end [expr {$index % 2 ? $bottom + 1.07 : $top - 1.07}]
                set right [expr {$x + $pitch}]
                rect metal1 [expr {$x - 0.125}] [expr {$end - 0.23}] [expr {$right + 0.125}] [expr {$end + 0.23}]
            }
        }
        set start [expr {1.9 + ($first + 1) * $pitch}]
        set finish [expr {1.9 + ($first + 5) * $pitch}]
        if {$first == 0} {
            link vbnc $start [expr {$top - 1.07}]
            link vbn $finish [expr {$bottom + $exit}]
        } else {
            link vbp $start [expr {$top - 1.07}]
            link vbpc $finish [expr {$bottom + $exit}]
        }
    }
}

# NMOS: the sink units Mnb and Msb laid flat in a column with a dummy at each end, each
# cascode beside its own sink, so that one short strap joins them, and the pull-downs
# beside the nodes that they pull. Mnb and Msb stay single W 8 fingers, as the core's
# I2 units do, so that every device on vbn sits in one width bin of nfet_01v8_lvt.
# Fingers of W 4 would move the copy ratio by 1 % to 2 %.
proc bias::nmos {} {
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set sink 37.0
    set cascode 48.6
    set pull 51.0

    rail psd 25.6 0.125 26.1 39.7
    rail psd 52.3 0.125 52.8 39.7
    rail psd 25.6 39.2 52.8 39.7

    foreach y {6.0 15.4 24.8 34.2} lower {dummy_sink_bottom Mnb Msb dummy_sink_top} \
            upper {dummy_cascode_bottom Mnc Msc dummy_cascode_top} {
        device $lower $nfet $sink $y 0 guard 0 w 8 l 20 nf 1
        device $upper $nfet $cascode $y 0 guard 0 w 4 l 1 nf 1

        # sink source to the tap, sink drain to the cascode source
        strap metal1 0.4 25.85 $y [expr {$sink - 10.03}] $y
        strap metal1 0.4 [expr {$sink + 10.03}] $y [expr {$cascode - 0.53}] $y
        if {[string match dummy* $lower]} {
            dummy $sink $y 10.145 4.0 4.39
            dummy $cascode $y 0.645 2.0 2.39
        }
    }

    # vbn on the sink gates, the Mnc drain and Mdn
    rect metal1 [expr {$sink - 0.5}] 19.56 [expr {$sink + 0.5}] 20.64
    via1 $sink 20.1
    via1 [expr {$cascode + 0.645}] 17.2
    strap metal2 0.3 [expr {$cascode + 0.645}] 17.2 [expr {$cascode + 0.645}] 20.1
    link vbn [expr {$cascode + 0.645}] 20.1 0

    # vbnc on the cascode gates and Mdnc
    rect metal1 [expr {$cascode - 0.15}] 17.6 [expr {$cascode + 0.15}] 22.6
    link vbnc $cascode 21.5

    # vbpc from the Msc drain
    link vbpc [expr {$cascode + 0.645}] 25.8

    # pull-downs, sources to the right tap, gates joined
    device Mdn sky130_fd_pr__nfet_01v8 $pull 15.4 0 guard 0 w 1 l 1 nf 1
    device Mdnc sky130_fd_pr__nfet_01v8 $pull 20.8 0 guard 0 w 1 l 1 nf 1
    strap metal1 0.4 [expr {$cascode + 0.645}] 15.4 [expr {$pull - 0.53}] 15.4
    strap metal1 0.4 $cascode 20.8 [expr {$pull - 0.53}] 20.8
    foreach y {15.4 20.8} {
        strap metal1 0.4 [expr {$pull + 0.53}] $y 52.55 $y
    }
    rect metal1 [expr {$pull - 0.15}] 16.2 [expr {$pull + 0.15}] 20.0

    # sleep leaves below the sink column, under every other strap
    via1 $pull 14.625
    strap metal2 0.3 $pull 14.625 $pull 2.2
    link sleep $pull 2.2 0

    link vss 25.85 10.0
}

# Msw, in series from the ibias spine into vbnc, with Rlink drawn as rm1 in its strap
proc bias::series_switch {} {
    set x 29.5
    set y 43.5
    device Msw sky130_fd_pr__nfet_01v8 $x $y 0 guard 0 w 4 l 4 nf 1
    link sleep_n $x [expr {$y - 2.275}]
    link vbnc [expr {$x - 2.145}] [expr {$y - 1.0}]

    set drain [expr {$x + 2.145}]
    strap metal1 0.4 $drain $y 33.25 $y
    rect metal1 32.75 [expr {$y - 0.2}] 33.25 44.0
    rect rm1 32.75 44.0 33.25 46.0
    rect metal1 32.75 46.0 33.25 46.8
    link ibias 33.0 46.6
}

# PMOS in one n-well: Mpb with a dummy above and below, Mpc beside it in the same way,
# and the pull-ups beside vbp (Mup) and vbpc (Mupc)
proc bias::pmos {} {
    variable height
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set mirror 42.6
    set cascode 48.2
    set pull 50.5

    rect nwell 36.5 47.0 52.8 $height
    rail nsd 36.9 47.4 37.4 [expr {$height - 0.25}]
    rail nsd 51.9 47.4 52.4 [expr {$height - 0.25}]
    rail nsd 36.9 47.4 52.4 47.9
    rail nsd 36.9 [expr {$height - 0.75}] 52.4 [expr {$height - 0.25}]

    foreach y {53.0 62.4 71.8} lower {dummy_mirror_bottom Mpb dummy_mirror_top} \
            upper {dummy_pcascode_bottom Mpc dummy_pcascode_top} {
        device $lower $pfet $mirror $y 0 guard 0 w 8 l 8 nf 1
        device $upper $pfet $cascode $y 0 guard 0 w 4 l 1 nf 1

        # mirror source to the tap, mirror drain to the cascode source
        strap metal1 0.4 37.15 $y [expr {$mirror - 4.03}] $y
        strap metal1 0.4 [expr {$mirror + 4.03}] $y [expr {$cascode - 0.53}] $y
        if {[string match dummy* $lower]} {
            dummy $mirror $y 4.145 4.0 4.435
            dummy $cascode $y 0.645 2.0 2.435
        }
    }

    # pull-ups, sources to the right tap, gates joined
    device Mup sky130_fd_pr__pfet_01v8 $pull 62.4 0 guard 0 w 1 l 1 nf 1
    device Mupc sky130_fd_pr__pfet_01v8 $pull 58.9 0 guard 0 w 1 l 1 nf 1
    foreach y {62.4 58.9} {
        strap metal1 0.4 [expr {$pull + 0.53}] $y 52.15 $y
    }
    rect metal1 [expr {$pull - 0.15}] 59.7 [expr {$pull + 0.15}] 61.6
    link sleep_n $pull 63.22

    # vbp: the Mpc drain to Mup and up to the Mpb gate
    strap metal1 0.4 [expr {$cascode + 0.53}] 62.4 [expr {$pull - 0.53}] 62.4
    set drain [expr {$cascode + 0.645}]
    via1 $drain 63.9
    strap metal2 0.3 $drain 63.9 $drain 66.72
    strap metal2 0.3 $drain 66.72 $mirror 66.72
    link vbp $mirror 66.72

    # vbpc: the Mpc gate to the Mupc drain
    rect metal1 [expr {$cascode - 0.15}] 58.7 [expr {$cascode + 0.15}] 60.1
    rect metal1 [expr {$cascode - 0.15}] 58.7 [expr {$pull - 0.53}] 59.1
    link vbpc $cascode 60.08

    link vdd 37.15 50.0
}

# Spines and pins
proc bias::ports {} {
    variable width
    variable pins
    variable reach

    foreach net $pins {
        set y [expr {29.0 + 2.4 * [lsearch -exact $pins $net]}]
        set x [spine $net]
        set ys [concat [dict get $reach $net] $y]
        strap metal3 0.6 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        via3 $x $y
        strap metal4 0.8 $x $y [expr {$width - 0.4}] $y
        pin $net metal4 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    }
}

proc bias::draw {} {
    variable gds

    # vss rail along the bottom, which every substrate tap joins
    rail psd 0.125 0.125 52.8 0.625
    rect metal1 0.125 0 52.8 0.125

    resistors
    nmos
    series_switch
    pmos
    ports
    write dewpa_bias $gds
}

layout::run dewpa_bias {bias::draw}
