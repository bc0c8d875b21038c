# fb_pwm_core layout, drawn with the kit's device generators
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fb_pwm_core.tcl
# Writes build/layout/fb_pwm_core.gds, and fb_ramp.gds and fb_comparator.gds for checks of
# the subcells alone.
#
# Floorplan of fb_ramp, top to bottom: the ramp units, the other PMOS, the NMOS, the steering
# pairs and reset switch, the trim array. Each row of transistors has a channel of metal3
# tracks above and below it. Sources, drains and well rings go on metal2 into one channel and
# gates into the other, so no two metal2 risers of a row ever meet. A net that uses more than
# one channel, and every port but RAMP, has a metal2 trunk in a column at the left edge.
# The trim array keeps its wiring to itself: each unit's switches sit under its own plate, and
# RAMP runs on one metal4 spine down the array's middle, because every fF on RAMP or on a
# unit's middle node lowers the ramp. fb_comparator uses the same rows and channels, and the
# fb_pwm_core top puts it under the spine, with the target select and its capacitor below.

set output_dir build/layout
file mkdir $output_dir
drc off

# units and painting

# Snap to the 5 nm grid of the kit.
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Square via centred on a point, at its smallest legal size in Magic
proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# channel bookkeeping

# Each channel holds a list of risers {net x y_start from_pin}. Fixed tracks are metal3 lines
# drawn by hand (array buses, capacitor tops) that only need a trunk.
set channels [dict create]
set fixed_tracks {}

proc riser {channel net x y from_pin} {
    global channels
    dict lappend channels $channel [list $net $x $y $from_pin]
}

# transistors

# Place one transistor from the kit's generator, centred on (x, y), gate contact at the bottom
# (or at the top when flipped), well ring with metal1 on its left side. Returns nothing; the
# pins are recorded as risers into the channel above and below.
proc transistor {name model w l d g s b x y above below {flipped 0}} {
    set nmos [string match nfet* $model]
    set half_width [expr {$l / 2.0 + 0.715}]
    set half_height [expr {$w / 2.0 + ($nmos ? 0.63 : 0.655)}]
    set diffusion_y [expr {$nmos ? 0.155 : 0.18}]
    set gate_offset [expr {$nmos ? 0.275 : 0.32}]
    box [grid [expr {$x - $half_width}]]um [grid [expr {$y - $half_height}]]um \
        [grid [expr {$x - $half_width}]]um [grid [expr {$y - $half_height}]]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l topc 0 botc 1 viagl 100
    set sign 1
    if {$flipped} {
        select cell $name
        orient 180
        select clear
        set sign -1
        lassign [list $below $above] above below
    }
    set contact_x [expr {$l / 2.0 + 0.145}]
    riser $above $d [expr {$x - $sign * $contact_x}] [expr {$y + $sign * $diffusion_y}] 1
    riser $above $s [expr {$x + $sign * $contact_x}] [expr {$y + $sign * $diffusion_y}] 1
    riser $above $b [expr {$x - $sign * $half_width}] $y 1
    riser $below $g $x [expr {$y + $sign * ($diffusion_y - $w / 2.0 - $gate_offset)}] [expr {2 * $sign}]
}

# Outer half extents of a transistor's cell (ring diffusion), for placement
proc transistor_extent {model w l} {
    set nmos [string match nfet* $model]
    return [list [expr {$l / 2.0 + 0.8}] [expr {$w / 2.0 + ($nmos ? 0.715 : 0.74)}]]
}

# A row of transistors packed from the left edge. Returns the row's half height.
proc transistor_row {devices x0 y above below {nwell 0} {flipped 0}} {
    set x $x0
    set half_height 0
    foreach device $devices {
        lassign $device name model w l d g s b
        lassign [transistor_extent $model $w $l] half_width row_half
        set half_height [expr {max($half_height, $row_half)}]
        transistor $name $model $w $l $d $g $s $b [expr {$x + $half_width}] $y $above $below $flipped
        set x [expr {$x + 2 * $half_width + 0.6}]
    }
    if {$nwell} {
        # one well for the whole row, so the rings' wells merge
        rect nwell [expr {$x0 - 0.3}] [expr {$y - $half_height - 0.3}] \
            [expr {$x - 0.3}] [expr {$y + $half_height + 0.3}]
    }
    return $half_height
}

proc row_half_height {devices} {
    set half_height 0
    foreach device $devices {
        lassign $device name model w l
        set half_height [expr {max($half_height, [lindex [transistor_extent $model $w $l] 1])}]
    }
    return $half_height
}

