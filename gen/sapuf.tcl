# sapuf family: the RCSFF sense amplifier with tied inputs and a NAND slave
# whose stacks put the P (PB) gated nfet next to VGND, drawn mirror-symmetric
# about the cell's centre line.
#
# Left half, n row: the slave Q |NA1| . |NA2| VGND, the strip P |N3| X, and
# half of the centre strip VGND |N1a| S |N5| X |N2| Y ..., whose N2 sits on
# the centre line. p row: VPWR |PA2| Q |PA1| VPWR, P |P3| VPWR over N3 and
# P |P1| VPWR over N1a. The right half is the mirror image with P and PB,
# X and Y, Q and Q_N exchanged. Only the four nets that must cross the centre
# line (P, PB, Q, Q_N) break the symmetry: each runs on its own met2 track.

namespace eval sapuf {
    variable pitch 0.43
    # a gate beside a tall finger, with the diffusion step between them
    variable tall_side 0.48
    # P1 sits this far outside its N1 finger, as in the rcsff family
    variable p1_shift 0.1
    # met2 tracks of the crossing nets
    # The tracks are spaced alike about CLK's, so that P and PB each have
    # CLK on one side and Q_N or Q on the other, over equal lengths
    variable track {qn 0.77 p 1.12 clk 1.46 pb 1.80 q 2.15}
}

proc sapuf::n1_top {sizes} {
    set n1 [dict get $sizes n1]
    return [expr {$dev::n_bottom + [dict get $n1 w] / [dict get $n1 nf]}]
}

proc sapuf::n2_top {sizes} {
    return [expr {$dev::n_bottom + [dict get $sizes n2 w]}]
}

# x positions of the left half, named after devices and contacts
proc sapuf::columns {sizes} {
    variable pitch
    variable tall_side
    variable p1_shift
    set centre [expr {$cell::width / 2.0}]
    set cg $dev::contact_gate

    # centre strip, outwards from N2
    set x(n2) $centre
    set x(x_main) [expr {$x(n2) - $cg}]
    set x(n5) [expr {$x(n2) - $tall_side}]
    set x(n1a) [expr {$x(n5) - $tall_side}]
    set x(s) [expr {($x(n1a) + $x(n5)) / 2.0}]
    set x(vgnd_main) [expr {$x(n1a) - $cg}]
    set x(main_left) [expr {$x(vgnd_main) - $dev::strip_end}]

    # strip P |N3| X
    set gap [expr {2 * $dev::strip_end + $dev::strip_space}]
    set x(x_n3) [expr {$x(vgnd_main) - $gap}]
    set x(n3) [expr {$x(x_n3) - $cg}]
    set x(p_n3) [expr {$x(n3) - $cg}]

    # slave strip Q |NA1| QA |NA2| VGND
    set x(vgnd_slave) [expr {$x(p_n3) - $gap}]
    set x(na2) [expr {$x(vgnd_slave) - $cg}]
    set x(na1) [expr {$x(na2) - $pitch}]
    set x(q_n) [expr {$x(na1) - $cg}]
    set x(q_p) [expr {$x(na1) + $cg}]

    # p row: P1 over N1a with its drain P towards N3
    set x(p1) [expr {$x(n1a) + $p1_shift}]
    set lp [dict get $sizes p1 l]
    set x(p_p1) [expr {$x(p1) - $lp / 2.0 - 0.055 - 0.085}]
    set x(vpwr_p1) [expr {$x(p1) + $lp / 2.0 + 0.055 + 0.085}]
    set x(vpwr_p3) [expr {$x(n3) + $cg}]

    # gate pads moved off their columns
    set x(pb_pad) [expr {$x(n3) + 0.2}]
    return [array get x]
}

