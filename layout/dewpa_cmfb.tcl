# Dewpa CMFB amplifier layout, run by `make layout` from the project's root
#
# The height is set by the 70 um resistor units (74 um with their heads) under Cc's two
# rows of 24 um plates, the width by Cc's two columns and the pin strip beside them. The
# resistor row fills the lower left and the transistors the lower right, with a band of
# metal3 port tracks between the NMOS rows and the n-well. Outside the device rows metal2
# runs vertically and metal3 horizontally, so a riser only ever crosses other nets' tracks.

source [file join [file dirname [info script]] common.tcl]

namespace eval cmfb {
    namespace path ::layout
    variable gds build/layout/dewpa_cmfb.gds
    if {[info exists ::env(DEWPA_GDS)]} {
        set gds $::env(DEWPA_GDS)
    }

    variable width 60.0

    # length of each of Cc's four MIM units, 24 um like their width
    variable cc_length 24

    # resistor row
    variable pitch 0.83
    variable res_x0 1.5
    variable res_bottom 2.0
    variable res_top 76.16

    # port tracks, bottom to top as on the core's port edge
    variable ports {sleep vdd vss vcm vcmfb vbn vbnc sleep_n vocm}
    variable band_y 32.0
    variable track_pitch 1.2
}

proc cmfb::track {net} {
    variable ports
    variable band_y
    variable track_pitch
    return [expr {$band_y + [lsearch $ports $net] * $track_pitch}]
}

proc cmfb::column {k} {
    variable res_x0
    variable pitch
    return [expr {$res_x0 + 0.175 + $pitch * $k}]
}

# Wires
proc cmfb::riser {x y1 y2} {
    strap metal2 0.3 $x $y1 $x $y2
}

proc cmfb::hline {y x1 x2} {
    strap metal3 0.6 $x1 $y $x2 $y
}

proc cmfb::m1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

proc cmfb::via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap strip with a metal1 rail
proc cmfb::rail {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
        square mcon $x $middle 0.17
    }
}

# Transistor with its gate length horizontal: x of the source-drain bars, y of the gate bars
proc cmfb::fet {name device x y w l} {
    device $name $device $x $y 0 w $w l $l nf 1 guard 0
    set bar [expr {$l / 2.0 + 0.145}]
    set gate [expr {$w / 2.0 + ([string match *pfet* $device] ? 0.32 : 0.275)}]
    return [list [expr {$x - $bar}] [expr {$x + $bar}] [expr {$y + $gate}] [expr {$y - $gate}]]
}

# Switch with a via1 landing for each terminal: the source and drain on metal1 stubs,
# the gate on one of its bars. The stubs keep the landings apart at L 0.5.
proc cmfb::small {name device x y w l gate_side} {
    lassign [fet $name $device $x $y $w $l] left right top bottom
    set reach 0.5
    m1 [expr {$left - $reach}] [expr {$y - 0.15}] $left [expr {$y + 0.15}]
    m1 $right [expr {$y - 0.15}] [expr {$right + $reach}] [expr {$y + 0.15}]
    via1 [expr {$left - $reach}] $y
    via1 [expr {$right + $reach}] $y
    set gate_y [expr {$gate_side eq "top" ? $top : $bottom}]
    via1 $x $gate_y
    return [list [expr {$left - $reach}] [expr {$right + $reach}] $x $gate_y]
}

# Resistor row: Rsa (a) and Rsb (b) in ABBA groups, then Rz (z), with dummies (D)

proc cmfb::resistors {} {
    variable res_bottom
    variable res_top

    set roles [list D]
    for {set k 0} {$k < 24} {incr k} {
        lappend roles [expr {$k % 4 == 0 || $k % 4 == 3 ? "a" : "b"}]
    }
    lappend roles D z z z z z z D

    set count [dict create a 0 b 0 z 0 D 0]
    set middle [expr {($res_bottom + $res_top) / 2.0}]
    set k -1
    foreach role $roles {
        incr k
        dict incr count $role
        set name [dict get {a Rsa b Rsb z Rz D Rdummy} $role]_[dict get $count $role]
        device $name sky130_fd_pr__res_high_po_0p35 [column $k] $middle 0 w 0.35 l 70 guard 0
    }

    # serpentines from source_a, source_b and zero
    chain {24 21 20 17 16 13 12 9 8 5 4 1} bottom
    chain {23 22 19 18 15 14 11 10 7 6 3 2} bottom
    chain {26 27 28 29 30 31} top

    # tail
    join_heads 1 2 bottom

    # dummies to the rails
    foreach k {0 25 32} {
        set x [column $k]
        m1 [expr {$x - 0.125}] 0.45 [expr {$x + 0.125}] [expr {$res_bottom + 0.6}]
        m1 [expr {$x - 0.125}] [expr {$res_top - 0.6}] [expr {$x + 0.125}] 77.55
    }
}

