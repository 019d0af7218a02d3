# Dapwing core: the six leaf cells from the kit's device generators, then lna_core
# Run from build/layout (make layout), which it fills with the .mag files and lna_core.gds.

# drawing helpers shared by every cell, coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal levels from..to (0 = locali .. 5 = metal5) on one rectangle, with the vias between
# inset by 0.1 um and via4 by 0.35 um, or all of them by one inset given.
proc stack {from to x1 y1 x2 y2 {inset {0.1 0.1 0.1 0.1 0.35}}} {
    set metals {locali metal1 metal2 metal3 metal4 metal5}
    set vias {viali via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set d [lindex $inset [expr {min($level, [llength $inset] - 1)}]]
        rect [lindex $vias $level] [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# a port on labelled metal, numbered in the order the pins are drawn
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One device from the kit's generators with the lower-left corner of its bounding box on
# (x, y), or its centre with -centre. -rotate turns it first. The options come before the
# generator's parameters. Returns the centre of the bounding box.
proc place {device name x y args} {
    set centre 0
    set rotation 0
    while {[string index [lindex $args 0] 0] eq "-"} {
        set args [lassign $args option]
        switch -- $option {
            -centre {set centre 1}
            -rotate {set args [lassign $args rotation]}
            default {error "place: unknown option $option"}
        }
    }

    # The box is read in internal units (5 nm), whatever units the caller has set.
    set saved [units]
    units internal
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    lassign [select bbox] x1 y1 x2 y2
    if {$centre} {
        set ax [expr {($x1 + $x2) / 2.0}]
        set ay [expr {($y1 + $y2) / 2.0}]
    } else {
        set ax $x1
        set ay $y1
    }
    set dx [expr {round($x * 200 - $ax) / 200.0}]
    set dy [expr {round($y * 200 - $ay) / 200.0}]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    lassign [select bbox] x1 y1 x2 y2
    select clear
    units {*}$saved
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# lna_stage1 and lna_bias

namespace eval stage1_bias {
    # D1 tuning MIM side, re-centred on the extracted cell. Ct11 grows up and to the
    # right from a fixed corner; above about 18.4 um the VDD line from Rq1 runs under it.
    variable ct11_side 12.8

    # A square MIM with its bottom plate centred on (x, y). The generator draws the
    # capacitor itself 0.73 um left of the plate's centre, which stage1 allows for.
    proc mim {name side x y} {
        place cap_mim_m3_1 $name $x $y -centre w $side l $side
    }

    # Finger pitch of the generator's multi-finger NMOS at L = 0.15; source/drain
    # stripe k (0..nf) sits at x + (k - nf/2) * pitch.
    proc pitch {l} {expr {$l + 0.33}}

    proc stripe_x {x nf l k} {
        expr {$x + ($k - $nf / 2.0) * [pitch $l]}
    }

    # via1 on every other source/drain stripe, parity 0 from the outer left stripe
    proc stripe_vias {x nf l parity y1 y2} {
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xs [stripe_x $x $nf $l $k]
            rect metal1 [expr {$xs - 0.13}] [expr {$y1 - 0.06}] [expr {$xs + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        }
    }

    # Gate bars at both ends of the fingers. The generator contacts short fingers at
    # alternate ends; with one row of contacts a poly bar joins every finger end, with
    # two rows (second_contacts) every finger end has its own contact. The met1 bars
    # leave the ring to the left, right or both sides.
    proc gate_bars {x y w l nf sides {ring ""} {rows 1}} {
        set half [expr {($nf - 1) / 2.0 * [pitch $l] + $l / 2.0}]
        if {$ring eq ""} {set ring [expr {($nf - 1) / 2.0 * [pitch $l] + 0.81}]}
        set outer [expr {$rows == 1 ? 0.53 : 1.03}]
        foreach sign {1 -1} {
            set p1 [expr {$y + $sign * ($w / 2.0 + 0.11)}]
            set p2 [expr {$y + $sign * ($w / 2.0 + 0.44)}]
            set m1 [expr {$y + $sign * ($w / 2.0 + 0.14)}]
            set m2 [expr {$y + $sign * ($w / 2.0 + $outer)}]
            if {$rows == 1} {
                rect poly [expr {$x - $half}] [expr {min($p1, $p2)}] \
                    [expr {$x + $half}] [expr {max($p1, $p2)}]
            }
            set left [expr {$x - $half - 0.05}]
            set right [expr {$x + $half + 0.05}]
            if {"left" in $sides} {set left [expr {$x - $ring - 0.6}]}
            if {"right" in $sides} {set right [expr {$x + $ring + 0.6}]}
            rect metal1 $left [expr {min($m1, $m2)}] $right [expr {max($m1, $m2)}]
        }
        set top [expr {$y + $w / 2.0 + $outer}]
        set bottom [expr {$y - $w / 2.0 - $outer}]
        if {"left" in $sides} {
            rect metal1 [expr {$x - $ring - 1.21}] $bottom [expr {$x - $ring - 0.41}] $top
        }
        if {"right" in $sides} {
            rect metal1 [expr {$x + $ring + 0.41}] $bottom [expr {$x + $ring + 1.21}] $top
        }
    }

    # second row of gate contacts, further out, on the fingers the generator left
    # uncontacted at that end (even fingers at the top, odd ones at the bottom)
    proc second_contacts {x y w l nf} {
        for {set i 0} {$i < $nf} {incr i} {
            set xf [expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l]}]
            set sign [expr {$i % 2 == 0 ? 1 : -1}]
            set edge [expr {$y + $sign * $w / 2.0}]
            foreach {layer half a b} {poly 0.075 0 0.75 poly 0.165 0.70 1.03 \
                    polycont 0.085 0.78 0.95 locali 0.165 0.78 0.95 viali 0.085 0.78 0.95} {
                set y1 [expr {$edge + $sign * $a}]
                set y2 [expr {$edge + $sign * $b}]
                rect $layer [expr {$xf - $half}] [expr {min($y1, $y2)}] \
                    [expr {$xf + $half}] [expr {max($y1, $y2)}]
            }
        }
    }

    # p-tap strip on VSS, along its longer side, with or without met1 over it
    # (met1 kept inset from the ends of a horizontal strip)
    proc tap {x1 y1 x2 y2 {metal 1} {inset 0}} {
        rect psubdiff $x1 $y1 $x2 $y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$x2 - $x1 > $y2 - $y1} {
            set strip [list [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]]
            set cover [list $x1 [expr {$cy - 0.2}] $x2 [expr {$cy + 0.2}]]
            set top [list [expr {$x1 + $inset}] [expr {$cy - 0.25}] [expr {$x2 - $inset}] [expr {$cy + 0.25}]]
            set cut [list [expr {$x1 + 0.2 + $inset}] [expr {$cy - 0.085}] [expr {$x2 - 0.2 - $inset}] [expr {$cy + 0.085}]]
        } else {
            set strip [list [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]]
            set cover [list [expr {$cx - 0.2}] $y1 [expr {$cx + 0.2}] $y2]
            set top [list [expr {$cx - 0.25}] $y1 [expr {$cx + 0.25}] $y2]
            set cut $strip
        }
        rect locali {*}$cover
        rect psc {*}$strip
        if {$metal} {
            rect metal1 {*}$top
            rect viali {*}$cut
        }
    }

    # the ring's bottom side widened for via1 onto a met2 line below
    proc ring_tap {x y w l nf} {
        set reach [expr {($nf - 1) / 2.0 * [pitch $l]}]
        set bottom [expr {$y - $w / 2.0 - 0.90}]
        rect metal1 [expr {$x - $reach}] [expr {$bottom - 1.1}] [expr {$x + $reach}] $bottom
        rect via1 [expr {$x - $reach + 0.1}] [expr {$bottom - 1.0}] \
            [expr {$x + $reach - 0.1}] [expr {$bottom - 0.4}]
    }

    proc stage1 {} {
        variable ct11_side

        load lna_stage1 -silent
        box 0 0 0 0

        # rows: devices along the bottom (y 0 to 24), MIMs above
        set my 9.0
        set m1x 76.0
        set m2x 96.2
        set cin_y 39.7
        set ccas_y 36.7
        set ccas1_x 112.93
        set ccas2_x 138.79
        set ct11_x [expr {151.105 + $ct11_side / 2.0}]
        set ct11_y [expr {1.605 + $ct11_side / 2.0}]
        set top 60.0

        # devices
        place nfet_01v8_lvt xM1 $m1x $my -centre w 5 l 0.15 nf 48 guard 0
        place nfet_01v8 xM2 $m2x $my -centre \
            w 5 l 0.15 nf 24 guard 1 viagt 100 viagb 100
        foreach name {xCin1 xCin2 xCin3} x {15.93 47.79 79.65} {
            mim $name 30 $x $cin_y
        }
        mim xCex1 12 53.0 7.7
        mim xCcas1 24 $ccas1_x $ccas_y
        mim xCcas2 24 $ccas2_x $ccas_y
        mim xCt11 $ct11_side $ct11_x $ct11_y
        place res_high_po_0p35 xRb1 73.0 18.5 -centre -rotate 90 l 9 guard 0
        place res_high_po_2p85 xRq1 146.5 16.5 -centre l 5.8 guard 0

        # M1: sources on even stripes (S1), drains on odd stripes (X)
        second_contacts $m1x $my 5 0.15 48
        gate_bars $m1x $my 5 0.15 48 {left right} 12.4 2
        tap [expr {$m1x - 12.8}] [expr {$my + 3.7}] [expr {$m1x + 12.8}] [expr {$my + 4.5}] 1 0.4
        tap [expr {$m1x - 12.8}] [expr {$my - 4.5}] [expr {$m1x + 12.8}] [expr {$my - 3.7}] 1 0.4
        tap [expr {$m1x - 12.8}] [expr {$my - 4.5}] [expr {$m1x - 12.0}] [expr {$my + 4.5}] 0
        tap [expr {$m1x + 12.0}] [expr {$my - 4.5}] [expr {$m1x + 12.8}] [expr {$my + 4.5}] 0
        stripe_vias $m1x 48 0.15 0 [expr {$my - 2.2}] [expr {$my - 0.3}]
        stripe_vias $m1x 48 0.15 1 [expr {$my + 0.3}] [expr {$my + 2.2}]
        stack 2 3 [expr {$m1x - 11.7}] [expr {$my - 2.3}] [expr {$m1x + 11.7}] [expr {$my - 0.2}]

        # M2: sources on even stripes (X), drains on odd stripes (D1)
        gate_bars $m2x $my 5 0.15 24 {right}
        stripe_vias $m2x 24 0.15 0 [expr {$my + 0.3}] [expr {$my + 2.2}]
        stripe_vias $m2x 24 0.15 1 [expr {$my - 2.2}] [expr {$my - 0.3}]
        stack 2 3 [expr {$m2x - 5.9}] [expr {$my - 2.3}] [expr {$m2x + 5.9}] [expr {$my - 0.2}]

        # X, M1 drain to M2 source
        stack 2 3 [expr {$m1x - 11.7}] [expr {$my + 0.2}] [expr {$m2x + 5.9}] [expr {$my + 2.3}]

        # GATE: M1 gate bars, Cex1 top plate, Cin bottom plates, Rb1
        set gate_x [expr {$m1x - 12.4 - 1.21}]
        rect metal1 $gate_x [expr {$my + 2.5}] [expr {$gate_x + 0.8}] 14.4
        stack 1 3 [expr {$gate_x - 0.1}] 13.1 [expr {$gate_x + 0.9}] 14.5
        rect metal3 60.5 12.9 64.0 15.2
        rect metal3 47.5 15.1 64.0 24.6
        rect metal4 47.0 13.0 57.0 16.8
        rect via3 48.0 15.5 56.0 16.5
        rect metal3 63.0 17.6 68.4 19.4
        stack 1 3 66.5 18 68.5 19

        # Each net from here on ends at its pin, in the schematic's port order.

        # G1: Cin top plates joined above the row, out at the left edge
        foreach x {15.93 47.79 79.65} {
            rect metal4 [expr {$x - 15.0}] 54.0 [expr {$x + 13.5}] 55.9
        }
        rect metal4 0 55.4 94.0 59.4
        pin G1 metal4 0 55.4 2.0 59.4

        # S1: M1 sources, Cex1 bottom plate, the left edge
        rect metal3 59.5 3.0 [expr {$m1x - 11.5}] [expr {$my - 0.2}]
        rect metal3 0 1.5 46.5 7.5
        pin S1 metal3 0 1.5 2.0 7.5

        # D1: M2 drains to Rq1, Ct11 top plate and the bottom edge
        rect metal3 [expr {$m2x + 5.5}] 3.0 148.0 [expr {$my - 0.2}]
        stack 3 4 140.9 3.1 144.6 8.7
        rect metal4 141.0 3.0 151.0 8.8
        rect metal3 145.1 3.0 147.9 13.5
        stack 1 3 145.1 11.6 147.9 13.6
        set plate_right [expr {$ct11_x + $ct11_side / 2.0 - 0.925}]
        pin D1 metal4 [expr {$plate_right - 8.0}] 0 [expr {$plate_right - 2.0}] 2.5

        # VB1: Rb1 to the top edge between Cin3 and Ccas1
        stack 1 2 77.5 18 79.5 19
        rect metal2 77.6 18.1 98.3 18.9
        rect metal2 97.5 18.1 98.3 $top
        pin VB1 metal2 96.9 [expr {$top - 2}] 98.9 $top

        # VCAS: M2 gate to the Ccas top plates and the top edge
        set vcas_x [expr {$m2x + 6.33 + 0.41}]
        rect metal1 $vcas_x [expr {$my + 2.5}] [expr {$vcas_x + 0.8}] 14.2
        stack 1 4 [expr {$vcas_x - 0.1}] 12.9 [expr {$vcas_x + 0.9}] 14.3
        rect metal4 [expr {$vcas_x - 0.3}] 13.0 [expr {$vcas_x + 1.1}] 25.5
        foreach x [list $ccas1_x $ccas2_x] {
            rect metal4 [expr {$x - 12.0}] 48.3 [expr {$x + 10.5}] 50.3
        }
        rect metal4 101.0 49.3 147.0 51.3
        rect metal4 112.0 51.3 115.0 $top
        pin VCAS metal4 112.0 [expr {$top - 2}] 115.0 $top

        # VDD: Ct11 bottom plate and Rq1 to the top edge
        set ct11_right [expr {$ct11_x + $ct11_side / 2.0 + 0.93}]
        rect metal3 [expr {$ct11_right - 0.5}] [expr {$ct11_y - $ct11_side / 2.0 - 0.2}] \
            [expr {$ct11_right + 2.7}] $top
        stack 1 2 145.1 19.4 147.9 21.4
        rect metal2 145.2 20.3 [expr {$ct11_right + 2.5}] 21.3
        stack 2 3 [expr {$ct11_right + 0.1}] 20.2 [expr {$ct11_right + 2.6}] 21.4
        pin VDD metal3 $ct11_right [expr {$top - 2}] [expr {$ct11_right + 2.7}] $top

        # VSS: rings, Ccas bottom plates, the top edge
        rect via1 [expr {$m1x - 11.0}] [expr {$my - 4.23}] [expr {$m1x + 11.0}] [expr {$my - 3.97}]
        ring_tap $m2x $my 5 0.15 24
        rect metal2 [expr {$m1x - 11.3}] 4.4 106.0 5.3
        rect metal2 105.0 4.4 106.0 22.6
        stack 2 3 104.9 21.5 106.1 22.7
        rect metal3 104.6 21.4 106.4 24.7
        rect metal3 147.5 48.9 151.72 $top
        pin VSS metal3 148.0 [expr {$top - 2}] 151.72 $top
    }

    # small vias centred on (x, y): via1 from met1 to met2, via2 from met2 to met3
    proc via1_at {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2_at {x y} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc riser {x y1 y2} {
        rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    }

    # met2 riser at x from y1 to a met3 track at y2
    proc drop {x y1 y2} {
        riser $x $y1 $y2
        via2_at $x $y2
    }

    proc track {y x1 x2} {
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }

    proc rail {y x1 x2} {
        tap $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    }

    # Single-finger NMOS with its diffusion from yb to yb + w, source stripe on the
    # left. The generator's gate pads alone are under the met1 minimum area, so both
    # get a little more met1 away from the diffusion.
    proc nmos {name device x yb w l} {
        place $device $name $x [expr {$yb + $w / 2.0}] -centre w $w l $l nf 1 guard 0
        set pad [expr {max(0.145, $l / 2.0 - 0.02)}]
        rect metal1 [expr {$x - $pad}] [expr {$yb + $w + 0.16}] [expr {$x + $pad}] [expr {$yb + $w + 0.47}]
        rect metal1 [expr {$x - $pad}] [expr {$yb - 0.47}] [expr {$x + $pad}] [expr {$yb - 0.16}]
    }

    proc side {l} {expr {($l + 0.29) / 2.0}}

    # gate pad met1 of a single finger, top or bottom
    proc pad_y {yb w which} {
        if {$which eq "top"} {
            return [list [expr {$yb + $w + 0.16}] [expr {$yb + $w + 0.39}]]
        }
        return [list [expr {$yb - 0.39}] [expr {$yb - 0.16}]]
    }

    # gate pad joined on met1 to a via1 at x + offset, met2 from there to a track
    proc gate_drop {x yb w which offset track_y} {
        lassign [pad_y $yb $w $which] y1 y2
        set xv [expr {$x + $offset}]
        rect metal1 [expr {min($x, $xv)}] $y1 [expr {max($x, $xv)}] $y2
        set yv [expr {($y1 + $y2) / 2.0}]
        via1_at $xv $yv
        drop $xv $yv $track_y
    }

    # drain stripe joined on met1 to the top gate pad
    proc diode {x yb w l} {
        set d [expr {$x + [side $l]}]
        rect metal1 [expr {$x + 0.05}] [expr {$yb + $w - 0.3}] [expr {$d + 0.115}] [expr {$yb + $w + 0.39}]
    }

    # dummy: gate, source and drain joined at the bottom and taken down to a rail
    proc dummy {x yb l rail_y} {
        set s [expr {[side $l] + 0.115}]
        rect metal1 [expr {$x - $s}] $rail_y [expr {$x + $s}] [expr {$yb + 0.3}]
    }

    # PMOS in one row: sources (even stripes) to a VDD met2 line above, drains
    # (odd stripes) on a met2 strap below, both gate pad rows on met1 bars
    proc pmos_strap {x y nf} {
        set pitch 0.64
        set reach [expr {$nf / 2.0 * $pitch + 0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == 0} {
                set y1 [expr {$y + 0.25}]
                set y2 [expr {$y + 1.0}]
            } else {
                set y1 [expr {$y - 1.0}]
                set y2 [expr {$y - 0.25}]
            }
            rect metal1 [expr {$xs - 0.13}] [expr {$y1 - 0.06}] [expr {$xs + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        }
        rect metal2 [expr {$x - $reach}] [expr {$y + 0.19}] [expr {$x + $reach}] [expr {$y + 3.4}]
        rect metal2 [expr {$x - $reach}] [expr {$y - 1.06}] [expr {$x + $reach}] [expr {$y - 0.19}]
        set ring [expr {$y + 1.25 + 0.715}]
        rect via1 [expr {$x - 0.9}] [expr {$ring + 0.35}] [expr {$x + 0.9}] [expr {$ring + 0.75}]
    }

    proc bias {} {
        load lna_bias -silent
        box 0 0 0 0

        # rows, bottom to top: VSS rail, degeneration legs, VSS rail, mirror legs,
        # cascodes and switches, bias tracks, PMOS
        set rail_a 1.2
        set yb 3.0
        set jog_low 9.0
        set rail_b 10.2
        set yl 11.4
        set jog_high 18.5
        set rail_c 19.0
        set yu 20.6
        set yp 48.0
        set right 51.5
        foreach {net y} {IREF_I 27.5 HG 29.9 HGB 32.3 VCASM 34.7 VB3M 37.1 VB2M 39.5 VB1M 41.9 PG 44.3} {
            set t($net) $y
        }

        # mirror legs, each row with a dummy at both ends
        set lvt nfet_01v8_lvt
        set svt nfet_01v8
        nmos xDL1 $lvt 6.0 $yl 5 0.15
        nmos xMb1 $lvt 8.0 $yl 5 0.15
        nmos xDL2 $lvt 10.0 $yl 5 0.15
        nmos xDL3 $svt 12.5 $yl 2.5 0.15
        nmos xMb3 $svt 14.5 $yl 2.5 0.15
        nmos xDL4 $svt 16.5 $yl 2.5 0.15
        nmos xDL5 $svt 19.0 $yl 1.25 0.15
        nmos xMb2a $svt 21.0 $yl 1.25 0.15
        nmos xMb2b $svt 23.0 $yl 1.25 0.15
        nmos xMb2c $svt 25.0 $yl 1.25 0.15
        nmos xDL6 $svt 27.0 $yl 1.25 0.15
        foreach x {6.0 10.0} {dummy $x $yl 0.15 $rail_b}
        foreach x {12.5 16.5 19.0 27.0} {dummy $x $yl 0.15 $rail_b}

        # degeneration copies of the footers, gates on VDD
        nmos xMr3 $svt 14.5 $yb 3.75 0.15
        nmos xMr2a $svt 21.0 $yb 5 0.15
        nmos xMr2b $svt 23.0 $yb 5 0.15
        nmos xMr2c $svt 25.0 $yb 5 0.15

        # cascode and switches
        nmos xMcr $svt 8.0 $yu 2.5 0.15
        nmos xMsb $svt 23.0 $yu 5 0.15
        nmos xMsc $svt 25.0 $yu 5 0.15
        nmos xMc1 $svt 30.5 $yu 6 0.15

        # cascode bias diode, reference, sink and HG inverter
        place $lvt xMc2 30.5 [expr {$yl + 3.0}] -centre w 6 l 0.15 nf 2 guard 0
        place $svt xMref 34.5 [expr {$yl + 2.0}] -centre w 4 l 1 nf 2 guard 0
        nmos xMsink $svt 38.0 $yl 4 1
        nmos xMhgn $svt 40.5 $yl 0.42 0.15

        # PMOS row on a common gate line PG, rings shared
        set x 6.0
        foreach {name nf} {xMpd 4 xMp1 8 xMp2 14 xMp3 8 xMpc 20} {
            set half [expr {($nf - 1) / 2.0 * 0.64 + 0.89}]
            set x [expr {$x + $half}]
            set pmos_x($name) $x
            place pfet_01v8 $name $x $yp -centre \
                w 2.5 l 0.35 nf $nf guard 1
            pmos_strap $x $yp $nf
            set x [expr {$x + $half}]
        }
        set hgp_x [expr {$x + 0.265 + 1.4 + 1.055}]
        place pfet_01v8 xMhgp $hgp_x $yp -centre w 0.84 l 0.15 nf 1 guard 1 viagt 100
        set bar_left [expr {$pmos_x(xMpd) - 1.5 * 0.64 - 0.2}]
        set bar_right [expr {$pmos_x(xMpc) + 9.5 * 0.64 + 0.2}]
        rect metal1 $bar_left [expr {$yp + 1.41}] $bar_right [expr {$yp + 1.82}]
        rect metal1 $bar_left [expr {$yp - 1.82}] $bar_right [expr {$yp - 1.41}]

        # The shared rings are contacted here along the whole row: the generator's
        # own contacts on coincident ring sides would sit too close to each other.
        set ring_left [expr {$pmos_x(xMpd) - 1.85 - 0.085}]
        set ring_right [expr {$pmos_x(xMpc) + 6.97 + 0.085}]
        rect locali $ring_left [expr {$yp + 1.995}] $ring_right [expr {$yp + 2.165}]
        rect metal1 $ring_left [expr {$yp + 1.965}] $ring_right [expr {$yp + 2.815}]
        rect viali [expr {$ring_left + 0.3}] [expr {$yp + 1.995}] [expr {$ring_right - 0.3}] [expr {$yp + 2.165}]

        # PMOS drains to their tracks, Mpd as the PG diode
        foreach {name net x} [list xMpd PG $pmos_x(xMpd) xMp1 VB1M $pmos_x(xMp1) \
                xMp2 VB2M $pmos_x(xMp2) xMp3 VB3M $pmos_x(xMp3) xMpc VCASM 42.5] {
            drop $x [expr {$yp - 0.4}] $t($net)
        }
        via1_at $pmos_x(xMpd) [expr {$yp - 1.615}]

        # tracks and VDD line
        track $t(PG) 7.0 39.0
        track $t(VB1M) 6.7 $right
        track $t(VB2M) 20.7 $right
        track $t(VB3M) 14.4 $right
        track $t(VCASM) 8.6 $right
        track $t(HGB) 25.6 [expr {$hgp_x + 0.6}]
        track $t(HG) 41.1 $right
        track $t(IREF_I) 34.1 $right
        rect metal2 2.6 [expr {$yp + 2.6}] [expr {$hgp_x + 0.4}] [expr {$yp + 3.4}]

        # stage-one leg: Mb1 under the cascode Mcr, X1R between them
        via1_at 7.78 [expr {$yl + 1.0}]
        riser 7.78 [expr {$yl + 1.0}] $rail_b
        via1_at 7.78 $rail_b
        via1_at 8.22 [expr {$yl + 4.0}]
        via1_at 7.78 [expr {$yu + 0.6}]
        rect metal2 7.63 $jog_high 8.37 [expr {$jog_high + 0.3}]
        rect metal2 8.07 [expr {$yl + 4.0}] 8.37 [expr {$jog_high + 0.3}]
        rect metal2 7.63 $jog_high 7.93 [expr {$yu + 0.6}]
        gate_drop 8.0 $yl 5 top -0.95 $t(VB1M)
        via1_at 8.22 [expr {$yu + 1.9}]
        drop 8.22 [expr {$yu + 1.9}] $t(VB1M)
        gate_drop 8.0 $yu 2.5 top 0.95 $t(VCASM)

        # stage-three leg: Mb3 diode over Mr3, R3 between them
        diode 14.5 $yl 2.5 0.15
        via1_at 14.72 [expr {$yl + 1.2}]
        drop 14.72 [expr {$yl + 1.2}] $t(VB3M)
        via1_at 14.28 [expr {$yl + 0.6}]
        via1_at 14.72 [expr {$yb + 3.0}]
        rect metal2 14.13 $jog_low 14.87 [expr {$jog_low + 0.3}]
        rect metal2 14.13 $jog_low 14.43 [expr {$yl + 0.6}]
        rect metal2 14.57 [expr {$yb + 3.0}] 14.87 [expr {$jog_low + 0.3}]

        # stage-two legs: Mb2a diode, Mb2b and Mb2c switched in by Msb and Msc
        diode 21.0 $yl 1.25 0.15
        rect metal1 20.855 [expr {$yl + 1.25 + 0.16}] 25.145 [expr {$yl + 1.25 + 0.39}]
        via1_at 21.22 [expr {$yl + 0.85}]
        drop 21.22 [expr {$yl + 0.85}] $t(VB2M)
        foreach x {21.0 23.0 25.0} {
            set s [expr {$x - 0.22}]
            set d [expr {$x + 0.22}]
            via1_at $s [expr {$yl + 0.4}]
            via1_at $d [expr {$yb + 3.5}]
            rect metal2 [expr {$s - 0.15}] $jog_low [expr {$d + 0.15}] [expr {$jog_low + 0.3}]
            rect metal2 [expr {$s - 0.15}] $jog_low [expr {$s + 0.15}] [expr {$yl + 0.4}]
            rect metal2 [expr {$d - 0.15}] [expr {$yb + 3.5}] [expr {$d + 0.15}] [expr {$jog_low + 0.3}]
        }
        foreach x {23.0 25.0} {
            set s [expr {$x - 0.22}]
            set d [expr {$x + 0.22}]
            via1_at $d [expr {$yl + 0.85}]
            via1_at $s [expr {$yu + 1.0}]
            rect metal2 [expr {$s - 0.15}] $jog_high [expr {$d + 0.15}] [expr {$jog_high + 0.3}]
            rect metal2 [expr {$d - 0.15}] [expr {$yl + 0.85}] [expr {$d + 0.15}] [expr {$jog_high + 0.3}]
            rect metal2 [expr {$s - 0.15}] $jog_high [expr {$s + 0.15}] [expr {$yu + 1.0}]
            via1_at $d [expr {$yu + 4.0}]
            drop $d [expr {$yu + 4.0}] $t(VB2M)
        }
        rect metal1 22.855 [expr {$yu + 5.16}] 25.145 [expr {$yu + 5.39}]
        gate_drop 25.0 $yu 5 top 0.95 $t(HGB)

        # degeneration legs: sources to rail A, gates on a VDD bar to the trunk
        foreach {x w} {14.5 3.75 21.0 5 23.0 5 25.0 5} {
            set s [expr {$x - 0.22}]
            via1_at $s [expr {$yb + 1.0}]
            riser $s [expr {$yb + 1.0}] $rail_a
            via1_at $s $rail_a
        }
        rect metal1 3.0 [expr {$yb - 0.39}] 25.145 [expr {$yb - 0.16}]
        stack 1 3 2.9 [expr {$yb - 0.65}] 4.3 [expr {$yb + 0.1}]

        # cascode bias: Mc1 diode over the Mc2 diode, NC between them
        diode 30.5 $yu 6 0.15
        via1_at 30.72 [expr {$yu + 5.0}]
        drop 30.72 [expr {$yu + 5.0}] $t(VCASM)
        gate_bars 30.5 [expr {$yl + 3.0}] 6 0.15 2 {}
        foreach xs {30.02 30.98} {
            rect metal1 [expr {$xs - 0.13}] [expr {$yl + 1.1}] [expr {$xs + 0.13}] [expr {$yl + 2.1}]
            rect via1 [expr {$xs - 0.13}] [expr {$yl + 1.2}] [expr {$xs + 0.13}] [expr {$yl + 2.0}]
        }
        rect metal2 29.87 [expr {$rail_b - 0.2}] 31.13 [expr {$yl + 2.1}]
        rect metal1 29.89 [expr {$rail_b - 0.2}] 31.11 [expr {$rail_b + 0.2}]
        rect via1 29.95 [expr {$rail_b - 0.13}] 31.05 [expr {$rail_b + 0.13}]
        rect metal1 30.37 [expr {$yl + 4.3}] 30.63 [expr {$yl + 5.3}]
        rect via1 30.37 [expr {$yl + 4.4}] 30.63 [expr {$yl + 5.2}]
        rect metal2 30.13 [expr {$yl + 4.3}] 30.65 [expr {$yu + 1.2}]
        via1_at 30.28 [expr {$yu + 1.0}]
        rect via1 30.26 [expr {$yl + 6.18}] 30.52 [expr {$yl + 6.48}]

        # reference diode and the sink into the PMOS diode, gates on one bar
        rect metal1 33.375 [expr {$yl + 4.16}] 38.48 [expr {$yl + 4.39}]
        rect metal1 34.385 [expr {$yl + 3.8}] 34.615 [expr {$yl + 4.39}]
        foreach xs {33.21 35.79} {
            rect metal1 [expr {$xs - 0.13}] [expr {$yl + 0.5}] [expr {$xs + 0.13}] [expr {$yl + 1.5}]
            rect via1 [expr {$xs - 0.13}] [expr {$yl + 0.6}] [expr {$xs + 0.13}] [expr {$yl + 1.4}]
        }
        rect metal2 33.06 [expr {$rail_b - 0.2}] 35.94 [expr {$yl + 1.5}]
        rect metal1 33.06 [expr {$rail_b - 0.2}] 35.94 [expr {$rail_b + 0.2}]
        rect via1 33.1 [expr {$rail_b - 0.13}] 35.9 [expr {$rail_b + 0.13}]
        via1_at 34.5 [expr {$yl + 3.0}]
        drop 34.5 [expr {$yl + 3.0}] $t(IREF_I)
        via1_at 37.355 [expr {$yl + 1.0}]
        riser 37.355 [expr {$yl + 1.0}] $rail_b
        via1_at 37.355 $rail_b
        via1_at 38.645 [expr {$yl + 2.5}]
        drop 38.645 [expr {$yl + 2.5}] $t(PG)

        # HG inverter
        via1_at 40.28 [expr {$yl + 0.21}]
        riser 40.28 [expr {$yl + 0.21}] $rail_b
        via1_at 40.28 $rail_b
        via1_at 40.72 [expr {$yl + 0.21}]
        drop 40.72 [expr {$yl + 0.21}] $t(HGB)
        gate_drop 40.5 $yl 0.42 top 0.95 $t(HG)
        via1_at [expr {$hgp_x - 0.22}] $yp
        rect metal2 [expr {$hgp_x - 0.37}] $yp [expr {$hgp_x - 0.07}] [expr {$yp + 3.0}]
        via1_at [expr {$hgp_x + 0.22}] $yp
        drop [expr {$hgp_x + 0.22}] $yp $t(HGB)
        rect metal1 [expr {$hgp_x - 0.145}] [expr {$yp + 0.625}] [expr {$hgp_x + 0.145}] [expr {$yp + 0.935}]
        set hgp_pad [expr {$yp - 0.42 - 0.205}]
        rect metal1 $hgp_x [expr {$hgp_pad - 0.23}] [expr {$hgp_x + 1.25}] $hgp_pad
        via1_at [expr {$hgp_x + 1.25}] [expr {$hgp_pad - 0.115}]
        drop [expr {$hgp_x + 1.25}] [expr {$hgp_pad - 0.115}] $t(HG)
        rect metal1 [expr {$hgp_x - 0.45}] [expr {$yp + 1.135}] [expr {$hgp_x + 0.01}] [expr {$yp + 1.75}]
        rect via1 [expr {$hgp_x - 0.35}] [expr {$yp + 1.35}] [expr {$hgp_x - 0.09}] [expr {$yp + 1.61}]

        # VSS rails and trunk, VDD trunk
        rail $rail_a 0.3 42.0
        rail $rail_b 0.3 42.0
        rail $rail_c 0.3 42.0
        rect metal3 0 0 2.0 [expr {$rail_c + 1.0}]
        stack 1 3 0.3 [expr {$rail_c - 0.25}] 1.7 [expr {$rail_c + 0.25}]
        stack 1 3 0.3 [expr {$rail_a - 0.25}] 1.7 [expr {$rail_a + 0.25}]
        stack 1 3 0.3 [expr {$rail_b - 0.25}] 1.7 [expr {$rail_b + 0.25}]
        rect metal3 2.6 0 4.6 [expr {$yp + 3.4}]
        stack 2 3 2.7 [expr {$yp + 2.7}] 4.5 [expr {$yp + 3.3}]

        # ports, in the schematic's order
        foreach net {IREF_I HG VB1M VB2M VB3M VCASM} {
            pin $net metal3 [expr {$right - 2.0}] [expr {$t($net) - 1.0}] $right [expr {$t($net) + 1.0}]
        }
        pin VDD metal3 2.6 0 4.6 2.0
        pin VSS metal3 0 0 2.0 2.0
    }
}

proc draw_lna_stage1 {} {stage1_bias::stage1}
proc draw_lna_bias {} {stage1_bias::bias}

# lna_stage2, lna_gain_switch and lna_stage3

# tuning values
set ct21_side 17.85
set rq3_length 9.7
set cout1_side 14.5
set cc21_side 16.0
set cc31_side 22.0

# Via1 over every second source or drain stripe of a multi-finger MOSFET
proc s23_stripe_vias {cx nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + 0.48 * ($k - $nf / 2.0)}]
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# Gate contacts alternate between the two ends, so both rows get a metal1 bar
proc s23_gate_bars {cx cy w nf pad x1 x2} {
    set top [expr {$cy + $w / 2.0 + $pad}]
    set bottom [expr {$cy - $w / 2.0 - $pad}]
    rect metal1 $x1 $top $x2 [expr {$top + 0.23}]
    rect metal1 $x1 [expr {$bottom - 0.23}] $x2 $bottom
    return [list [expr {$bottom - 0.23}] [expr {$top + 0.23}]]
}

proc draw_lna_gain_switch {} {
    load lna_gain_switch -silent

    # shunt resistors
    lassign [place res_high_po_5p73 xrsh 4.155 0.495 l 0.9 nx 2 m 1 n_guard 1 viagr 100] rx ry
    rect metal1 [expr {$rx - 5.95}] [expr {$ry - 2.37}] [expr {$rx + 5.95}] [expr {$ry - 0.325}]
    rect metal1 [expr {$rx - 5.95}] [expr {$ry + 0.325}] [expr {$rx + 5.95}] [expr {$ry + 2.37}]

    # switch
    lassign [place pfet_01v8 xm5 2.485 8.155 w 5 l 0.15 nf 32 m 1 guard 1 viagr 100] mx my
    rect nwell [expr {$rx - 6.845}] [expr {$ry + 3.0}] [expr {$rx + 6.845}] [expr {$my - 3.0}]

    # drain strap down to the resistor tops
    set xl [expr {$mx - 7.9}]
    set xr [expr {$mx + 7.9}]
    s23_stripe_vias $mx 32 1 [expr {$my - 2.35}] [expr {$my - 0.3}]
    rect metal2 $xl [expr {$my - 2.45}] $xr [expr {$my - 0.2}]
    rect metal2 [expr {$rx - 5.95}] [expr {$ry + 0.325}] [expr {$rx + 5.95}] [expr {$my - 2.0}]
    rect via1 [expr {$rx - 5.8}] [expr {$ry + 0.45}] [expr {$rx + 5.8}] [expr {$ry + 2.25}]

    # D2 at the bottom edge
    stack 1 3 [expr {$rx - 5.95}] [expr {$ry - 2.37}] [expr {$rx + 5.95}] [expr {$ry - 0.325}] 0.07
    pin D2 metal3 [expr {$rx - 5.95}] 0 [expr {$rx + 5.95}] [expr {$ry - 0.325}]

    # source strap and VDD
    set top 18.0
    s23_stripe_vias $mx 32 0 [expr {$my + 0.3}] [expr {$my + 2.35}]
    rect metal2 $xl [expr {$my + 0.2}] $xr [expr {$my + 2.45}]
    rect metal2 [expr {$mx + 1.0}] [expr {$my + 0.2}] $xr $top
    rect via2 [expr {$mx + 1.1}] [expr {$top - 1.9}] [expr {$xr - 0.1}] [expr {$top - 0.1}]
    pin VDD metal3 [expr {$mx + 1.0}] [expr {$top - 2.0}] [expr {$mx + 10.0}] $top

    # well ties to VDD on the right
    set tx [expr {$mx + 8.165}]
    rect metal1 [expr {$rx + 6.465}] [expr {$ry + 1.0}] [expr {$tx + 1.4}] [expr {$ry + 2.0}]
    rect metal1 $tx [expr {$ry + 1.0}] [expr {$tx + 1.4}] [expr {$my + 3.445}]
    stack 1 3 [expr {$tx + 0.3}] [expr {$ry + 1.0}] [expr {$tx + 1.4}] [expr {$my + 3.445}] 0.07
    rect metal3 $tx [expr {$ry + 1.0}] [expr {$mx + 10.0}] $top

    # gate to HG at the top edge
    set gx [expr {$mx - 9.15}]
    lassign [s23_gate_bars $mx $my 5 32 0.205 $gx [expr {$mx + 7.585}]] gy1 gy2
    rect metal1 $gx $gy1 [expr {$gx + 0.4}] $top
    stack 1 3 0.2 [expr {$top - 2.0}] [expr {$gx + 0.4}] $top 0.07
    pin HG metal3 0 [expr {$top - 2.0}] 2.6 $top
}

# lna_lin_switch: the D1 shunt of the linear range, sizes in the schematic's units
set lin_pmos_w 140
set lin_pmos_nf 28
set lin_res_l 0.9
set lin_res_count 6
set lin_inverter_w {2 1}

# M6 at the bottom with its drains on D1, the shunt resistors above it from X to VDD1, the LIN
# inverter on top. Both rings tie to VDD on the left, M6's gate leaves on the right.
proc draw_lna_lin_switch {} {
    global lin_pmos_w lin_pmos_nf lin_res_l lin_res_count lin_inverter_w
    load lna_lin_switch -silent
    set nf $lin_pmos_nf
    set w [expr {$lin_pmos_w / double($nf)}]
    lassign $lin_inverter_w wp wn
    set pmos_half [expr {$nf * 0.24 + 0.835}]
    set res_half [expr {($lin_res_count - 1) * 3.105 + 3.74}]
    set bar [expr {($lin_res_count - 1) * 3.105 + 2.845}]
    set mx [expr {max($pmos_half, $res_half) + 2.0}]

    # devices
    set pmos_top [expr {0.3 + $w + 2.19}]
    lassign [place pfet_01v8 xm6 [expr {$mx - $pmos_half}] 0.3 \
        w $w l 0.15 nf $nf m 1 guard 1 viagl 100] mx my
    set res_bottom [expr {$pmos_top + 0.85}]
    lassign [place res_high_po_5p73 xrlin [expr {$mx - $res_half}] $res_bottom \
        l $lin_res_l nx $lin_res_count m 1 n_guard 1 viagl 100] rx ry
    set res_top [expr {2 * $ry - $res_bottom}]
    rect nwell [expr {$rx - max($pmos_half, $res_half)}] [expr {$pmos_top - 0.595}] \
        [expr {$rx + max($pmos_half, $res_half)}] [expr {$res_bottom + 0.405}]
    set low [expr {$ry - $lin_res_l / 2.0 - 1.92}]
    set high [expr {$ry + $lin_res_l / 2.0 + 1.92}]
    set inner [expr {$lin_res_l / 2.0 - 0.125}]
    rect metal1 [expr {$rx - $bar}] $low [expr {$rx + $bar}] [expr {$ry - $inner}]
    rect metal1 [expr {$rx - $bar}] [expr {$ry + $inner}] [expr {$rx + $bar}] $high

    # drains up to D1 on metal4 at the bottom edge
    set xl [expr {$mx - $nf * 0.24 - 0.22}]
    set xr [expr {$mx + $nf * 0.24 + 0.22}]
    s23_stripe_vias $mx $nf 1 [expr {$my - $w / 2.0 + 0.15}] [expr {$my - 0.3}]
    stack 2 4 $xl [expr {$my - $w / 2.0 + 0.05}] $xr [expr {$my - 0.2}]
    rect metal4 $xl 0 $xr [expr {$my - 0.2}]

    # sources up to the resistors' lower ends (X)
    s23_stripe_vias $mx $nf 0 [expr {$my + 0.3}] [expr {$my + $w / 2.0 - 0.15}]
    rect metal2 $xl [expr {$my + 0.2}] $xr [expr {$my + $w / 2.0 - 0.05}]
    rect metal2 [expr {min($xl, $rx - $bar)}] [expr {$my + 0.2}] [expr {max($xr, $rx + $bar)}] [expr {$ry - $inner}]
    rect via1 [expr {$rx - $bar + 0.15}] [expr {$low + 0.12}] [expr {$rx + $bar - 0.15}] [expr {$ry - $inner - 0.125}]

    # VDD1 from the resistors' upper ends down the right side
    set vx [expr {$mx + max($pmos_half, $res_half) + 0.3}]
    stack 1 3 [expr {$rx - $bar}] [expr {$ry + $inner}] [expr {$rx + $bar}] $high 0.07
    rect metal3 [expr {$rx + $bar - 1.0}] [expr {$ry + $inner}] [expr {$vx + 2.0}] $high
    rect metal3 $vx 0 [expr {$vx + 2.0}] $high

    # gate bars out to a riser on the right, clear of the resistors
    set gx [expr {$mx + max($nf * 0.24 + 1.07, $res_half + 0.5)}]
    lassign [s23_gate_bars $mx $my $w $nf 0.205 [expr {$mx - ($nf / 2 - 0.5) * 0.48 - 0.145}] [expr {$gx + 0.4}]] gy1 gy2
    rect metal1 $gx $gy1 [expr {$gx + 0.4}] $gy2
    rect via1 [expr {$gx + 0.07}] [expr {$my - 0.4}] [expr {$gx + 0.33}] [expr {$my + 0.4}]

    # well ties: M6's ring and the resistors' ring each over to the VDD line on the left edge
    set tx [expr {$mx - $nf * 0.24 - 0.485}]
    rect metal1 [expr {$tx - 1.4}] [expr {$my - $w / 2.0 - 0.945}] $tx [expr {$my + $w / 2.0 + 0.945}]
    rect metal1 0 [expr {$my - 0.5}] $tx [expr {$my + 0.5}]
    stack 1 3 0 [expr {$my - 0.5}] 1.2 [expr {$my + 0.5}] 0.07
    rect metal1 0 [expr {$ry - 1.0}] [expr {$rx - $res_half + 0.38}] [expr {$ry + 1.0}]
    stack 1 3 0 [expr {$ry - 1.0}] 1.2 [expr {$ry + 1.0}] 0.07

    # Inverter above the resistors, PMOS on the left. Without a top gate contact the
    # generator's box sits below the diffusion's centre (0.18 um for the PMOS, 0.155 um for
    # the NMOS), so the drains are contacted 0.155 um above the box centre.
    set half_p [expr {($wp + 2.19) / 2.0}]
    set half_n [expr {($wn + 2.1) / 2.0}]
    set iy [expr {$res_top + 1.5 + $half_p}]
    set top [expr {$iy + $half_p + 1.9}]
    set px [expr {$gx - 1.67}]
    set nx [expr {$gx + 1.8}]
    place pfet_01v8 xmlinp $px $iy -centre w $wp l 0.15 nf 1 guard 1 topc 0 viagt 100
    place nfet_01v8 xmlinn $nx $iy -centre w $wn l 0.15 nf 1 guard 1 topc 0 viagt 100

    # LIN: both gates on one bar below
    set lin_y [expr {$res_top + 0.7}]
    rect metal1 [expr {$px - 0.145}] $lin_y [expr {$nx + 1.8}] [expr {$lin_y + 0.3}]
    rect metal1 [expr {$px - 0.145}] $lin_y [expr {$px + 0.145}] [expr {$iy + 0.18 - $wp / 2.0 - 0.385}]
    rect metal1 [expr {$nx - 0.145}] $lin_y [expr {$nx + 0.145}] [expr {$iy + 0.155 - $wn / 2.0 - 0.245}]
    set lx [expr {$nx + 1.65}]
    rect via1 [expr {$lx - 0.13}] [expr {$lin_y + 0.02}] [expr {$lx + 0.13}] [expr {$lin_y + 0.28}]
    rect metal1 [expr {$lx - 0.15}] [expr {$lin_y - 0.05}] [expr {$lx + 0.15}] [expr {$lin_y + 0.35}]
    rect metal2 [expr {$lx - 0.15}] [expr {$lin_y - 0.05}] [expr {$lx + 0.15}] $top
    stack 2 3 [expr {$lx - 0.5}] [expr {$top - 1.5}] [expr {$lx + 0.5}] $top 0.07

    # LIN's line in lna_core reaches only the inverter's gates, so its riser ends on the
    # diffusion of an NMOS held off. Magic's antenna check finds no boundary for the kit's diode.
    set dy [expr {$ry - 1.0}]
    place nfet_01v8 xmlind $lx $dy -centre w 2 l 0.15 nf 1 guard 1 viagb 100
    stage1_bias::via1_at [expr {$lx - 0.22}] $dy
    stage1_bias::via1_at [expr {$lx + 0.22}] $dy
    rect metal2 [expr {$lx - 0.37}] [expr {$dy - 0.19}] [expr {$lx + 0.37}] [expr {$dy + 0.19}]
    rect metal2 [expr {$lx - 0.15}] $dy [expr {$lx + 0.15}] $lin_y
    rect metal1 [expr {$lx - 0.145}] [expr {$dy - 1.9}] [expr {$lx + 0.145}] [expr {$dy - 1.16}]
    rect metal1 [expr {$lx - 0.145}] [expr {$dy + 1.16}] [expr {$lx + 0.145}] [expr {$dy + 1.47}]

    # LINB: both drains and M6's gate riser
    set sy [expr {$iy + 0.155}]
    stage1_bias::via1_at [expr {$px + 0.22}] $sy
    stage1_bias::via1_at [expr {$nx + 0.22}] $sy
    rect metal2 [expr {$px + 0.07}] [expr {$sy - 0.19}] [expr {$nx + 0.37}] [expr {$sy + 0.19}]
    rect metal2 $gx [expr {$my - 0.4}] [expr {$gx + 0.4}] [expr {$sy + 0.19}]

    # supply pads: each source stripe up to its ring's top side and on to the top edge
    foreach {x rise} [list $px [expr {$half_p - 0.515}] $nx [expr {$half_n - 0.36}]] {
        rect metal1 [expr {$x - 0.35}] $sy [expr {$x - 0.09}] [expr {$iy + $rise + 0.1}]
        rect metal1 [expr {$x - 0.6}] [expr {$iy + $rise}] [expr {$x + 0.6}] $top
        stack 1 3 [expr {$x - 0.6}] [expr {$top - 1.5}] [expr {$x + 0.6}] $top 0.07
    }
    rect metal3 0 [expr {$my - 0.5}] 1.2 $top
    rect metal3 0 [expr {$top - 1.5}] [expr {$px + 0.6}] $top

    # ports, in the schematic's order
    pin D1 metal4 $xl 0 $xr 1.0
    pin LIN metal3 [expr {$lx - 0.5}] [expr {$top - 1.5}] [expr {$lx + 0.5}] $top
    pin VDD1 metal3 $vx 0 [expr {$vx + 2.0}] 1.0
    pin VDD metal3 [expr {$px - 0.6}] [expr {$top - 1.5}] [expr {$px + 0.6}] $top
    pin VSS metal3 [expr {$nx - 0.6}] [expr {$top - 1.5}] [expr {$nx + 0.6}] $top

    select top cell
    lassign [select bbox] x1 y1
    select clear
    if {$x1 != 0 || $y1 != 0} {error "lna_lin_switch: lower-left corner at $x1 $y1, not at the origin"}
}

# Input MIM, bias resistor and the gain FET with its gate, source and substrate wiring, shared
# by stages two and three. Returns the centre of the FET and the x of its substrate tie.
proc s23_amplifier {suffix mim_side w nf top} {
    lassign [place cap_mim_m3_1 xcc${suffix}1 1.0 3.0 w $mim_side l $mim_side m 1] ccx ccy
    pin IN metal4 0 [expr {$ccy - 2.0}] 3.0 [expr {$ccy + 2.0}]
    set plate [expr {$ccx + $mim_side / 2.0 + 0.93}]

    # bias resistor, gate end at the bottom
    lassign [place res_high_po_0p35 xrb$suffix [expr {$plate + 0.55}] 2.725 l 18 m 1 viagt 100] rbx rby

    # FET, gate contacts joined on the left
    set gx [expr {0.24 * $nf + 0.655}]
    set gy [expr {$w / 2.0 + 0.87}]
    lassign [place nfet_01v8 xm$suffix [expr {$rbx + 2.16}] 3.24 \
        w $w l 0.15 nf $nf m 1 guard 1 viagr 100] mx my
    set bar [expr {$mx + 0.24 * $nf - 0.095}]
    lassign [s23_gate_bars $mx $my $w $nf 0.16 [expr {$mx - $gx - 0.625}] $bar] gy1 gy2
    rect metal1 [expr {$mx - $gx - 0.625}] $gy1 [expr {$mx - $gx - 0.225}] $gy2
    rect metal1 [expr {$rbx - 0.125}] [expr {$my - 0.9}] [expr {$mx - $gx - 0.225}] [expr {$my + 0.1}]
    stack 1 3 [expr {$mx - $gx - 1.425}] [expr {$my - 0.9}] [expr {$mx - $gx - 0.225}] [expr {$my + 0.1}] 0.07
    rect metal3 $plate [expr {$my - 0.9}] [expr {$mx - $gx - 0.225}] [expr {$my + 0.1}]

    # source strap up to the top edge
    set sx [expr {0.24 * $nf + 0.18}]
    s23_stripe_vias $mx $nf 0 [expr {$my + 0.13}] [expr {$my + $w / 2.0 - 0.075}]
    rect metal2 [expr {$mx - $sx}] [expr {$my + 0.08}] [expr {$mx + $sx}] [expr {$my + $w / 2.0 - 0.025}]
    rect metal2 [expr {$mx - 1.4}] [expr {$my + 0.08}] [expr {$mx + 1.4}] $top
    rect via2 [expr {$mx - 1.33}] [expr {$top - 1.93}] [expr {$mx + 1.33}] [expr {$top - 0.07}]
    pin S$suffix metal3 [expr {$mx - 1.4}] [expr {$top - 2.0}] [expr {$mx + 1.4}] $top

    # drain stripes, strapped here and taken out by the caller
    s23_stripe_vias $mx $nf 1 [expr {$my - $w / 2.0 + 0.075}] [expr {$my - 0.13}]
    rect metal2 [expr {$mx - $sx}] [expr {$my - $w / 2.0 + 0.025}] [expr {$mx + $sx}] [expr {$my - 0.08}]

    # VSS from the FET and resistor rings
    set vx [expr {$mx + 0.24 * $nf + 0.485}]
    rect metal1 $vx [expr {$my - $gy + 0.1}] [expr {$vx + 0.5}] [expr {$top - 0.4}]
    rect metal1 [expr {$rbx - 0.825}] [expr {$rby + 11.5}] [expr {$rbx + 0.825}] [expr {$top - 0.4}]
    rect metal1 [expr {$rbx - 0.825}] [expr {$top - 2.4}] [expr {$vx + 3.1}] [expr {$top - 0.4}]
    stack 1 3 [expr {$vx + 0.4}] [expr {$top - 2.0}] [expr {$vx + 3.1}] $top 0.07
    pin VSS metal3 [expr {$vx + 0.4}] [expr {$top - 2.0}] [expr {$vx + 3.1}] $top

    # VB from the far end of the bias resistor
    set by [expr {$rby + 9.0}]
    rect metal1 [expr {$rbx - 0.3}] $by [expr {$rbx + 0.3}] [expr {$by + 1.9}]
    rect via1 [expr {$rbx - 0.23}] [expr {$by + 0.07}] [expr {$rbx + 0.23}] [expr {$by + 1.83}]
    rect metal2 [expr {$rbx - 0.3}] $by [expr {$rbx + 0.3}] $top
    stack 2 3 [expr {$rbx - 1.0}] [expr {$top - 2.0}] [expr {$rbx + 1.0}] $top 0.07
    pin VB$suffix metal3 [expr {$rbx - 1.0}] [expr {$top - 2.0}] [expr {$rbx + 1.0}] $top

    return [list $mx $my $vx]
}

proc draw_lna_stage2 {} {
    global ct21_side cc21_side
    load lna_stage2 -silent
    set top [expr {max(31.0, $ct21_side + 6.0)}]
    lassign [s23_amplifier 2 $cc21_side 1.25 8 $top] mx my vx

    # drain out to the de-Q resistor and the tank MIM
    set qx [expr {$vx + 4.6}]
    lassign [place res_high_po_2p85 xrq2 [expr {$qx - 2.52}] 1.825 l 2.0 m 1 viagl 100] qx qy
    rect metal2 [expr {$mx + 2.0}] [expr {$my - 2.6}] [expr {$qx + 1.405}] [expr {$my - 0.08}]
    stack 1 4 [expr {$qx - 1.405}] [expr {$qy - 3.02}] [expr {$qx + 1.405}] [expr {$qy - 0.975}] 0.07
    set cx [expr {$qx + 3.5}]
    lassign [place cap_mim_m3_1 xct21 $cx 2.0 w $ct21_side l $ct21_side m 1] tx ty
    rect metal4 [expr {$qx - 1.405}] [expr {$qy - 3.02}] [expr {$cx + 1.0}] [expr {$qy - 0.975}]
    set px [expr {$tx + $ct21_side / 2.0 - 0.925}]
    pin D2 metal4 [expr {$px - 5.0}] 0 $px 3.0

    # VDD on the tank MIM's bottom plate
    stack 1 3 [expr {$qx - 1.405}] [expr {$qy + 0.975}] [expr {$qx + 1.405}] [expr {$qy + 3.02}] 0.07
    rect metal3 [expr {$qx - 1.405}] [expr {$qy + 0.975}] [expr {$cx + 0.5}] [expr {$qy + 3.02}]
    set vdd_right [expr {$cx + min($ct21_side, 19.0)}]
    rect metal3 [expr {$cx + 4.0}] [expr {$ty + $ct21_side / 2.0}] $vdd_right $top
    pin VDD metal3 [expr {$cx + 4.0}] [expr {$top - 2.0}] $vdd_right $top

    # de-Q resistor ring to VSS
    rect metal1 $vx [expr {$qy + 2.0}] [expr {$qx - 1.845}] [expr {$qy + 3.0}]
}

proc draw_lna_stage3 {} {
    global rq3_length cout1_side cc31_side
    load lna_stage3 -silent
    set top 31.0
    lassign [s23_amplifier 3 $cc31_side 2.5 16 $top] mx my vx

    # drain out and down to the D3 bus at the bottom edge
    rect metal2 [expr {$mx + 3.9}] [expr {$my - 2.6}] [expr {$vx + 3.0}] [expr {$my - 0.08}]
    stack 2 4 [expr {$vx + 0.5}] [expr {$my - 2.6}] [expr {$vx + 3.0}] [expr {$my - 0.08}] 0.07
    rect metal4 [expr {$vx + 0.5}] 0 [expr {$vx + 3.0}] [expr {$my - 0.08}]

    # de-Q resistor standing on the bus, VDD end at the top
    lassign [place res_high_po_1p41 xrq3 [expr {$vx + 4.4}] 1.0 l $rq3_length m 1 viagl 100] qx qy
    set inner [expr {($rq3_length - 0.16) / 2.0 + 0.025}]
    set outer [expr {$inner + 2.105}]
    stack 1 4 [expr {$qx - 0.655}] [expr {$qy - $outer}] [expr {$qx + 0.655}] [expr {$qy - $inner}] 0.07
    rect metal4 [expr {$vx + 0.5}] 0 [expr {$qx + 0.655}] [expr {$qy - $inner}]
    stack 1 3 [expr {$qx - 0.655}] [expr {$qy + $inner}] [expr {$qx + 0.655}] [expr {$qy + $outer}] 0.07
    rect metal3 [expr {$qx - 0.655}] [expr {$qy + $inner}] [expr {$qx + 0.655}] $top
    rect metal3 [expr {$qx - 0.655}] [expr {$qy + $outer + 1.0}] [expr {$qx + 2.6}] $top
    pin VDD metal3 [expr {$qx - 0.655}] [expr {$top - 2.0}] [expr {$qx + 2.6}] $top

    # resistor ring to VSS
    rect metal1 [expr {$vx + 0.1}] [expr {$qy + 2.0}] [expr {$qx - 1.2}] [expr {$qy + 3.0}]

    # output MIM, top plate on the bus
    set ox0 [expr {$qx + 2.6 + 1.5}]
    lassign [place cap_mim_m3_1 xcout1 $ox0 2.6 w $cout1_side l $cout1_side m 1] ox oy
    set oplate [expr {$ox + $cout1_side / 2.0 - 0.925}]
    rect metal4 [expr {$ox0 + 0.6}] 0 [expr {$oplate - 0.4}] 3.4
    pin D3 metal4 [expr {$vx + 0.5}] 0 [expr {$oplate - 0.4}] 2.2

    # RFOUT from the output MIM's bottom plate at the right edge
    set right [expr {$ox + $cout1_side / 2.0 + 0.93}]
    pin RFOUT metal3 [expr {$right - 0.5}] [expr {$oy - 2.0}] [expr {$right + 1.5}] [expr {$oy + 2.0}]
}

# lna_pdn: power-down switches, held-bias caps, VCASH reservoir and footers

# values likely to be re-tuned
set pdn_settle_w {C1 22 C2 16 C3 16}
set pdn_unit_w 30
set pdn_damp_count 8
set pdn_damp_l 0.6

# MIM grid: column and row pitch of 30 x 30 units as the kit draws them
set pdn_col_x {1.0 34.06 67.12 100.18 133.24 166.30 199.36}
set pdn_row_y {14.0 45.6 77.2 108.8 140.4}
set pdn_unit_span 31.86
set pdn_row_pitch 31.6

# Smallest via1 on a 0.23 um finger strip, extended along the strip
proc pdn_via1 {cx cy} {
    rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.16}] [expr {$cx + 0.13}] [expr {$cy + 0.16}]
    rect metal2 [expr {$cx - 0.16}] [expr {$cy - 0.13}] [expr {$cx + 0.16}] [expr {$cy + 0.13}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
}

# MIM array with the bottom-plate metal of its first unit at (x, y)
proc pdn_mim {name w nx ny x y} {
    set yb [expr {$ny > 1 ? $y - 0.6 : $y}]
    place cap_mim_m3_1 $name $x $yb w $w l $w nx $nx ny $ny m 1
}

# Finger line on met1, as wide as the kit's strip
proc pdn_line {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Footer with alternating gate contacts: gate loop on one side, S/D straps on met2
proc pdn_footer {name w nf cx cy side} {
    set hw [expr {$nf * 0.24 + 0.835}]
    set hh [expr {$w / 2.0 + 1.05}]
    place nfet_01v8 $name $cx $cy -centre \
        w $w l 0.15 nf $nf m 1 guard 1 viagb 100
    set hw2 [expr {$w / 2.0}]
    if {$side eq "left"} {
        set lx0 [expr {$cx - $hw - 0.5}]
        set lx1 [expr {$cx - $hw - 0.15}]
        set top_x0 $lx0
        set top_x1 [expr {$cx + ($nf / 2 - 0.5) * 0.48 + 0.145}]
        set bot_x1 [expr {$cx + ($nf / 2 - 1.5) * 0.48 + 0.145}]
    } else {
        set lx0 [expr {$cx + $hw + 0.15}]
        set lx1 [expr {$cx + $hw + 0.5}]
        set top_x0 [expr {$cx - ($nf / 2 - 1.5) * 0.48 - 0.145}]
        set top_x1 $lx1
    }
    set ty0 [expr {$cy + $hw2 + 0.16}]
    set ty1 [expr {$cy + $hw2 + 0.39}]
    set by0 [expr {$cy - $hw2 - 0.39}]
    set by1 [expr {$cy - $hw2 - 0.16}]
    if {$side eq "left"} {
        rect metal1 $lx0 $ty0 $top_x1 $ty1
        rect metal1 $lx0 $by0 $bot_x1 $by1
    } else {
        rect metal1 $top_x0 $ty0 $lx1 $ty1
        rect metal1 [expr {$cx - ($nf / 2 - 0.5) * 0.48 - 0.145}] $by0 $lx1 $by1
    }
    rect metal1 $lx0 $by0 $lx1 $ty1

    # drains on odd strips (upper strap), sources on even strips (lower strap)
    set dy0 [expr {$cy + 0.3}]
    set dy1 [expr {$cy + $hw2 - 0.15}]
    set sy0 [expr {$cy - $hw2 + 0.15}]
    set sy1 [expr {$cy - 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * 0.48}]
        if {$i % 2} {
            set v0 [expr {$dy0 + 0.15}]
            set v1 [expr {$dy1 - 0.15}]
        } else {
            set v0 [expr {$sy0 + 0.15}]
            set v1 [expr {$sy1 - 0.15}]
        }
        rect metal1 [expr {$x - 0.16}] [expr {$v0 - 0.06}] [expr {$x + 0.16}] [expr {$v1 + 0.06}]
        rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] $v1
    }
    set sx0 [expr {$cx - $nf * 0.24 - 0.2}]
    set sx1 [expr {$cx + $nf * 0.24 + 0.2}]
    rect metal2 $sx0 $dy0 $sx1 $dy1
    rect metal2 $sx0 $sy0 $sx1 $sy1

    # guard ring tie into the source strap
    set rx [expr {$side eq "left" ? $cx + $nf * 0.24 + 0.23 : $cx - $nf * 0.24 - 0.23}]
    set ry [expr {$cy - $hh + 0.265}]
    rect metal1 [expr {$rx - 0.2}] [expr {$ry - 0.24}] [expr {$rx + 0.2}] [expr {$ry + 0.115}]
    rect via1 [expr {$rx - 0.13}] [expr {$ry - 0.18}] [expr {$rx + 0.13}] [expr {$ry + 0.08}]
    rect metal2 [expr {$rx - 0.2}] [expr {$ry - 0.24}] [expr {$rx + 0.2}] [expr {$sy0 + 0.1}]
    return [list $dy0 $dy1 $sy0 $sy1]
}

proc draw_lna_pdn {} {
    global pdn_settle_w pdn_unit_w pdn_damp_count pdn_damp_l
    global pdn_col_x pdn_row_y pdn_unit_span pdn_row_pitch
    load lna_pdn -silent
    set u $pdn_unit_w
    set cx $pdn_col_x
    set ry $pdn_row_y

    # switch block: columns of PMOS over NMOS, met2 tracks between the rows
    set ybot 105.0
    set ptop 160.0
    set columns {
        {Menp 1 Menn 0.5 nfet_01v8}
        {Mirefp 2 Mirefn 2 nfet_01v8_lvt}
        {Mh1p 2 Mh1n 2 nfet_01v8_lvt}
        {Mh2p 24 Mh2n 2 nfet_01v8_lvt}
        {Mh3p 24 Mh3n 2 nfet_01v8_lvt}
        {Mhcp 10 Mhcn 4 nfet_01v8}
        {Mcas_a 5 Mirefpd 1 nfet_01v8}
        {Mcas_b 5 Mcaspd 1 nfet_01v8}
    }
    set k 0
    foreach col $columns {
        lassign $col pname pw nname nw ntype
        set x [expr {12.0 + 4.0 * $k}]
        set xc($k) $x
        set pbot($k) [expr {$ptop - 1.1 - $pw}]
        set ntop($k) [expr {$ybot + 1.05 + $nw}]
        place pfet_01v8 [string tolower $pname] [expr {$x - 1.055}] \
            [expr {$ptop - $pw - 1.84}] w $pw l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagt 100
        place $ntype [string tolower $nname] [expr {$x - 1.055}] $ybot \
            w $nw l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
        incr k
    }

    for {set i 1} {$i <= 14} {incr i} {set t($i) [expr {145.6 - 2.4 * ($i - 1)}]}
    set track_span {
        1 9.5 12.5   2 32.0 59.0   3 0.0 40.5   4 11.5 43.4
        5 15.9 36.1  6 0.0 21.6    7 1.0 31.6  8 28.0 57.6
        9 0.0 16.0   10 0.0 20.0   11 0.0 24.0  12 0.0 28.0
        13 0.0 32.0  14 12.0 45.1
    }
    foreach {i x0 x1} $track_span {
        rect metal2 $x0 [expr {$t($i) - 0.2}] $x1 [expr {$t($i) + 0.2}]
    }

    # finger lines: A is the left strip, B the right
    set full {1 {9 5} 2 {10 6} 3 {11 7} 4 {12 8} 5 {13 2}}
    foreach {k pair} $full {
        lassign $pair ta tb
        set xa [expr {$xc($k) - 0.22}]
        set xb [expr {$xc($k) + 0.22}]
        pdn_line $xa $ntop($k) $pbot($k)
        pdn_line $xb $ntop($k) $pbot($k)
        pdn_via1 $xa $t($ta)
        pdn_via1 $xb $t($tb)
    }
    # inverter: drains joined, sources to the VDD and VSS tracks
    set xa [expr {$xc(0) - 0.22}]
    set xb [expr {$xc(0) + 0.22}]
    pdn_line $xa $ntop(0) $pbot(0)
    pdn_via1 $xa $t(4)
    pdn_line $xb [expr {$t(1) - 0.16}] $pbot(0)
    pdn_via1 $xb $t(1)
    pdn_line $xb $ntop(0) [expr {$t(14) + 0.16}]
    pdn_via1 $xb $t(14)
    # VCAS switch halves over the two pull-downs
    foreach {k na} {6 5 7 3} {
        set xa [expr {$xc($k) - 0.22}]
        set xb [expr {$xc($k) + 0.22}]
        pdn_line $xa [expr {$t(2) - 0.16}] $pbot($k)
        pdn_via1 $xa $t(2)
        pdn_line $xb [expr {$t(3) - 0.16}] $pbot($k)
        pdn_via1 $xb $t(3)
        pdn_line $xa $ntop($k) [expr {$t($na) + 0.16}]
        pdn_via1 $xa $t($na)
        pdn_line $xb $ntop($k) [expr {$t(14) + 0.16}]
        pdn_via1 $xb $t(14)
    }

    # gate buses at the contact row of each device row
    set pg0 [expr {$ptop - 0.895}]
    set pg1 [expr {$ptop - 0.665}]
    set ng0 [expr {$ybot + 0.66}]
    set ng1 [expr {$ybot + 0.89}]
    rect metal1 [expr {$xc(1) - 0.145}] $pg0 43.45 $pg1
    rect metal1 8.05 $ng0 [expr {$xc(5) + 0.145}] $ng1
    rect metal1 [expr {$xc(6) - 0.145}] $ng0 43.45 $ng1

    # ring ties: VDD bar over the PMOS row, VSS bar under the NMOS row
    rect metal1 9.3 [expr {$ptop - 0.38}] 41.5 [expr {$ptop + 2.0}]
    rect metal1 10.5 [expr {$ybot + 0.15}] 41.5 [expr {$ybot + 0.38}]

    # settling caps and their VSS sheet, separate from the footer returns
    set c1w [dict get $pdn_settle_w C1]
    set c2w [dict get $pdn_settle_w C2]
    set c3w [dict get $pdn_settle_w C3]
    pdn_mim xc1 $c1w 1 1 1.0 80.0
    pdn_mim xc2 $c2w 1 1 27.0 80.0
    pdn_mim xc3 $c3w 1 1 47.0 80.0
    rect metal3 1.0 80.0 64.86 102.6
    rect metal3 12.0 102.0 45.3 105.0
    rect metal3 48.0 70.0 56.0 80.0
    foreach x {14.0 22.0 34.0} {
        rect metal1 [expr {$x - 0.4}] 104.2 [expr {$x + 0.4}] [expr {$ybot + 0.38}]
        stack 1 3 [expr {$x - 0.45}] 104.15 [expr {$x + 0.45}] 104.85 0.15
    }
    rect metal2 44.5 103.9 45.1 $t(14)
    stack 2 3 44.35 103.75 45.25 104.65 0.15

    # settling-cap top plates up to their tracks
    # parent paint may not overlap the plate contact, so stubs start at the plate edge
    set c1top [expr {80.0 + $c1w + 0.005}]
    set c2top [expr {80.0 + $c2w + 0.005}]
    set c3top [expr {80.0 + $c3w + 0.005}]
    foreach {x0 x1 y0 i} [list 20.0 21.5 $c1top 6  30.0 31.5 $c2top 7  56.0 57.5 $c3top 8] {
        rect metal4 $x0 $y0 $x1 [expr {$t($i) + 0.6}]
        stack 2 4 $x0 [expr {$t($i) - 0.6}] $x1 [expr {$t($i) + 0.6}] 0.15
    }

    # EN: top port, spur to the inverter, bus under the NMOS row, down to the footers
    rect metal3 8.0 103.7 9.0 190.0
    rect metal3 5.9 103.7 9.0 106.5
    stack 1 3 8.05 105.4 8.95 106.15 0.15
    stack 3 5 6.25 103.75 8.95 106.45 0.15
    rect metal3 8.0 163.2 12.5 163.9
    pdn_via1 $xc(0) [expr {$ptop - 0.78}]
    rect metal2 [expr {$xc(0) - 0.16}] [expr {$ptop - 0.91}] [expr {$xc(0) + 0.16}] 163.8
    rect via2 [expr {$xc(0) - 0.16}] 163.39 [expr {$xc(0) + 0.16}] 163.71
    pin EN metal3 8.0 188.0 10.0 190.0

    # VDD: inverter source track up to the bar, bar up to met5
    rect metal2 9.5 [expr {$t(1) - 0.2}] 9.9 161.0
    rect via1 9.57 160.4 9.83 160.66
    stack 1 5 36.85 160.25 41.15 161.95 0.15
    rect metal5 36.85 160.25 49.0 162.2
    rect metal5 45.0 11.35 49.0 162.2
    stack 4 5 45.05 11.5 48.95 13 0.15

    # ENB: inverter output track to both gate buses
    rect metal3 42.6 105.5 43.4 159.5
    stack 1 3 42.55 [expr {$pg0 - 0.2}] 43.45 [expr {$pg1 + 0.2}] 0.15
    stack 1 3 42.55 [expr {$ng0 - 0.2}] 43.45 [expr {$ng1 + 0.2}] 0.15
    stack 2 3 42.55 [expr {$t(4) - 0.35}] 43.45 [expr {$t(4) + 0.35}] 0.15

    # IREF up to the top edge
    rect metal3 24.0 [expr {$t(5) - 0.4}] 24.6 190.0
    stack 2 3 23.85 [expr {$t(5) - 0.35}] 24.75 [expr {$t(5) + 0.35}] 0.15
    pin IREF metal3 23.3 188.0 25.3 190.0

    # left-edge ports on the track ends
    foreach {name i} {VCAS 3 VB1 6 IREF_I 9 VB1M 10 VB2M 11 VB3M 12 VCASM 13} {
        pin $name metal2 0.0 [expr {$t($i) - 1.0}] 2.0 [expr {$t($i) + 1.0}]
    }
    pin VCASH metal2 50.0 [expr {$t(2) - 0.2}] 52.0 [expr {$t(2) + 0.2}]

    # VCASH reservoir, 4 x 4, bottom plates on one VSS sheet
    pdn_mim xch $u 4 4 [lindex $cx 2] [lindex $ry 1]
    set chx1 [expr {[lindex $cx 5] + $pdn_unit_span}]
    set chy1 [expr {[lindex $ry 4] + $u + 0.4}]
    rect metal3 [lindex $cx 2] [lindex $ry 1] $chx1 $chy1
    stack 2 5 57.05 [expr {$t(2) - 0.75}] 58.95 [expr {$t(2) + 0.75}] 0.15
    rect metal5 56.6 [expr {$t(2) - 0.75}] 59.4 176.5
    rect metal5 56.6 172.8 [expr {$chx1 - 1.0}] 176.5
    foreach c {2 3 4 5} {
        set x [expr {[lindex $cx $c] + 15.2}]
        rect metal4 [expr {$x - 0.75}] [expr {$chy1 + 0.2}] [expr {$x + 0.75}] 174.6
        stack 4 5 [expr {$x - 0.8}] 173.05 [expr {$x + 0.8}] 174.65 0.15
    }

    # damped bypass: Ce over the Rd row, DAMP on the Ce bottom sheet
    pdn_mim xce $u 4 1 [lindex $cx 1] [lindex $ry 0]
    set cex1 [expr {[lindex $cx 4] + $pdn_unit_span}]
    rect metal3 [lindex $cx 1] [lindex $ry 0] $cex1 [expr {[lindex $ry 0] + $u + 0.4}]
    set rcx 85.0
    set rcy 7.0
    place res_high_po_5p73 xrd [expr {$rcx - 25.43}] [expr {$rcy - 3.16}] \
        l $pdn_damp_l nx $pdn_damp_count m 1
    set rx0 [expr {$rcx - 3.5 * 6.21 - 2.845}]
    set rx1 [expr {$rcx + 3.5 * 6.21 + 2.845}]
    rect metal1 $rx0 [expr {$rcy + 0.225}] $rx1 [expr {$rcy + 2.27}]
    rect metal1 $rx0 [expr {$rcy - 2.27}] $rx1 [expr {$rcy - 0.225}]
    rect metal3 59.0 [expr {$rcy + 0.3}] 111.0 [lindex $ry 0]
    rect metal2 60.0 [expr {$rcy - 2.0}] 172.0 [expr {$rcy - 0.5}]
    for {set r 0} {$r < $pdn_damp_count} {incr r} {
        set x [expr {$rcx + ($r - 3.5) * 6.21}]
        stack 1 3 [expr {$x - 2.15}] [expr {$rcy + 0.45}] [expr {$x + 2.15}] [expr {$rcy + 2.05}] 0.15
        rect via1 [expr {$x - 2.0}] [expr {$rcy - 1.85}] [expr {$x + 2.0}] [expr {$rcy - 0.65}]
    }

    # supply bypass beside Cs3
    set cdy [expr {[lindex $ry 2] + 1.3}]
    pdn_mim xcd $u 1 2 [lindex $cx 6] $cdy

    # VSS sheets: Ch, the strap down to the pin, Cs3 and Cd
    set c6x1 [expr {[lindex $cx 6] + $pdn_unit_span}]
    rect metal3 [lindex $cx 5] 0.0 $chx1 [lindex $ry 1]
    rect metal3 [lindex $cx 5] 2.5 208.0 [lindex $ry 0]
    rect metal3 $chx1 [lindex $ry 0] $c6x1 [expr {$cdy + $pdn_row_pitch + $u + 0.4}]
    stack 2 3 166.85 [expr {$rcy - 2}] 171.15 [expr {$rcy - 0.5}] 0.15

    # S2 footer and bypass, bottom-left
    pdn_mim xcs2 $u 1 2 [lindex $cx 0] [lindex $ry 0]
    set c0x1 [expr {[lindex $cx 0] + $pdn_unit_span}]
    rect metal3 [lindex $cx 0] [lindex $ry 0] $c0x1 [expr {[lindex $ry 1] + $u + 0.4}]
    rect metal3 $c0x1 46.0 [lindex $cx 2] 62.0
    rect metal3 22.0 3.0 $c0x1 [lindex $ry 0]
    set f2 [pdn_footer xmf2 5 8 10.5 7.0 left]
    lassign $f2 dy0 dy1 sy0 sy1
    rect metal2 10.5 $dy0 17.7 $dy1
    rect metal2 10.5 $sy0 30.0 $sy1
    stack 2 4 14.75 [expr {$dy0 + 0.05}] 17.65 [expr {$dy1 - 0.05}] 0.15
    stack 2 3 23.85 $sy0 30.15 $sy1 0.15
    rect metal1 7.25 1.8 7.6 4.4
    stack 1 5 6.25 1.75 7.75 3.35 0.15
    pin S2 metal4 14.7 0.0 17.7 [expr {[lindex $ry 0] - 0.2}]

    # S3 footer and bypass, bottom-right
    pdn_mim xcs3 $u 1 2 [lindex $cx 6] [lindex $ry 0]
    set f3 [pdn_footer xmf3 3.75 16 215.0 7.0 right]
    lassign $f3 dy0 dy1 sy0 sy1
    rect metal2 205.0 $sy0 215.0 $sy1
    stack 2 4 213.85 $dy0 217.15 $dy1 0.15
    stack 2 3 205.05 $sy0 207.75 $sy1 0.15
    rect metal1 220.0 2.0 220.35 5.0
    stack 1 5 219.95 1.85 221.65 3.55 0.15
    pin S3 metal4 213.8 0.0 217.3 [expr {[lindex $ry 0] - 0.2}]

    # EN to both footers on met5 along the bottom
    rect metal5 6.25 1.6 9.0 106.45
    rect metal5 6.25 1.6 222.0 3.4

    # VB2 down over Cs2 to its bottom pin
    stack 2 5 1.05 [expr {$t(7) - 0.75}] 3.95 [expr {$t(7) + 0.75}] 0.15
    rect metal5 1.0 8.5 4.0 [expr {$t(7) + 0.75}]
    stack 3 5 1.05 8.55 3.95 11.45 0.15
    pin VB2 metal3 1.0 0.0 4.0 11.0

    # VB3 down over C2 and Ce, then along the bottom edge on met2
    stack 2 5 36.05 [expr {$t(8) - 0.75}] 38.95 [expr {$t(8) + 0.75}] 0.15
    rect metal5 36.0 8.5 39.0 [expr {$t(8) + 0.75}]
    stack 2 5 36.05 8.55 38.95 11.45 0.15
    rect metal2 36.5 0.6 38.5 9.0
    rect metal2 36.5 0.6 236.5 1.2
    pin VB3 metal2 234.0 0.0 236.5 2.0

    # VDD: met5 over the Ce row and up over Cd, m4 stub to the bottom pin
    set cey [lindex $ry 0]
    rect metal4 42.0 11.5 212.0 13.0
    foreach c {1 2 3 4} {
        set x [lindex $cx $c]
        set xl [expr {$x + 5.0 < 42.0 ? 42.0 : $x + 5.0}]
        rect metal4 $xl 12.0 [expr {$x + 25.0}] [expr {$cey + 0.395}]
    }
    stack 4 5 204.35 11.5 211.65 13 0.15
    set cdtop [expr {$cdy + $pdn_row_pitch + $u + 0.4}]
    set sx [expr {[lindex $cx 6] + 15.2}]
    rect metal5 204.0 11.35 212.0 [expr {$cdtop + 3.5}]
    rect metal5 204.0 [expr {$cdtop + 1.3}] [expr {$sx + 1.0}] [expr {$cdtop + 3.5}]
    rect metal4 [expr {$sx - 0.75}] [expr {$cdtop + 0.3}] [expr {$sx + 0.75}] [expr {$cdtop + 3.2}]
    stack 4 5 [expr {$sx - 0.8}] [expr {$cdtop + 1.45}] [expr {$sx + 0.8}] [expr {$cdtop + 3.15}] 0.15
    pin VDD metal4 150.0 0.0 154.0 [expr {$cey + 0.395}]

    # input-side VSS strap on met5 to the pin strap
    stack 3 5 51.05 70.85 54.95 76.15 0.15
    rect metal5 51.0 37.0 55.0 76.0
    rect metal5 51.0 37.0 184.8 40.6
    stack 3 5 180.85 37.05 184.75 40.55 0.15
    pin VSS metal3 170.0 0.0 195.0 2.0

    select top cell
}


# lna_core: the six leaves placed and wired
namespace eval core {
    # Stages two and three sit under the footer pins of lna_pdn, so their x follows S2 and S3.
    # The linear-range switch sits between stage one and stage two, above the D1 line.
    variable places {
        lna_stage1 {0 8} lna_lin_switch {171.5 8.5} lna_gain_switch {340 8} lna_bias {130.5 135.1}
        lna_pdn {232 53}
    }
    variable ports {}

    # A leaf's port rectangles in its own um, from the .mag file just written (magscale 1 2).
    # The tuning MIMs move D1, D2, D3 and stage three's right edge, so nothing here is fixed.
    proc read_ports {cell} {
        variable ports
        set file [open $cell.mag]
        foreach line [split [read $file] \n] {
            if {[lindex $line 0] eq "rlabel"} {
                lassign $line - - x1 y1 x2 y2 - name
                dict set ports $cell $name [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
            }
        }
        close $file
    }

    # a port's rectangle in the core, or one of its edges: x1, y1, x2 or y2
    proc at {cell name {edge ""}} {
        variable ports
        variable places
        lassign [dict get $places $cell] x0 y0
        lassign [dict get $ports $cell $name] x1 y1 x2 y2
        set r [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        if {$edge eq ""} {return $r}
        return [lindex $r [lsearch {x1 y1 x2 y2} $edge]]
    }

    proc draw {} {
        variable places
        variable ports
        foreach cell {lna_stage1 lna_stage2 lna_stage3 lna_gain_switch lna_lin_switch lna_bias lna_pdn} {
            read_ports $cell
        }
        lassign [dict get $places lna_pdn] px py
        foreach {cell footer} {lna_stage2 S2 lna_stage3 S3} {
            set x [expr {$px + [lindex [dict get $ports lna_pdn $footer] 0] \
                - [lindex [dict get $ports $cell $footer] 0]}]
            dict set places $cell [list $x 8]
        }

        load lna_core -silent
        foreach {cell corner} $places {
            lassign $corner x y
            box ${x}um ${y}um ${x}um ${y}um
            getcell $cell
            identify x[string map {lna_ "" gain_switch gain lin_switch lin} $cell]
        }
        wires
        pins
    }

    proc wires {} {
        set right [at lna_stage3 RFOUT x2]

        # The drain lines run along the channel under the stages, above the pins on the
        # bottom edge, and cross the tank VDD straps there (metal4 over metal3).

        # D1 from stage one down and over to stage two's input, past the linear-range switch
        lassign [at lna_stage1 D1] x1 y1 x2 y2
        rect metal4 $x1 0 $x2 $y2
        lassign [at lna_stage2 IN] ix1 iy1 ix2 iy2
        set rise [expr {$ix1 - 5}]
        rect metal4 $x1 4 [expr {$rise + 4}] 8
        rect metal4 $rise 4 [expr {$rise + 4}] $iy2
        rect metal4 $rise $iy1 $ix2 $iy2
        lassign [at lna_lin_switch D1] x1 y1 x2 y2
        rect metal4 $x1 4 $x2 $y2

        # D2 from stage two to the gain switch and stage three
        lassign [at lna_stage2 D2] x1 y1 x2 y2
        rect metal4 $x1 0 $x2 $y2
        lassign [at lna_stage3 IN] ix1 iy1 ix2 iy2
        set jog [expr {$ix1 - 6}]
        rect metal4 $x1 4 [expr {$jog + 4}] 8
        rect metal4 $jog 4 [expr {$jog + 4}] $iy2
        rect metal4 $jog $iy1 $ix2 $iy2
        lassign [at lna_gain_switch D2] x1 y1 x2 y2
        rect metal3 $x1 4 $x2 $y2
        stack 3 4 $x1 4 $x2 8

        lassign [at lna_stage3 D3] x1 y1 x2 y2
        rect metal4 $x1 0 $x2 $y2

        # Tank VDD straps, each from its stage's tank to a pin beside the drain pin. Stage
        # one's VDD metal ends at the bottom plate of Ct11, 1.4 um above the cell's edge, and
        # runs along the bottom edge under D1 to the VDD1 pin past the linear-range switch.
        set x1 [expr {[at lna_stage1 VDD x1] - 0.5}]
        rect metal3 $x1 0 [expr {$x1 + 6}] 10.5
        lassign [at lna_lin_switch VDD1] vx1 vy1 vx2 vy2
        rect metal3 $x1 0 [expr {$vx2 + 3}] 3
        rect metal3 $vx1 0 $vx2 $vy2
        lassign [at lna_stage2 VDD] x1 y1 x2 y2
        set strap [expr {[at lna_stage2 D2 x2] + 3}]
        rect metal3 [expr {$x2 - 2}] $y1 [expr {$strap + 6}] [expr {$y2 + 6}]
        rect metal3 $strap 0 [expr {$strap + 6}] [expr {$y2 + 6}]

        # Stage three's strap is metal5 over M3, clear of the D3 metal, and meets the VDD metal
        # above the de-Q resistor.
        lassign [at lna_stage3 VDD] x1 y1 x2 y2
        set strap [expr {[at lna_stage3 D3 x1] - 10}]
        stack 3 5 $x1 [expr {$y1 - 8}] $x2 [expr {$y1 - 1}]
        rect metal5 $strap [expr {$y1 - 8}] $x2 [expr {$y1 - 1}]
        rect metal5 $strap 0 [expr {$strap + 8}] [expr {$y1 - 1}]

        # footer sources and stage bias from lna_pdn, across the channel under it
        foreach {cell name} {lna_stage2 S2 lna_stage3 S3} {
            lassign [at $cell $name] x1 y1 x2 y2
            set top [at lna_pdn $name y1]
            rect metal3 $x1 $y1 $x2 [expr {$top - 0.3}]
            stack 3 4 $x1 [expr {$top - 1.7}] $x2 [expr {$top - 0.3}]
            rect metal4 $x1 [expr {$top - 1.7}] $x2 [expr {$top + 0.5}]
        }
        lassign [at lna_stage2 VB2] x1 y1 x2 y2
        lassign [at lna_pdn VB2] px1 py1 px2 py2
        rect metal3 $x1 $y1 $x2 [expr {$py1 - 0.5}]
        rect metal3 $px1 [expr {$py1 - 2.5}] $x2 [expr {$py1 - 0.5}]
        rect metal3 $px1 [expr {$py1 - 2.5}] $px2 [expr {$py1 + 0.5}]
        lassign [at lna_stage3 VB3] x1 y1 x2 y2
        lassign [at lna_pdn VB3] px1 py1 px2 py2
        rect metal3 $x1 $y1 $x2 [expr {$py1 - 0.5}]
        stack 2 3 $x1 [expr {$py1 - 2.5}] $x2 [expr {$py1 - 0.5}]
        rect metal2 $x1 [expr {$py1 - 2.5}] $px2 [expr {$py1 - 1.0}]
        rect metal2 $px1 [expr {$py1 - 2.5}] $px2 [expr {$py1 + 0.5}]

        # HG from the bias to the gain switch and the top edge
        lassign [at lna_gain_switch HG] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 51.8
        stack 2 3 $x1 50.6 $x2 51.8
        rect metal2 183 50.6 $x2 51.8
        rect metal2 183 50.6 184.2 [at lna_pdn EN y2]
        lassign [at lna_bias HG] x1 y1 x2 y2
        rect metal3 $x1 $y1 184.2 $y2
        stack 2 3 183 $y1 184.2 $y2

        # stage-three return: stage two, the footers and stage three on one met5 bus
        rect metal5 245 43.5 $right 46.5
        foreach cell {lna_stage2 lna_stage3} {
            lassign [at $cell VSS] x1 y1 x2 y2
            rect metal3 $x1 $y1 $x2 46.5
            stack 3 5 $x1 43.5 $x2 46.5
        }
        lassign [at lna_pdn VSS] x1 y1 x2 y2
        rect metal3 $x1 43.5 $x2 $y2
        stack 3 5 $x1 43.5 $x2 46.5

        # The input-side references (stage one and the bias) reach the VSS pin on a strap of
        # their own, so that stage three's return current does not flow in the input loop.
        rect metal5 180 39.4 $right 41.9
        rect metal5 180 39.4 183 80
        rect metal5 130.5 76 183 80
        foreach cell {lna_stage1 lna_bias} {
            lassign [at $cell VSS] x1 y1 x2 y2
            rect metal3 $x1 76 $x2 [expr {max($y2, 80)}]
            rect metal3 $x1 [expr {min($y1, 76)}] $x2 $y2
            stack 3 5 $x1 76 $x2 80
        }
        rect metal5 [expr {$right - 3}] 39.4 $right 46.5

        # VSSI: straight out to the left edge from where stage one and the bias join the strap
        rect metal5 0 76 132 82

        # VDD bus
        rect metal4 176 47 $right 50
        lassign [at lna_pdn VDD] x1 y1 x2 y2
        rect metal4 $x1 47 $x2 [expr {$y1 + 0.5}]
        foreach cell {lna_stage2 lna_gain_switch lna_stage3} {
            lassign [at $cell VDD] x1 y1 x2 y2
            rect metal3 $x1 $y1 $x2 50
            stack 3 4 $x1 47 $x2 50
        }
        foreach cell {lna_stage1 lna_bias} {
            lassign [at $cell VDD] x1 y1 x2 y2
            rect metal3 $x1 [expr {min($y1, 72)}] $x2 [expr {max($y2, 74)}]
            stack 3 4 $x1 72 $x2 74
        }
        rect metal4 [at lna_bias VDD x1] 72 178 74
        rect metal4 176 47 178 74

        # Linear-range switch: VDD up to the bus, VSS to the input-side strap, LIN up the
        # channel beside lna_pdn to the top edge
        lassign [at lna_lin_switch VDD] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 50
        stack 3 4 $x1 47 $x2 50
        lassign [at lna_lin_switch VSS] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 41.9
        stack 3 5 [expr {$x2 - 3}] 39.4 $x2 41.9
        lassign [at lna_lin_switch LIN] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 [at lna_pdn EN y2]

        # VB1 and VCAS from lna_pdn down to stage one, VB1 on met1 under the other crossings
        lassign [at lna_stage1 VB1] x1 y1 x2 y2
        rect metal2 $x1 $y1 $x2 102
        stack 1 2 $x1 100 $x2 102
        rect metal1 $x1 100 186.2 102
        stack 1 2 185 100 186.2 102
        lassign [at lna_pdn VB1] px1 py1 px2 py2
        rect metal2 185 100 186.2 $py2
        rect metal2 185 $py1 $px2 $py2
        lassign [at lna_stage1 VCAS] x1 y1 x2 y2
        lassign [at lna_pdn VCAS] px1 py1 px2 py2
        rect metal4 $x1 $y1 $x2 108
        rect metal4 $x1 106 189.5 108
        rect metal4 188.5 106 189.5 $py2
        stack 2 4 188.5 $py1 190.5 $py2
        rect metal2 188.5 $py1 $px2 $py2

        # mirror outputs straight across to lna_pdn, and IREF_I with a jog
        foreach name {VCASM VB3M VB2M VB1M} {
            lassign [at lna_bias $name] x1 y1 x2 y2
            set px2 [at lna_pdn $name x2]
            rect metal3 $x1 $y1 191.2 $y2
            stack 2 3 190 $y1 191.2 $y2
            rect metal2 190 $y1 $px2 $y2
        }
        lassign [at lna_bias IREF_I] x1 y1 x2 y2
        lassign [at lna_pdn IREF_I] px1 py1 px2 py2
        rect metal3 $x1 $y1 187.8 $y2
        stack 2 3 186.8 $y1 187.8 $y2
        rect metal2 186.8 $y1 187.8 $py2
        rect metal2 186.8 $py1 $px2 $py2
    }

    # core ports in the schematic's order, on the edges
    proc pins {} {
        set right [at lna_stage3 RFOUT x2]
        pin G1 metal4 {*}[at lna_stage1 G1]
        pin S1 metal3 {*}[at lna_stage1 S1]
        pin D1 metal4 [at lna_stage1 D1 x1] 0 [at lna_stage1 D1 x2] 2.5
        set x1 [expr {[at lna_lin_switch VDD1 x2] - 3}]
        pin VDD1 metal3 $x1 0 [expr {$x1 + 6}] 2.5
        pin D2 metal4 [at lna_stage2 D2 x1] 0 [at lna_stage2 D2 x2] 2.5
        set x1 [expr {[at lna_stage2 D2 x2] + 3}]
        pin VDD2 metal3 $x1 0 [expr {$x1 + 6}] 2.5
        pin D3 metal4 [at lna_stage3 D3 x1] 0 [at lna_stage3 D3 x2] 2
        set x1 [expr {[at lna_stage3 D3 x1] - 10}]
        pin VDD3 metal5 $x1 0 [expr {$x1 + 8}] 2.5
        pin RFOUT metal3 {*}[at lna_stage3 RFOUT]
        pin EN metal3 {*}[at lna_pdn EN]
        pin HG metal2 183 [expr {[at lna_pdn EN y2] - 2}] 184.2 [at lna_pdn EN y2]
        pin IREF metal3 {*}[at lna_pdn IREF]
        pin VDD metal4 [expr {$right - 3}] 47 $right 50
        pin VSS metal5 [expr {$right - 3}] 39.4 $right 46.5
        pin VSSI metal5 0 76 2 82
        set x1 [at lna_lin_switch LIN x1]
        set y2 [at lna_pdn EN y2]
        pin LIN metal3 $x1 [expr {$y2 - 2}] [at lna_lin_switch LIN x2] $y2
    }
}

proc draw_lna_core {} {core::draw}

# build: the leaves are written first, because the core reads their port rectangles back
foreach cell {lna_stage1 lna_bias lna_stage2 lna_gain_switch lna_lin_switch lna_stage3 lna_pdn} {
    draw_$cell
}
writeall force
draw_lna_core
writeall force
load lna_core
gds write lna_core.gds
quit -noprompt