proc sapuf::check_sizes {sizes} {
    foreach {row devices width} {
        n {n3 n4 n5 n6 na1 na2 nb1 nb2} 0.420
        p {p1 p2 p3 p4 pa1 pa2 pb1 pb2} 0.550
    } {
        foreach device $devices {
            set d [dict get $sizes $device]
            if {[format %.3f [expr {[dict get $d w] / [dict get $d nf]}]] != $width} {
                error "sapuf: the $row row is drawn at $width um fingers, $device is [dict get $d w] in [dict get $d nf]"
            }
        }
    }
    foreach device {p2 p3 p4 pa1 pa2 pb1 pb2 n3 n4 n5 n6 na1 na2 nb1 nb2} {
        if {[dict get $sizes $device l] != [expr {$device eq "p2" ? [dict get $sizes p1 l] : 0.15}]} {
            error "sapuf: $device is drawn at its row's length, sizes give [dict get $sizes $device l]"
        }
    }
    set n1 [dict get $sizes n1]
    if {[dict get $n1 nf] != 2 || [dict get $sizes n2 nf] != 1} {
        error "sapuf: N1 is drawn as two fingers and N2 as one, sizes give [dict get $n1 nf] and [dict get $sizes n2 nf]"
    }
    # The CLK pad over N1's fingers and the VPWR pad over N2 keep their
    # contacts 0.19 um above the fingers and the nwell 0.34 um, under the p row.
    set top [n1_top $sizes]
    if {$top < $dev::n_top || $top > 1.20 || [n2_top $sizes] < $dev::n_top || [n2_top $sizes] > 1.09} {
        error "sapuf: N1 fingers reach 0.655 to 1.20 um and N2 0.655 to 1.09 um, sizes give [format %.3f $top] and [format %.3f [n2_top $sizes]]"
    }
    set models [lsort -unique [lmap device {n1 n2 n3 n4 n5 n6 na1 na2 nb1 nb2} {dict get $sizes $device model}]]
    if {$models ne "nfet_01v8_lvt"} {
        error "sapuf: every nfet is nfet_01v8_lvt, because lvtn runs the whole row; sizes give $models"
    }
}

proc sapuf::draw {name sites} {
    set sizes [sizes::cell $name]
    sapuf::check_sizes $sizes
    cell::begin $name $sites
    array set x [sapuf::columns $sizes]

    cell::mirrored {
        sapuf::place_devices $sizes x
        sapuf::shape_wells $sizes x
        sapuf::route_supplies $sizes x
        sapuf::route_sense_nodes $sizes x
        sapuf::route_local x
    }
    sapuf::route_crossings x
    cell::finish [sapuf::ports $sizes x] [sapuf::hints $sizes x]
}