# Serpentine, alternate ends
proc cmfb::chain {columns start} {
    set side [expr {$start eq "bottom" ? "top" : "bottom"}]
    foreach from [lrange $columns 0 end-1] to [lrange $columns 1 end] {
        join_heads $from $to $side
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    }
}

# Neighbours join by a bar across their heads. Units three apart join by a bar beyond
# the heads, which clears the neighbours' bar between them.
proc cmfb::join_heads {from to side} {
    variable res_bottom
    variable res_top
    set left [expr {[column [expr {min($from, $to)}]] - 0.125}]
    set right [expr {[column [expr {max($from, $to)}]] + 0.125}]
    if {abs($to - $from) == 1} {
        if {$side eq "bottom"} {
            m1 $left [expr {$res_bottom + 0.03}] $right [expr {$res_bottom + 0.43}]
        } else {
            m1 $left [expr {$res_top - 0.43}] $right [expr {$res_top - 0.03}]
        }
        return
    }
    foreach k [list $from $to] {
        set x [column $k]
        if {$side eq "bottom"} {
            m1 [expr {$x - 0.125}] [expr {$res_bottom - 0.8}] [expr {$x + 0.125}] [expr {$res_bottom + 0.6}]
        } else {
            m1 [expr {$x - 0.125}] [expr {$res_top - 0.6}] [expr {$x + 0.125}] [expr {$res_top + 0.84}]
        }
    }
    if {$side eq "bottom"} {
        m1 $left [expr {$res_bottom - 0.8}] $right [expr {$res_bottom - 0.5}]
    } else {
        m1 $left [expr {$res_top + 0.54}] $right [expr {$res_top + 0.84}]
    }
}

# Input pair: W 4 units, D A B D under D B A D, A being Mia and B Mib. Each row has a
# metal2 track for each source and drain, and the rows' tracks join in metal3 at the ends.

proc cmfb::pair {} {
    set xs {32.3 37.5 42.7 47.9}
    set rows {4.4 {D A B D} 11.4 {D B A D}}
    set offsets {source_a -1.5 source_b -0.5 first 0.5 diode 1.5}
    set ends {source_a 29.0 source_b 30.0 diode 50.9 first 51.9}
    set index [dict create A 0 B 0 D 0]

    foreach {y roles} $rows {
        set points $ends
        if {$y < 8} {
            dict lappend points source_a [column 24]
            dict lappend points source_b [column 23]
            via1 [column 24] [expr {$y - 1.5}]
            via1 [column 23] [expr {$y - 0.5}]
        }
        foreach x $xs role $roles {
            dict incr index $role
            set name [dict get {A Mia B Mib D Mdummy_pair} $role]_[dict get $index $role]
            lassign [fet $name sky130_fd_pr__nfet_01v8_lvt $x $y 4 4] left right top bottom
            switch $role {
                A - B {
                    lassign [dict get {A {source_a diode} B {source_b first}} $role] source drain
                    via1 $left [expr {$y + [dict get $offsets $source]}]
                    via1 $right [expr {$y + [dict get $offsets $drain]}]
                    dict lappend points $source $left
                    dict lappend points $drain $right
                }
                D {
                    tie_dummy $x $y $left $right $top $bottom
                    if {$y < 8} {
                        m1 [expr {$x - 1.0}] 0.45 [expr {$x + 1.0}] $bottom
                    } else {
                        m1 [expr {$x - 1.0}] $top [expr {$x + 1.0}] 14.65
                    }
                }
            }
        }
        dict for {net xs_net} $points {
            set track [expr {$y + [dict get $offsets $net]}]
            strap metal2 0.3 [tcl::mathfunc::min {*}$xs_net] $track [tcl::mathfunc::max {*}$xs_net] $track
        }
    }

    # joins
    foreach {net x} $ends {
        set low [expr {4.4 + [dict get $offsets $net]}]
        set high [expr {11.4 + [dict get $offsets $net]}]
        via2 $x $low
        via2 $x $high
        strap metal3 0.6 $x $low $x $high
    }

    # gates: vocm in metal1, vcm in metal2 across it
    m1 41.05 6.7 41.35 8.05
    m1 38.85 7.75 54.16 8.05
    m1 38.85 7.75 39.15 9.1
    via1 54.0 7.9
    via1 36.0 6.675
    via1 44.2 9.125
    strap metal2 0.3 36.0 6.675 36.0 7.3
    strap metal2 0.3 36.0 7.3 53.0 7.3
    strap metal2 0.3 44.2 7.3 44.2 9.125
}