# Nets of one channel in order of first use
proc channel_nets {channel} {
    global channels
    set nets {}
    foreach r [dict get $channels $channel] {
        set net [lindex $r 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

# MIM capacitors

# Place a cap_mim_m3_1 with its capacitor area centred on (x, y). The generator puts the
# bottom plate's metal4 strip on the right.
proc mim {name side x y} {
    box [grid [expr {$x - $side / 2.0 - 0.2}]]um [grid [expr {$y - $side / 2.0 - 0.2}]]um \
        [grid [expr {$x - $side / 2.0 - 0.2}]]um [grid [expr {$y - $side / 2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
}

# trim array

# x of each gate line in the switch column, from the spine
set trim_line_x [dict create RST 6.86 CODE3 7.46 CODE2 8.06 CODE1 8.66 CODE0 9.26]

# A 2.57 um plate with its capacitor area centred on (x, y). Mirrored plates (side -1) turn
# their bottom plate's contact strip away from the spine.
proc plate {name x y side} {
    set left [expr {$side > 0 ? $x - 1.485 : $x - 2.945}]
    box [grid $left]um [grid [expr {$y - 1.485}]]um [grid $left]um [grid [expr {$y - 1.485}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2.57 l 2.57
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
}

# Top plate tied to the bottom plate's strip, for a dummy
proc plate_tie {x y side} {
    rect metal4 [expr {$x + $side * 0.9}] [expr {$y - 0.3}] [expr {$x + $side * 2.55}] [expr {$y + 0.3}]
}

# Minimum switch, centred on its ring, gate contact below
proc switch_nfet {name x y} {
    box [grid [expr {$x - 0.79}]]um [grid [expr {$y - 0.84}]]um \
        [grid [expr {$x - 0.79}]]um [grid [expr {$y - 0.84}]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 0.42 l 0.15 topc 0 botc 1 viagl 0
}

# Via1 on a contact strip of a switch, metal1 past the via along the strip
proc pin_via {x y} {
    via via1 $x $y
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# One trim unit in row y on one side of the spine at ax. The unit's switches sit under the
# contact strip of its A plate, so TOP is that plate and 2.4 um of metal2.
proc trim_unit {u ax y side} {
    set s $side
    set bit [string index $u 0]
    plate XCA$u [expr {$ax + $s * 2.06}] $y $s
    plate XCB$u [expr {$ax + $s * 9.26}] $y $s
    # A's top plate to the spine
    rect metal4 $ax [expr {$y - 0.3}] [expr {$ax + $s * 1.2}] [expr {$y + 0.3}]

    # series switch above, reset switch below, rings abutted
    set xs [expr {$ax + $s * 4.28}]
    set yb [expr {$y + 0.925}]
    set yr [expr {$y - 0.925}]
    switch_nfet XMB$u $xs $yb
    switch_nfet XMR$u $xs $yr

    # TOP: both inner contacts, up to the A plate's strip
    set xt [expr {$ax + $s * 4.06}]
    pin_via $xt [expr {$yb + 0.155}]
    pin_via $xt [expr {$yr + 0.155}]
    rect metal2 [expr {$xt - 0.14}] [expr {$yr + 0.155 - 0.2}] [expr {$xt + 0.14}] [expr {$yb + 0.155 + 0.2}]
    via via2 $xt [expr {$y + 0.155}]

    # BOT: outer contact of the series switch, up to a metal4 tab from B's top plate
    set xo [expr {$ax + $s * 4.5}]
    set xi [expr {$ax + $s * 6.31}]
    pin_via $xo [expr {$yb + 0.155}]
    rect metal2 [expr {$xo - 0.14}] [expr {$yb - 0.045}] [expr {$xo + 0.14}] [expr {$yb + 0.355}]
    rect metal2 $xo [expr {$yb + 0.015}] [expr {$xi + $s * 0.2}] [expr {$yb + 0.295}]
    via via2 $xi [expr {$yb + 0.155}]
    rect metal3 [expr {$xi - 0.3}] [expr {$y + 0.85}] [expr {$xi + 0.3}] [expr {$y + 1.9}]
    via via3 $xi [expr {$y + 1.56}]
    rect metal4 [expr {$xi - $s * 0.23}] [expr {$y + 1.0}] [expr {$ax + $s * 8.86}] [expr {$y + 1.8}]

    # reset switch's outer contact to its ring in local interconnect
    rect locali [expr {$xs + $s * 0.135}] [expr {$yr + 0.0}] [expr {$xs + $s * 0.875}] [expr {$yr + 0.3}]

    # gates out to their lines
    foreach {yd net} [list $yb CODE$bit $yr RST] {
        set xl [expr {$ax + $s * [dict get $::trim_line_x $net]}]
        set yg [expr {$yd - 0.33}]
        rect metal1 [expr {$xs - $s * 0.145}] [expr {$yd - 0.445}] [expr {$xl + $s * 0.16}] [expr {$yd - 0.215}]
        rect metal1 [expr {$xl - 0.16}] [expr {$yg - 0.16}] [expr {$xl + 0.16}] [expr {$yg + 0.16}]
        via via1 $xl $yg
    }
}

# Dummy unit: both halves tied top to bottom and joined to B's VSS strip in metal3
proc dummy_unit {ax y side} {
    set s $side
    plate dummy_unit_a_$side [expr {$ax + $s * 2.06}] $y $s
    plate dummy_unit_b_$side [expr {$ax + $s * 9.26}] $y $s
    plate_tie [expr {$ax + $s * 2.06}] $y $s
    plate_tie [expr {$ax + $s * 9.26}] $y $s
    rect metal3 [expr {$ax + $s * 4.66}] [expr {$y - 0.4}] [expr {$ax + $s * 8.06}] [expr {$y + 0.4}]
}

# The whole array around (ax, ay): units, fixed plate, ring of dummies, VSS strips and the
# gate lines of the switches down to ay - 27 and below.
proc trim_array {slots ax ay} {
    set row_ys {19.6 15.2 10.8 6.4 -6.4 -10.8 -15.2 -19.6}
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$ay + [lindex $row_ys $r]}]
        foreach u [lindex $slots $r] side {-1 1} {
            if {$u eq "-"} {
                dummy_unit $ax $y $side
            } else {
                trim_unit $u $ax $y $side
            }
        }
    }

    # fixed plate across the spine, bottom plate out to both VSS strips
    mim XC0 6.89 $ax $ay
    rect metal3 [expr {$ax - 15.6}] [expr {$ay - 0.4}] [expr {$ax + 15.6}] [expr {$ay + 0.4}]

    # ring of dummies
    set k 0
    foreach {cx cy} {-15.6 24.0 -9.26 24.0 -2.06 24.0 2.06 24.0 9.26 24.0 15.6 24.0
                     -15.6 -24.0 -9.26 -24.0 -2.06 -24.0 2.06 -24.0 9.26 -24.0 15.6 -24.0
                     -15.6 19.6 -15.6 15.2 -15.6 10.8 -15.6 6.4 -15.6 0.0
                     -15.6 -6.4 -15.6 -10.8 -15.6 -15.2 -15.6 -19.6
                     15.6 19.6 15.6 15.2 15.6 10.8 15.6 6.4 15.6 0.0
                     15.6 -6.4 15.6 -10.8 15.6 -15.2 15.6 -19.6} {
        set side [expr {$cx < 0 ? -1 : 1}]
        plate dummy_ring_$k [expr {$ax + $cx}] [expr {$ay + $cy}] $side
        plate_tie [expr {$ax + $cx}] [expr {$ay + $cy}] $side
        incr k
    }
    foreach cy {24.0 -24.0} {
        rect metal3 [expr {$ax - 15.6}] [expr {$ay + $cy - 0.4}] [expr {$ax + 15.6}] [expr {$ay + $cy + 0.4}]
    }
    foreach s {-1 1} {
        # ring sides and the B plates' strips, all VSS in metal3
        rect metal3 [expr {$ax + $s * 15.2}] [expr {$ay - 24.0}] [expr {$ax + $s * 16.0}] [expr {$ay + 24.0}]
        rect metal3 [expr {$ax + $s * 10.86}] [expr {$ay - 24.0}] [expr {$ax + $s * 12.16}] [expr {$ay + 24.0}]

        # rings of the switches joined in local interconnect, to VSS below the last row
        set xr [expr {$ax + $s * 5.07}]
        rect locali [expr {$xr - 0.085}] [expr {$ay - 22.5}] [expr {$xr + 0.085}] [expr {$ay + 21.45}]
        box [grid [expr {$xr - 0.085}]]um [grid [expr {$ay - 22.285}]]um \
            [grid [expr {$xr + 0.085}]]um [grid [expr {$ay - 22.115}]]um
        paint viali
        rect metal1 [expr {$xr - 0.16}] [expr {$ay - 22.4}] [expr {$xr + 0.16}] [expr {$ay - 22.0}]
        via via1 $xr [expr {$ay - 22.2}]
        rect metal2 [expr {$xr - 0.14}] [expr {$ay - 24.2}] [expr {$xr + 0.14}] [expr {$ay - 22.0}]
        via via2 $xr [expr {$ay - 24.0}]

        # gate lines
        dict for {net x} $::trim_line_x {
            if {$s < 0 && $net eq "CODE0"} continue
            set k [lsearch {RST CODE3 CODE2 CODE1 CODE0} $net]
            set xl [expr {$ax + $s * $x}]
            rect metal2 [expr {$xl - 0.14}] [expr {$ay - 27.2 - 0.8 * $k}] [expr {$xl + 0.14}] [expr {$ay + 21.0}]
        }
    }
}

# Risers, channel tracks and trunks of one cell. Nets in more than one channel, and the
# ports given, get a metal2 trunk at the left edge. Returns the trunks' x and track ys.
proc route_channels {track_y trunk_nets {trunk_origin -1.0}} {
    global channels fixed_tracks
    set uses [dict create]
    dict for {channel risers} $channels {
        foreach net [channel_nets $channel] {dict lappend uses $net $channel}
    }
    foreach track $fixed_tracks {dict lappend uses [lindex $track 0] fixed}
    dict for {net list} $uses {
        if {[llength $list] > 1 && [lsearch -exact $trunk_nets $net] < 0} {lappend trunk_nets $net}
    }
    set trunk_x [dict create]
    set k 0
    foreach net $trunk_nets {
        dict set trunk_x $net [expr {$trunk_origin - 0.7 * $k}]
        incr k
    }
    set trunk_span [dict create]

    dict for {channel risers} $channels {
        foreach net [channel_nets $channel] {
            set ty [dict get $track_y $channel $net]
            set xs {}
            foreach r $risers {
                lassign $r rnet x y from_pin
                if {$rnet ne $net} continue
                lappend xs $x
                if {$from_pin != 0} {via via1 $x $y}
                if {$from_pin == 1} {
                    # metal1 past the via on both ends, along the contact strip
                    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                } elseif {abs($from_pin) == 2} {
                    # The gate contact's metal1 is short of the via's enclosure and of the
                    # minimum area, so it grows away from the diffusion.
                    set sign [expr {$from_pin / 2}]
                    rect metal1 [expr {$x - 0.16}] [expr {$y - $sign * 0.2}] \
                        [expr {$x + 0.16}] [expr {$y + $sign * 0.13}]
                }
                # risers overrun their vias for the end enclosure of metal2
                set direction [expr {$ty > $y ? 1 : -1}]
                set start [expr {$from_pin == 0 ? 0.2 : 0.16}]
                rect metal2 [expr {$x - 0.14}] [expr {$y - $direction * $start}] \
                    [expr {$x + 0.14}] [expr {$ty + $direction * 0.2}]
                via via2 $x $ty
            }
            if {[dict exists $trunk_x $net]} {
                lappend xs [dict get $trunk_x $net]
                dict lappend trunk_span $net $ty
            }
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
        }
    }
    foreach track $fixed_tracks {
        lassign $track net ty x_end
        set x [dict get $trunk_x $net]
        rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.2}] $x_end [expr {$ty + 0.2}]
        dict lappend trunk_span $net $ty
    }

    # trunks
    dict for {net x} $trunk_x {
        set ys [dict get $trunk_span $net]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        if {$top - $bottom < 1.0} {set bottom [expr {$top - 1.0}]}
        rect metal2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $top
        foreach ty $ys {via via2 $x $ty}
    }
    # conflicts between risers of different nets in one channel
    dict for {channel risers} $channels {
        foreach a $risers {
            foreach b $risers {
                if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.41} {
                    puts stderr "riser clash in $channel: $a / $b"
                }
            }
        }
    }

    return [list $trunk_x $trunk_span]
}

# Port labels, on each trunk's free end above its last via, or at a place given as x, y
# and layer
proc label_ports {ports trunk_x trunk_span {places {}}} {
    set index 1
    foreach net $ports {
        if {[dict exists $places $net]} {
            lassign [dict get $places $net] x ty layer
        } else {
            set x [dict get $trunk_x $net]
            set ty [expr {[tcl::mathfunc::max {*}[dict get $trunk_span $net]] + 0.8}]
            set layer metal2
        }
        box [grid [expr {$x - 0.14}]]um [grid [expr {$ty - 0.14}]]um \
            [grid [expr {$x + 0.14}]]um [grid [expr {$ty + 0.14}]]um
        label $net c $layer
        port make $index
        incr index
    }
}

# ---------------------------------------------------------------------------------------
# fb_ramp
# ---------------------------------------------------------------------------------------

proc fb_ramp {} {
    global channels fixed_tracks

    cellname create fb_ramp
    load fb_ramp

    # devices, as {name model w l drain gate source body}

    # Thirteen units, the eight-unit group (A) and the five-unit group (B) interleaved
    # A A B A B A B A B A B A A, with the reference diode beside them and a dummy at each end.
    set unit {pfet_01v8 4 10}
    set units {}
    lappend units [list dummy_unit_left {*}$unit VDDA VDDA VDDA VDDA]
    foreach u {0 1 8 2 9 3 10 4 11 5 12 6 7} {
        set drain [expr {$u < 8 ? "DRAIN8" : "DRAIN5"}]
        lappend units [list XMU$u {*}$unit $drain GATE VDDA VDDA]
    }
    lappend units [list XMD {*}$unit IB DIODEGATE DIODETOP VDDA]
    lappend units [list dummy_unit_right {*}$unit VDDA VDDA VDDA VDDA]

    set pmos {
        {XMENP pfet_01v8 0.42 1 ENB EN VDDA VDDA}
        {XMPARK pfet_01v8 0.42 1 GATE EN VDDA VDDA}
        {XMDS pfet_01v8 1 0.5 DIODETOP ENB VDDA VDDA}
        {XMOE pfet_01v8 0.42 0.5 TAILTOP ENB VDDA VDDA}
        {XMOT pfet_01v8 0.42 2 TAIL OTAOFF TAILTOP VDDA}
        {XMO1 pfet_01v8_lvt 4 4 MIRROR BUFIN TAIL VDDA}
        {XMO2 pfet_01v8_lvt 4 4 BUFOUT BUFFB TAIL VDDA}
        {XMT pfet_01v8 0.42 16 TIMER TIMERGATE VDDA VDDA}
        {XMTF pfet_01v8 0.42 0.5 TIMER DONEB VDDA VDDA}
        {XMI1P pfet_01v8 1 1 DONEB TIMER VDDA VDDA}
        {XMI2P pfet_01v8 0.42 2 DONE DONEB VDDA VDDA}
        {XMI3P pfet_01v8 1 0.5 OTAOFF DONEB VDDA VDDA}
        {XMI4P pfet_01v8 0.42 8 FIRST TIMER VDDA VDDA}
        {XMI5P pfet_01v8 0.42 0.5 SECOND FIRST VDDA VDDA}
        {XMHP pfet_01v8 0.42 0.5 HOLDB HOLD VDDA VDDA}
        {XMNP1 pfet_01v8 0.84 0.5 NOR1 TRIM VDDA VDDA}
        {XMNP2 pfet_01v8 0.84 0.5 FIVEON HOLD NOR1 VDDA}
        {XMFP pfet_01v8 0.42 0.5 FIVEOFF FIVEON VDDA VDDA}
        {XMC8 pfet_01v8_lvt 0.42 1 EIGHT GATE DRAIN8 VDDA}
        {XMC5 pfet_01v8_lvt 0.42 1 FIVE GATE DRAIN5 VDDA}
    }

    set nmos {
        {XMENN nfet_01v8 0.42 1 ENB EN VSS VSS}
        {XMPARKIB nfet_01v8 0.42 1 IB ENB VSS VSS}
        {XMGA nfet_01v8_lvt 0.42 0.15 IB FIRST DIODEGATE VSS}
        {XMGB nfet_01v8_lvt 0.42 0.15 GATE SECOND DIODEGATE VSS}
        {XMSHORT nfet_01v8_lvt 0.42 0.15 IB DONE GATE VSS}
        {XMSIN nfet_01v8_lvt 0.42 0.15 IB DONEB BUFIN VSS}
        {XMSFB nfet_01v8_lvt 0.42 0.15 GATE DONEB BUFFB VSS}
        {XMSOUT nfet_01v8_lvt 0.42 0.15 GATE DONEB BUFOUT VSS}
        {XMTG nfet_01v8_lvt 0.42 0.15 GATE DONEB TIMERGATE VSS}
        {XMO3 nfet_01v8 1 8 MIRROR MIRROR VSS VSS}
        {XMO4 nfet_01v8 1 8 BUFOUT MIRROR VSS VSS}
        {XMOOFF nfet_01v8 0.42 0.5 MIRROR OTAOFF VSS VSS}
        {XMOPD nfet_01v8 0.42 0.5 MIRROR ENB VSS VSS}
        {XMTR nfet_01v8 0.42 0.5 TIMER ENB VSS VSS}
        {XMI1N nfet_01v8 0.42 4 DONEB TIMER VSS VSS}
        {XMI2N nfet_01v8 1 0.5 DONE DONEB VSS VSS}
        {XMI3N nfet_01v8 0.42 2 OTAOFF DONEB VSS VSS}
        {XMI4N nfet_01v8 2 0.5 FIRST TIMER VSS VSS}
        {XMI5N nfet_01v8 0.42 0.5 SECOND FIRST VSS VSS}
        {XMHN nfet_01v8 0.42 0.5 HOLDB HOLD VSS VSS}
        {XMNN1 nfet_01v8 0.42 0.5 FIVEON TRIM VSS VSS}
        {XMNN2 nfet_01v8 0.42 0.5 FIVEON HOLD VSS VSS}
        {XMFN nfet_01v8 0.42 0.5 FIVEOFF FIVEON VSS VSS}
        {XMCL8 nfet_01v8 0.42 1 DRAIN8 VSS VSS VSS}
        {XMCL5 nfet_01v8 0.42 1 DRAIN5 VSS VSS VSS}
    }

    # trim array plan
    # Eight rows of two units, one each side of a RAMP spine down the middle, with the fixed
    # plate across the spine between rows 3 and 4. A unit is its A half (RAMP to TOP) next
    # to the spine, its two switches under the A half's contact strip, and its B half (BOT
    # to VSS) outside. Slot (side, row) mirrors (other side, 7 - row) through the centre, so
    # bits 3, 2 and 1 share the array's centre; bit 0 faces the dummy unit.
    set array_x 50.0
    set slots {
        {3_0 3_1} {2_0 2_1} {1_0 0_0} {3_2 3_3}
        {3_4 3_5} {- 1_1} {2_2 2_3} {3_6 3_7}
    }

    # The steering pairs and the reset switch sit above the spine, their RAMP sides inward,
    # so RAMP stays short.
    set upper_switches {
        {XMSD5 pfet_01v8 1 0.5 VSS FIVEON FIVE VDDA -9.9}
        {XMSD8 pfet_01v8 1 0.5 VSS HOLDB EIGHT VDDA -7.2}
        {XMSA5 pfet_01v8 1 0.5 RAMP FIVEOFF FIVE VDDA -4.5}
        {XMSA8 pfet_01v8 1 0.5 RAMP HOLD EIGHT VDDA -1.8}
        {XMRST nfet_01v8 1 0.15 RAMP RST VSS VSS 4.4}
    }

    # vertical plan, from the top down

    # channel heights need the nets, so the risers are first collected with y = 0 offsets
    set stack {
        {channel units_top} {row units} {channel units_gate}
        {channel pmos_top} {row pmos} {channel pmos_gate}
        {channel nmos_top} {row nmos} {channel nmos_gate}
        {channel upper_gate} {row upper} {channel upper_top}
        {array}
    }
    set rows [dict create units $units pmos $pmos nmos $nmos upper $upper_switches]

    # First pass: count the nets in each channel.
    set channels [dict create]
    dict for {row devices} $rows {
        foreach device $devices {
            lassign $device name model w l d g s b
            foreach n [list $d $s $b] {dict lappend channels ${row}_top [list $n 0 0 1]}
            dict lappend channels ${row}_gate [list $g 0 0 1]
        }
    }

    set y 0.0
    set track_y [dict create]
    set row_y [dict create]
    set array_y 0
    foreach item $stack {
        lassign $item kind name
        switch $kind {
            channel {
                set nets [channel_nets $name]
                set k 0
                foreach net $nets {
                    dict set track_y $name $net [expr {$y - 1.0 - 0.8 * $k}]
                    incr k
                }
                set y [expr {$y - 2.0 - 0.8 * max(0, [llength $nets] - 1)}]
            }
            row {
                set half [row_half_height [dict get $rows $name]]
                dict set row_y $name [expr {$y - $half - 0.4}]
                set y [expr {$y - 2 * $half - 0.8}]
            }
            array {
                # from the RAMP riser above the ring to the gate tracks below it
                set array_y [expr {$y - 28.6}]
                set y [expr {$array_y - 31.0}]
            }
        }
    }

    # Second pass: draw.
    set channels [dict create]
    transistor_row $units 0 [dict get $row_y units] units_top units_gate 1
    transistor_row $pmos 0 [dict get $row_y pmos] pmos_top pmos_gate 1
    transistor_row $nmos 0 [dict get $row_y nmos] nmos_top nmos_gate
    foreach device $upper_switches {
        lassign $device name model w l d g s b x
        transistor $name $model $w $l $d $g $s $b [expr {$array_x + $x}] [dict get $row_y upper] \
            upper_gate upper_top 1
    }
    # one well for the steering pairs
    rect nwell [expr {$array_x - 11.25}] [expr {[dict get $row_y upper] - 1.55}] \
        [expr {$array_x - 0.45}] [expr {[dict get $row_y upper] + 1.55}]

    # trim array
    set ax $array_x
    set ay $array_y
    trim_array $slots $ax $ay

    # RAMP leaves the spine above the ring for its channel.
    rect metal4 [expr {$ax - 0.2}] [expr {$ay - 19.9}] [expr {$ax + 0.2}] [expr {$ay + 27.45}]
    via via3 $ax [expr {$ay + 27.1}]
    rect metal3 [expr {$ax - 0.3}] [expr {$ay + 26.8}] [expr {$ax + 0.3}] [expr {$ay + 28.1}]
    via via2 $ax [expr {$ay + 27.8}]
    riser upper_top RAMP $ax [expr {$ay + 27.8}] 0

    puts "trim array centre: $ax $ay"
    # gate lines of the switches, down past the ring to their tracks
    set k 0
    foreach net {RST CODE3 CODE2 CODE1 CODE0} {
        set ty [expr {$ay - 27.0 - 0.8 * $k}]
        set x [dict get $::trim_line_x $net]
        via via2 [expr {$ax + $x}] $ty
        if {$net ne "CODE0"} {via via2 [expr {$ax - $x}] $ty}
        lappend fixed_tracks [list $net $ty [expr {$ax + $x + 0.2}]]
        incr k
    }
    lappend fixed_tracks [list VSS [expr {$ay - 24.0}] [expr {$ax - 15.6}]]

    # timer and bias capacitors left of the array, bottom plates on a VSS track below
    foreach {name side cx net top_y} [list XCT 4 -27.0 TIMER 10.5 XCIB 7 -36.0 IB 9.5] {
        set x [expr {$ax + $cx}]
        set y [expr {$ay + 4.0}]
        mim $name $side $x $y
        rect metal3 [expr {$x - $side / 2.0 - 0.2}] [expr {$ay - 2.2}] \
            [expr {$x + $side / 2.0 + 1.66}] $y
        rect metal4 [expr {$x - 0.3}] [expr {$y + $side / 2.0 - 0.5}] \
            [expr {$x + 0.3}] [expr {$ay + $top_y + 0.2}]
        rect metal3 [expr {$x - 0.3}] [expr {$ay + $top_y - 0.2}] \
            [expr {$x + 0.3}] [expr {$ay + $top_y + 0.2}]
        via via3 $x [expr {$ay + $top_y}]
        lappend fixed_tracks [list $net [expr {$ay + $top_y}] [expr {$x + 0.3}]]
    }
    lappend fixed_tracks [list VSS [expr {$ay - 2.0}] [expr {$ax - 27.0}]]

    # risers, tracks and trunks
    lassign [route_channels $track_y {VDDA VSS IB EN RST TRIM HOLD CODE0 CODE1 CODE2 CODE3}] trunk_x trunk_span
    label_ports {VDDA VSS IB EN RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 RAMP} $trunk_x $trunk_span \
        [list RAMP [list $ax [expr {$ay + 28.6}] metal2]]
    set ::trunks(fb_ramp) [list $trunk_x $trunk_span]
    set ::ramp_spine [list $ax $ay]

    select top cell
    puts "fb_ramp: [box size]"
}

# ---------------------------------------------------------------------------------------
# stacked rows
# ---------------------------------------------------------------------------------------

# Rows of transistors packed from x0, from y0 down, each between a channel above (sources,
# drains, wells) and one below (gates), or the other way round for rows named in flipped.
# Rows named in wells share one nwell. Extra lists nets that other risers bring into a
# channel. Returns the tracks' ys and the y below.
proc stack_rows {order rows wells {x0 0.0} {y0 0.0} {extra {}} {flipped {}}} {
    global channels
    set channels [dict create]
    dict for {channel nets} $extra {
        foreach n $nets {dict lappend channels $channel [list $n 0 0 0]}
    }
    foreach name $order {
        foreach device [dict get $rows $name] {
            lassign $device dname model w l d g s b
            foreach n [list $d $s $b] {dict lappend channels ${name}_top [list $n 0 0 1]}
            dict lappend channels ${name}_gate [list $g 0 0 1]
        }
    }
    set y $y0
    set track_y [dict create]
    set row_y [dict create]
    foreach name $order {
        set parts [expr {[lsearch $flipped $name] >= 0 ? {gate row top} : {top row gate}}]
        foreach part $parts {
            if {$part eq "row"} {
                set half [row_half_height [dict get $rows $name]]
                dict set row_y $name [expr {$y - $half - 0.4}]
                set y [expr {$y - 2 * $half - 0.8}]
                continue
            }
            set channel ${name}_$part
            set nets [channel_nets $channel]
            set k 0
            foreach net $nets {
                dict set track_y $channel $net [expr {$y - 1.0 - 0.8 * $k}]
                incr k
            }
            set y [expr {$y - 2.0 - 0.8 * max(0, [llength $nets] - 1)}]
        }
    }
    set channels [dict create]
    foreach name $order {
        if {[lsearch $flipped $name] >= 0} {
            transistor_row [dict get $rows $name] $x0 [dict get $row_y $name] ${name}_gate ${name}_top \
                [expr {[lsearch $wells $name] >= 0}] 1
        } else {
            transistor_row [dict get $rows $name] $x0 [dict get $row_y $name] ${name}_top ${name}_gate \
                [expr {[lsearch $wells $name] >= 0}]
        }
    }
    return [list $track_y $y]
}

# ---------------------------------------------------------------------------------------
# fb_comparator
# ---------------------------------------------------------------------------------------

# Three rows: the input pair between dummies, the other PMOS with the tail mirror first,
# the NMOS with the matched 1 x 1 um units first. Each input device is drawn as its two
# fingers apart, B A A B, so the pair shares one centroid and INP's gates lie together.
# INP has no trunk: the core brings RAMP down onto its short track above them.
proc fb_comparator {} {
    global channels fixed_tracks
    set fixed_tracks {}
    cellname create fb_comparator
    load fb_comparator

    set pair {
        {dummy_pair_left pfet_01v8_lvt 6 5 VDDA VDDA VDDA VDDA}
        {XMPB_1 pfet_01v8_lvt 6 5 db INN tail VDDA}
        {XMPA_1 pfet_01v8_lvt 6 5 da INP tail VDDA}
        {XMPA_2 pfet_01v8_lvt 6 5 da INP tail VDDA}
        {XMPB_2 pfet_01v8_lvt 6 5 db INN tail VDDA}
        {dummy_pair_right pfet_01v8_lvt 6 5 VDDA VDDA VDDA VDDA}
    }
    set pmos {
        {XMTA pfet_01v8 2 4 tail IB VDDA VDDA}
        {XMB pfet_01v8 2 4 IB IB VDDA VDDA}
        {XMTB pfet_01v8 2 4 tail IB VDDA VDDA}
        {XM15A pfet_01v8 0.42 1.5 x pa VDDA VDDA}
        {XM4 pfet_01v8 0.42 1.5 pa pa VDDA VDDA}
        {XM15B pfet_01v8 0.42 1.5 x pa VDDA VDDA}
        {XM13S pfet_01v8 0.84 0.5 ys RST VDDA VDDA}
        {XM13 pfet_01v8_lvt 0.42 1 OUT x ys VDDA}
        {XMRX pfet_01v8 0.42 0.18 x rstb VDDA VDDA}
        {XMIP pfet_01v8 0.42 0.5 rstb RST VDDA VDDA}
        {XMPDB pfet_01v8 0.42 0.5 IB EN VDDA VDDA}
        {XMPDX pfet_01v8 0.42 0.5 x EN VDDA VDDA}
        {XMENP pfet_01v8 0.42 4 enb EN VDDA VDDA}
    }
    set nmos {
        {dummy_unit_left nfet_01v8 1 1 VSS VSS VSS VSS}
        {XM16B nfet_01v8 1 1 pa da pas VSS}
        {XM16A nfet_01v8 1 1 pas da VSS VSS}
        {XMDA nfet_01v8 1 1 da da VSS VSS}
        {XMDB nfet_01v8 1 1 db db VSS VSS}
        {XM7 nfet_01v8 1 1 x db VSS VSS}
        {dummy_unit_right nfet_01v8 1 1 VSS VSS VSS VSS}
        {XM12A nfet_01v8 0.42 1 OUT da os1 VSS}
        {XM12B nfet_01v8 0.42 1 os1 da os2 VSS}
        {XM12C nfet_01v8 0.42 1 os2 da VSS VSS}
        {XMFA nfet_01v8 0.42 0.5 x OUT xf VSS}
        {XMFB nfet_01v8 0.42 0.15 xf rstb VSS VSS}
        {XMEQ nfet_01v8 0.42 0.5 da RST db VSS}
        {XMRYA nfet_01v8 0.42 0.5 OUT RST ry VSS}
        {XMRYB nfet_01v8 0.42 0.15 ry x VSS VSS}
        {XMIN nfet_01v8 0.42 0.5 rstb RST VSS VSS}
        {XMPDO nfet_01v8 0.42 0.5 OUT enb VSS VSS}
        {XMENN nfet_01v8 0.42 4 enb EN VSS VSS}
    }
    set rows [dict create pair $pair pmos $pmos nmos $nmos]
    # The pair is turned over, so its gates meet RAMP on the cell's top track, INP's, with
    # an empty track between it and INN's.
    set extra [dict create pair_gate {INP spacer INN}]
    lassign [stack_rows {pair pmos nmos} $rows {pair pmos} 0.0 0.0 $extra {pair}] track_y bottom

    # midway between XMPA_1 and XMPA_2
    set inp_x [expr {3.3 + 2.5 * 7.2}]
    set inp_y [dict get $track_y pair_gate INP]
    set ports {VDDA VSS INP INN RST IB EN OUT}
    lassign [route_channels $track_y {INN VDDA VSS RST IB EN OUT}] trunk_x trunk_span
    label_ports $ports $trunk_x $trunk_span [list INP [list $inp_x $inp_y metal3]]
    set ::cmp_inp [list $inp_x $inp_y]
    set ::trunks(fb_comparator) [list $trunk_x $trunk_span]

    select top cell
    puts "fb_comparator: [box size]"
}

# ---------------------------------------------------------------------------------------
# fb_pwm_core
# ---------------------------------------------------------------------------------------

# Place a subcell with its own origin at (x, y)
proc place_cell {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# fb_comparator below the ramp's spine, so RAMP runs straight down onto the comparator's
# INP track. Below both, the target select and its capacitor, whose channel also joins
# the subcells' trunks; the core's ports are labelled on its own trunks at the left.
proc fb_pwm_core {} {
    global channels fixed_tracks
    set fixed_tracks {}
    cellname create fb_pwm_core
    load fb_pwm_core

    lassign $::ramp_spine ax ay
    lassign $::trunks(fb_ramp) ramp_x ramp_span
    lassign $::trunks(fb_comparator) cmp_x cmp_span
    lassign $::cmp_inp inp_x inp_y
    set cmp_origin_x [expr {$ax - $inp_x}]
    set cmp_origin_y [expr {$ay - 31.5}]
    place_cell fb_ramp XRAMP 0 0
    place_cell fb_comparator XCMP $cmp_origin_x $cmp_origin_y

    # RAMP straight down the spine onto the comparator's INP track
    set inp_y [expr {$cmp_origin_y + $inp_y}]
    rect metal4 [expr {$ax - 0.2}] [expr {$inp_y - 0.3}] [expr {$ax + 0.2}] [expr {$ay - 19.5}]
    via via3 $ax $inp_y

    # the subcells' trunks down into the first channel, under the core's names
    set risers {}
    dict for {net name} {VDDA VDDA VSS VSS IB IB_RAMP EN EN RST RST TRIM TRIM HOLD HOLD
                         CODE0 CODE0 CODE1 CODE1 CODE2 CODE2 CODE3 CODE3} {
        set bottom [tcl::mathfunc::min {*}[dict get $ramp_span $net]]
        lappend risers [list $name [dict get $ramp_x $net] $bottom]
    }
    dict for {net name} {VDDA VDDA VSS VSS INN TARGET RST RST IB IB_CMP EN EN OUT CMP} {
        set bottom [expr {$cmp_origin_y + [tcl::mathfunc::min {*}[dict get $cmp_span $net]]}]
        lappend risers [list $name [expr {$cmp_origin_x + [dict get $cmp_x $net]}] $bottom]
    }

    # target select, PMOS above NMOS
    set select_p {
        {XMTP pfet_01v8 0.42 0.5 TRIMB TRIM VDDA VDDA}
        {XMVCP pfet_01v8_lvt 0.42 0.35 VC TRIM TARGET VDDA}
        {XMREFP pfet_01v8_lvt 0.42 0.35 VREF TRIMB TARGET VDDA}
    }
    set select_n {
        {XMTN nfet_01v8 0.42 0.5 TRIMB TRIM VSS VSS}
        {XMVCN nfet_01v8_lvt 0.42 0.35 VC TRIMB TARGET VSS}
        {XMREFN nfet_01v8_lvt 0.42 0.35 VREF TRIM TARGET VSS}
    }
    set select_x [expr {$ax + 20.0}]
    set top_y [expr {$cmp_origin_y - 62.0}]
    set extra [dict create select_p_top [concat [lmap r $risers {lindex $r 0}] TARGET VSS]]
    lassign [stack_rows {select_p select_n} [dict create select_p $select_p select_n $select_n] \
        {select_p} $select_x $top_y $extra] track_y bottom
    foreach r $risers {
        lassign $r net x y
        riser select_p_top $net $x [expr {$y + 0.05}] 0
    }

    # target capacitor below the select, top plate up to the first channel on metal4
    set cx [expr {$select_x + 40.0}]
    set cy [expr {$bottom - 14.0}]
    mim XCTARGET 22 $cx $cy
    rect metal4 [expr {$cx - 0.3}] [expr {$cy + 10.5}] [expr {$cx + 0.3}] [expr {$cy + 13.7}]
    via via3 $cx [expr {$cy + 13.4}]
    rect metal3 [expr {$cx - 0.3}] [expr {$cy + 13.1}] [expr {$cx + 0.3}] [expr {$cy + 14.3}]
    via via2 $cx [expr {$cy + 14.0}]
    riser select_p_top TARGET $cx [expr {$cy + 14.0}] 0
    # bottom plate to VSS beside the top plate's strip
    via via2 [expr {$cx + 11.6}] $cy
    riser select_p_top VSS [expr {$cx + 11.6}] $cy 0

    set origin [expr {[tcl::mathfunc::min {*}[dict values $ramp_x]] - 3.0}]
    set ports {VDDA VSS IB_RAMP IB_CMP RST TRIM HOLD CODE0 CODE1 CODE2 CODE3 VC VREF EN CMP}
    lassign [route_channels $track_y $ports $origin] trunk_x trunk_span
    label_ports $ports $trunk_x $trunk_span

    select top cell
    puts "fb_pwm_core: [box size]"
}

fb_ramp
gds write $output_dir/fb_ramp.gds
fb_comparator
gds write $output_dir/fb_comparator.gds
fb_pwm_core
gds write $output_dir/fb_pwm_core.gds
quit -noprompt