# Devices
proc sapuf::place_devices {sizes xname} {
    upvar $xname x
    set end $dev::strip_end
    set centre [expr {$cell::width / 2.0}]
    set n1_top [n1_top $sizes]
    set n2_top [n2_top $sizes]
    set lvt {ntype nfetlvt}

    # diffusion; the centre strip is drawn whole, and again by the mirror
    dev::n_strip [expr {$x(q_n) - $end}] [expr {$x(vgnd_slave) + $end}]
    dev::n_strip [expr {$x(p_n3) - $end}] [expr {$x(x_n3) + $end}]
    dev::n_strip $x(main_left) [expr {2 * $centre - $x(main_left)}]
    dev::p_strip [expr {$x(q_n) - $end}] [expr {$x(vgnd_slave) + $end}]
    dev::p_strip [expr {$x(p_n3) - $end}] [expr {$x(vpwr_p3) + $end}]
    dev::p_strip [expr {$x(p_p1) - $end}] [expr {$x(vpwr_p1) + $end}]

    # tall diffusion of N1a and N2, stepped 0.075 um clear of N5's poly
    set n5_left [expr {$x(n5) - 0.075 - 0.075}]
    set n5_right [expr {$x(n5) + 0.075 + 0.075}]
    cell::rect ndiff $x(main_left) $dev::n_top $n5_left $n1_top
    cell::rect ndiff $n5_right $dev::n_top [expr {2 * $centre - $n5_right}] $n2_top

    # gates
    foreach g {na1 na2 n3} {
        dev::gate $x($g) full 0.15 0.15 0 0 $lvt
    }
    set lp [dict get $sizes p1 l]
    dev::gate $x(n1a) full 0.15 $lp 0 0 [dict merge $lvt [list ntop $n1_top pshift [expr {$x(p1) - $x(n1a)}]]]
    set bar [expr {$n2_top + 0.075}]
    dev::gate $x(n5) n 0.15 0.15 [expr {$bar + 0.15}] 0 $lvt
    dev::gate $x(n2) n 0.15 0.15 [expr {$bar + 0.15}] 0 [dict merge $lvt [list ntop $n2_top]]

    # N5, N2 and N6 share one poly comb with a VPWR pad on the centre line,
    # level with the CLK pads, so that one poly-contact cut serves both
    cell::rect poly [expr {$x(n5) - 0.075}] $bar [expr {2 * $centre - $x(n5) + 0.075}] [expr {$bar + 0.15}]
    set y [expr {$n1_top + 0.19 + 0.085}]
    cell::rect poly [expr {$centre - 0.135}] [expr {$y - 0.165}] [expr {$centre + 0.135}] [expr {$y + 0.165}]
    cell::cut pc $centre $y
    cell::rect locali [expr {$centre - 0.085}] [expr {$y - 0.165}] [expr {$centre + 0.085}] $cell::height
    set x(comb_pad) $y

    # CLK pad over N1a, lying flat, its contact 0.19 um above the finger
    set y [expr {$n1_top + 0.19 + 0.085}]
    cell::rect poly [expr {$x(n1a) - 0.165}] [expr {$y - 0.135}] [expr {$x(n1a) + 0.165}] [expr {$y + 0.135}]
    cell::cut pc $x(n1a) $y
    cell::rect locali [expr {$x(n1a) - 0.165}] [expr {$y - 0.085}] [expr {$x(n1a) + 0.165}] [expr {$y + 0.085}]
    set x(clk_pad) $y

    # slave pads: Q_N low, P high; PB on N3/P3 low and off its column
    dev::pad $x(na1) a
    dev::pad $x(na2) b
    set a [dev::level_y a]
    dev::pad $x(n3) a [expr {$x(pb_pad) - $x(n3)}]
    cell::rect poly $x(n3) [expr {$a - 0.165}] $x(pb_pad) [expr {$a + 0.165}]
}

# The nwell steps up over the tall fingers so that it keeps 0.34 um from
# them (diff/tap.9), and the pwell follows it.
proc sapuf::shape_wells {sizes xname} {
    upvar $xname x
    set centre [expr {$cell::width / 2.0}]
    set left [expr {$x(main_left) - 0.34}]
    set bottom [expr {[n1_top $sizes] + 0.34}]
    set right [expr {2 * $centre - $left}]
    box values ${left}um 1.305um ${right}um ${bottom}um
    erase nwell
    cell::rect pwell $left 1.005 $right $bottom
}

proc sapuf::route_supplies {sizes xname} {
    upvar $xname x
    foreach c {vgnd_slave vgnd_main} {
        dev::n_contact $x($c) -0.085
    }
    # the slave's pull-ups are VPWR |PA2| Q |PA1| VPWR
    foreach c {q_n vgnd_slave vpwr_p3 vpwr_p1} {
        dev::p_contact $x($c) {} $cell::height
    }
}