# Dummy with its gate tied to both bars
proc cmfb::tie_dummy {x y left right top bottom} {
    foreach bar [list $left $right] {
        foreach gate [list $top $bottom] {
            set inner [expr {$bar < $x ? $bar + 0.36 : $bar - 0.36}]
            m1 [expr {min($bar - 0.115, $inner)}] [expr {min($gate, $y + ($gate > $y ? 1.8 : -1.8))}] \
                [expr {max($bar + 0.115, $inner)}] [expr {max($gate, $y + ($gate > $y ? 1.8 : -1.8))}]
        }
    }
}

# Tail and sink: Mos under Mt, both on vbn, with Moc and Mdo on the left

proc cmfb::sink {} {
    set nfet sky130_fd_pr__nfet_01v8_lvt
    fet Mos $nfet 44.3 19.3 7.2 20
    lassign [fet Mt $nfet 44.3 26.8 4.8 20] tail - vbn

    # vbn gates, sources to the rails
    m1 40.0 23.06 48.0 24.24
    m1 54.45 14.65 54.8 15.8
    m1 54.45 29.1 54.8 30.55
    via1 45.0 $vbn

    # Moc on sink_mid, drain to the vcmfb riser at 30.0
    lassign [fet Moc $nfet 31.5 19.3 3.6 1] - - vbnc
    m1 32.03 19.1 34.27 19.5
    m1 29.85 19.15 30.97 19.45
    via1 30.0 19.3
    m1 31.5 21.26 32.95 21.49
    via1 32.8 $vbnc

    # Mdo
    lassign [fet Mdo sky130_fd_pr__nfet_01v8 31.5 25.5 1 1] - - - sleep
    m1 29.85 25.35 30.97 25.65
    via1 30.0 25.5
    via1 31.5 $sleep
    m1 32.2 25.8 32.5 30.55

    # tail
    via1 [column 1] 3.3
    riser [column 1] 3.3 27.5
    via2 [column 1] 27.5
    hline 27.5 [column 1] $tail
    via12 $tail 27.5
}

# Loads (D A B D, A being Mla and B Mlb), Mo and the p switches in one n-well, and the
# n switches above it under Cc

proc cmfb::upper {} {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    rect nwell 29.6 42.8 57.5 70.1
    rail nsd 29.9 43.2 57.2 43.7
    rail nsd 29.9 69.1 57.2 69.6

    set y 52.8
    foreach x {32.5 38.1 43.7 49.3} name {Mdummy_load_1 Mla Mlb Mdummy_load_2} {
        device $name $pfet $x $y 90 w 4 l 16 nf 1 guard 0
        m1 [expr {$x - 1.1}] 43.45 [expr {$x - 0.1}] 44.7
        if {[string match Mdummy* $name]} {
            foreach sx {-1 1} {
                foreach sy {-1 1} {
                    m1 [expr {$x + $sx * 1.8}] [expr {$y + $sy * 7.8}] [expr {$x + $sx * 2.435}] [expr {$y + $sy * 8.26}]
                }
            }
        }
    }

    # diode
    m1 39.9 60.7 40.535 61.06
    m1 40.4 46.0 41.4 59.0

    # Mo, its gate on Mlb's drain
    lassign [fet Mo $pfet 50.355 65.3 6 8] - vcmfb - first
    m1 43.9 60.83 44.3 62.095
    m1 43.9 61.865 46.6 62.095
    m1 45.6 64.8 46.325 65.2
    m1 45.6 64.8 45.9 69.35
    via1 $vcmfb 65.3
    via2 $vcmfb 65.3
    via3 $vcmfb 65.3

    # pair's drains
    riser 50.9 12.9 50.0
    strap metal2 0.3 46.02 50.0 50.9 50.0
    via1 46.02 50.0
    riser 51.9 11.9 $first
    via1 51.9 $first

    # switches
    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8
    lassign [small Mrz $p 31.5 65.0 2 0.5 top] rz_top first_a sleep_x sleep_y
    lassign [small Mufirst $p 35.0 65.0 1 1 top] vdd_a first_b sleep_n_a
    lassign [small Mudiode $p 38.5 65.0 1 1 top] diode vdd_b sleep_n_b sleep_n_y
    rail psd 29.0 71.4 45.0 71.9
    lassign [small Mrzn $n 31.5 74.0 1 0.5 bottom] - - sleep_n_c gate_y
    lassign [small Mzh $n 41.0 74.0 1 1 bottom] zero vcmfb

    # rz_top
    riser $rz_top 65.0 74.0
    via2 $rz_top 71.4
    hline 71.4 [column 31] $rz_top
    via2 [column 31] 71.4
    riser [column 31] 71.4 74.5
    via1 [column 31] 74.5

    # first
    riser $first_a 65.0 74.0
    riser $first_b 65.0 67.4
    riser 44.1 62.0 67.4
    via1 44.1 62.0
    foreach x [list $first_a $first_b 44.1] {
        via2 $x 67.4
    }
    hline 67.4 $first_a 44.1

    # sleep, also on the port track's riser to Mzh at 41.0
    riser $sleep_x $sleep_y 68.4
    via2 $sleep_x 68.4
    via2 41.0 68.4
    hline 68.4 $sleep_x 41.0

    # sleep_n, also on the port track's riser up to 70.4
    foreach x [list $sleep_n_a $sleep_n_b $sleep_n_c] {
        via2 $x 70.4
    }
    riser $sleep_n_b $sleep_n_y 70.4
    riser $sleep_n_c 70.4 $gate_y
    hline 70.4 $sleep_n_c $sleep_n_b

    # vdd and diode
    foreach x [list $vdd_a $vdd_b] {
        riser $x 65.0 69.35
        via1 $x 69.35
    }
    riser $diode 60.945 65.0
    via1 $diode 60.945

    # zero, and vcmfb's landing at Mzh
    riser $zero 74.0 76.9
    via2 $zero 76.9
    hline 76.9 [column 26] $zero
    via2 [column 26] 76.9
    riser [column 26] 75.5 76.9
    via1 [column 26] 75.5
    via3 28.3 76.9
    via2 $vcmfb 74.0
    return $vcmfb
}