# X on met1 t0 between N3's strip and the centre strip, S on t1 across the
# centre line. S falls as CLK rises, and P's track passes 0.255 um above S's
# wire, which kicked P 5 mV down against PB in the nominal cell. S therefore
# has a second wire above PB's track, joined on the centre line, at the
# height that gives P and PB the same capacitance to S within 4 aF.
proc sapuf::route_sense_nodes {sizes xname} {
    upvar $xname x
    variable track
    set centre [expr {$cell::width / 2.0}]
    set t0 [dev::track t0]
    set t1 [dev::track t1]

    dev::n_contact $x(x_n3)
    dev::n_contact $x(x_main)
    dev::mcon $x(x_n3) $t0
    dev::mcon $x(x_main) $t0
    dev::hwire metal1 $t0 $x(x_n3) $x(x_main) 0.23

    dev::n_contact $x(s) {} [expr {$t1 + 0.085}]
    dev::mcon $x(s) $t1
    dev::hwire metal1 $t1 $x(s) $centre 0.14
    set y [expr {[dict get $track pb] + 0.195}]
    dev::vwire metal1 $centre $t1 [expr {$y + 0.07}] 0.14
    dev::hwire metal1 $y $x(s) $centre 0.14
}

# Q, P and the pads that stay in their own half
proc sapuf::route_local {xname} {
    upvar $xname x
    set t0 [dev::track t0]
    set tp [dev::track tp]
    set a [dev::level_y a]
    set b [dev::level_y b]

    # Q: n contact up a met1 riser to the p contact between PA2 and PA1
    dev::n_contact $x(q_n)
    dev::mcon $x(q_n) $t0
    dev::vwire metal1 $x(q_n) [expr {$t0 - 0.115}] [expr {$tp + 0.115}]
    dev::p_contact $x(q_p)
    dev::mcon $x(q_p) $tp
    dev::hwire metal1 $tp $x(q_n) $x(q_p) 0.23

    # Q_N pad reaches right on li to its via over the slave's VGND
    cell::rect locali [expr {$x(na1) - 0.085}] [expr {$a - 0.165}] [expr {$x(vgnd_slave) + 0.085}] [expr {$a + 0.165}]

    # P: N3's and P3's drains on one li column, the NA2/PA1 pad on an li
    # bar at level b, and P1's drain over a bar at 1.80 um
    dev::n_contact $x(p_n3)
    dev::p_contact $x(p_n3)
    cell::rect locali [expr {$x(p_n3) - 0.085}] 0.255 [expr {$x(p_n3) + 0.085}] 2.465
    cell::rect locali [expr {$x(na2) - 0.085}] [expr {$b - 0.165}] [expr {$x(p_n3) + 0.085}] [expr {$b + 0.165}]
    set y 1.80
    dev::p_contact $x(p_p1)
    cell::rect locali [expr {$x(p_n3) - 0.085}] [expr {$y - 0.085}] [expr {$x(p_p1) + 0.085}] [expr {$y + 0.085}]
    cell::rect locali [expr {$x(p_p1) - 0.085}] [expr {$y - 0.085}] [expr {$x(p_p1) + 0.085}] 2.465
}