# Cc: four units, their bottom plates (vcmfb) joined in metal3. Each top plate (zero) has
# one metal4 stub to a spine between the rows, which drops to Rz between the columns.

proc cmfb::capacitor {} {
    variable cc_length
    set half [expr {$cc_length / 2.0}]
    set rows {90.8 116.8}
    set plates {}
    foreach name {Cc1 Cc2 Cc3 Cc4} x {14.43 41.83 14.43 41.83} y {90.8 90.8 116.8 116.8} {
        device $name sky130_fd_pr__cap_mim_m3_1 $x $y 0 w 24 l $cc_length
        lappend plates $x $y
    }

    # bottom plates joined clear of the metal4 above, which would add to Cc
    lassign $rows low high
    set gap_low [expr {$low + $half + 0.1}]
    set gap_high [expr {$high - $half - 0.1}]
    rect metal3 1.5 $gap_low 3.6 $gap_high
    rect metal3 52.4 $gap_low 54.76 $gap_high
    rect metal3 27.36 $gap_high 28.9 [expr {$high + $half}]

    # top plates to the spine
    rect metal4 4.0 103.4 52.0 104.2
    foreach {x y} $plates {
        set inner [expr {$y < 100 ? $y + $half - 1.0 : $y - $half + 1.0}]
        set outer [expr {$y < 100 ? 103.6 : 104.0}]
        rect metal4 [expr {$x - 3.0}] $inner [expr {$x + 3.0}] $outer
    }

    # drops of zero and vcmfb, the latter on the right column's bottom-plate strip
    rect metal4 27.9 76.5 28.7 103.8
    rect metal4 54.1 [expr {[track vcmfb] - 0.4}] 54.9 [expr {$low - $half + 0.5}]
    return [expr {$low - $half - 0.2}]
}

proc cmfb::draw {} {
    variable gds
    variable width
    variable ports

    resistors
    pair
    sink
    set tab [upper]
    set plate [capacitor]
    strap metal3 0.6 $tab 74.0 $tab [expr {$plate + 0.2}]

    # substrate rails
    rail psd 0.0 0.0 57.2 0.7
    rail psd 29.5 14.4 57.2 14.9
    rail psd 29.5 30.3 57.2 30.8
    rail psd 1.2 77.3 29.45 77.8
    foreach y {0.45 14.65 30.55} {
        via1 56.8 $y
    }
    foreach y {71.65 77.55} {
        via1 29.2 $y
    }
    foreach y {43.45 69.35} {
        via1 55.8 $y
    }

    # risers onto the port tracks: net, x, far end
    set risers {
        sleep   31.5 24.725
        sleep   41.0 73.225
        vdd     55.8 69.35
        vss     56.8 0.45
        vss     29.2 77.55
        vcm     53.0 7.3
        vcmfb   30.0 19.3
        vbn     45.0 29.475
        vbnc    32.8 21.375
        sleep_n 35.0 70.4
        vocm    54.0 7.9
    }
    set left [dict create]
    foreach {net x far} $risers {
        set y [track $net]
        riser $x $far $y
        via2 $x $y
        dict lappend left $net $x
    }

    # ports, vcmfb's being the foot of its drop
    set edge [expr {$width - 0.6}]
    foreach net $ports {
        set y [track $net]
        hline $y [tcl::mathfunc::min {*}[dict get $left $net]] $edge
        via3 $edge $y
        set start [expr {$net eq "vcmfb" ? 54.1 : $edge - 0.4}]
        pin $net metal4 $start [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    }
    via3 54.5 [track vcmfb]

    write dewpa_cmfb $gds
}

layout::run dewpa_cmfb cmfb::draw