# The crossing nets: each has its own met2 track, so this part is drawn once
# for the left half's nets and once, with the sides exchanged, for the right's.
proc sapuf::route_crossings {xname} {
    upvar $xname x
    variable track
    set w $cell::width
    set a [dev::level_y a]
    set t0 [dev::track t0]

    # CLK: its two pads on a track of its own across the centre line
    set y [dict get $track clk]
    sapuf::stack $x(n1a) $y
    sapuf::stack [expr {$w - $x(n1a)}] $y
    dev::hwire metal2 $y $x(n1a) [expr {$w - $x(n1a)}]

    # P: from its li column to the N4/P4 pad, with an li riser at the pad
    set y [dict get $track p]
    set pad [expr {$w - $x(pb_pad)}]
    sapuf::stack $x(p_n3) $y
    cell::rect locali [expr {$pad - 0.085}] $a [expr {$pad + 0.085}] [expr {$y + 0.085}]
    sapuf::stack $pad $y
    dev::hwire metal2 $y $x(p_n3) $pad
    # a met1 stub that mirrors PB's riser, so that both see the same wiring
    dev::vwire metal1 $pad [expr {$a - 0.145}] [expr {[dict get $track pb] + 0.16}] 0.14

    # PB: from its li column to the N3/P3 pad, with a met1 riser at the pad,
    # because P's li crosses above it
    set y [dict get $track pb]
    sapuf::stack [expr {$w - $x(p_n3)}] $y
    dev::mcon $x(pb_pad) $a v
    dev::vwire metal1 $x(pb_pad) [expr {$a - 0.145}] [expr {$y + 0.16}] 0.14
    dev::via1 $x(pb_pad) $y h
    dev::hwire metal2 $y $x(pb_pad) [expr {$w - $x(p_n3)}]

    # Q: from its riser to the NB1/PB2 pad's via, with a met1 riser there
    set y [dict get $track q]
    set via [expr {$w - $x(vgnd_slave)}]
    dev::via1 $x(q_n) $y h
    dev::mcon $via $a v
    dev::vwire metal1 $via [expr {$a - 0.145}] [expr {$y + 0.16}] 0.26
    dev::via1 $via $y
    dev::hwire metal2 $y $x(q_n) $via

    # Q_N: from its riser to the NA1/PA2 pad's via, with a met1 riser down
    set y [dict get $track qn]
    set riser [expr {$w - $x(q_n)}]
    dev::via1 $riser $y
    dev::mcon $x(vgnd_slave) $a v
    # the riser runs on up as far as Q's, its mirror image, as a stub
    dev::vwire metal1 $x(vgnd_slave) [expr {$y - 0.16}] [expr {[dict get $track q] + 0.16}] 0.26
    dev::via1 $x(vgnd_slave) $y
    dev::hwire metal2 $y $x(vgnd_slave) $riser
}

# mcon and via1 on an li wire
proc sapuf::stack {x y} {
    dev::mcon $x $y h
    dev::via1 $x $y h
}

proc sapuf::ports {sizes xname} {
    upvar $xname x
    set w $cell::width
    return [concat [list \
        CLK locali [expr {$x(n1a) - 0.085}] [expr {$x(clk_pad) - 0.085}] [expr {$x(n1a) + 0.085}] [expr {$x(clk_pad) + 0.085}] input clock \
    ] [cell::supply_ports] [list \
        Q locali [expr {$x(q_p) - 0.085}] 2.215 [expr {$x(q_p) + 0.085}] 2.385 output signal \
        Q_N locali [expr {$w - $x(q_p) - 0.085}] 2.215 [expr {$w - $x(q_p) + 0.085}] 2.385 output signal \
    ]]
}

# Mask hints
# lvtn runs the whole row as in the rcsff family, and rises 0.18 um above the
# tall fingers. Over them the poly-contact cut starts just below the cut that
# Magic draws around the CLK and comb contacts, and hvtp starts 0.38 um above
# the raised lvtn (lvtn.9).
proc sapuf::hints {sizes xname} {
    upvar $xname x
    set w $cell::width
    set centre [expr {$w / 2.0}]
    set n1_top [n1_top $sizes]
    set n2_top [n2_top $sizes]
    set top [expr {$dev::n_top + 0.18}]
    set lvtn [cell::lvtn_band $top]
    lappend lvtn [expr {$x(n1a) - 0.075 - 0.18}] $top [expr {$w - $x(n1a) + 0.075 + 0.18}] [expr {$n1_top + 0.18}]

    set low $cell::npc_bottom
    set high $cell::npc_top
    # on the 10 nm grid of the hints, and at or below the cut that Magic
    # draws around the CLK and comb contacts
    set raised [expr {floor(($n1_top + 0.19 - 0.1) * 100.0 + 1e-6) / 100.0}]
    set npc [list 0 $low $x(main_left) $high \
        $x(main_left) $raised [expr {$w - $x(main_left)}] $high \
        [expr {$w - $x(main_left)}] $low $w $high]
    return [dict create LVTN $lvtn NPC $npc \
        HVTP [list 0 [expr {$n1_top + 0.18 + 0.38}] $w $cell::height]]
}
