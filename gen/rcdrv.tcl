# Type-A clock driver family: inverter pair A -> AN -> G, nfet source
# follower from VPWR to X, pull-down on AN and a bleeder on X.
#
# One n diffusion runs, left to right: the bleeder's two strips under one
# poly (M | top | X above, M | bottom | VGND below), the tall strip
# X |F| VPWR |F| X |F| VPWR |F| X |PD| VGND |NG| G, and then VGND |NA| AN.
# The p row holds G |PG| VPWR |PA| AN at the right end only.

namespace eval rcdrv {}

proc rcdrv::finger {size} {
    return [expr {[dict get $size w] / [dict get $size nf]}]
}

proc rcdrv::check_sizes {sizes} {
    set follower [dict get $sizes follower]
    set pulldown [dict get $sizes pulldown]
    if {abs([finger $follower] - [finger $pulldown]) > 1e-9 || [dict get $follower nf] != 4} {
        error "rcdrv: the tall strip holds four follower fingers and one pull-down finger of one width, sizes give [finger $follower] and [finger $pulldown]"
    }
    foreach device {input_n gate_n bleeder_top bleeder_bottom} {
        if {abs([finger [dict get $sizes $device]] - 0.42) > 1e-9} {
            error "rcdrv: $device is drawn at 0.42 um, sizes give [finger [dict get $sizes $device]]"
        }
    }
    foreach device {input_p gate_p} {
        if {abs([finger [dict get $sizes $device]] - 0.55) > 1e-9} {
            error "rcdrv: $device is drawn at 0.55 um, sizes give [finger [dict get $sizes $device]]"
        }
    }
    if {[dict get $sizes bleeder_top l] != [dict get $sizes bleeder_bottom l]} {
        error "rcdrv: the bleeder halves share one poly, so their lengths must agree"
    }
    # lvtn covers the whole n row, so Magic extracts every nfet as lvt.
    foreach device {follower pulldown input_n gate_n bleeder_top bleeder_bottom} {
        if {[dict get $sizes $device model] ne "nfet_01v8_lvt"} {
            error "rcdrv: $device lies under the lvtn band and must be nfet_01v8_lvt, sizes give [dict get $sizes $device model]"
        }
    }
    foreach device {input_p gate_p} {
        if {[dict get $sizes $device model] ne "pfet_01v8_hvt"} {
            error "rcdrv: $device lies under hvtp and must be pfet_01v8_hvt"
        }
    }
}

# Heights in um.
proc rcdrv::rows {sizes} {
    set y(tall_top) [expr {$dev::n_bottom + [finger [dict get $sizes follower]]}]
    set y(upper_bottom) [expr {$dev::n_top + 0.27}]
    set y(upper_top) [expr {$y(upper_bottom) + [finger [dict get $sizes bleeder_top]]}]
    # poly contacts keep 0.19 um from the diffusion below (licon.14)
    set y(pad) [expr {$y(tall_top) + 0.19 + 0.085}]
    set y(bleeder_pad) [expr {$y(upper_top) + 0.19 + 0.085}]
    set y(bar_bottom) [expr {$y(pad) - 0.135}]
    set y(bar_top) [expr {$y(pad) + 0.135}]
    set y(well) [expr {max($y(tall_top), $y(upper_top)) + 0.34}]
    set y(x_track) 0.5
    set y(g_track) 2.22
    return [array get y]
}

# Gate and contact x positions, left to right.
proc rcdrv::columns {sizes} {
    set length [dict get $sizes bleeder_top l]
    # the upper bleeder strip keeps 0.34 um from the neighbour's nwell,
    # which reaches 0.19 um into the cell
    set x(middle) 0.655
    set x(bleeder_left) [expr {$x(middle) + 0.14}]
    set x(bleeder_right) [expr {$x(bleeder_left) + $length}]
    set x(bleeder_vgnd) [expr {$x(bleeder_right) + 0.14}]
    set x(bleeder_pad) [expr {$x(bleeder_right) - 0.2}]
    set x(x1) [expr {$x(bleeder_vgnd) + 0.125 + 0.27 + 0.125}]
    set step 0.43
    foreach name {f1 v1 f2 x2 f3 v2 f4 x3 pd vg} index {1 2 3 4 5 6 7 8 9 10} {
        set x($name) [expr {$x(x1) + $index * $step / 2.0}]
    }
    # The tall strip steps down between VGND and NG, 0.075 um from NG's poly
    # and 0.25 um past PD's gate (poly.4, poly.7).
    set x(tall_right) [expr {$x(vg) + 0.125}]
    set x(ng) [expr {$x(pd) + 0.5}]
    set x(g_n) [expr {$x(ng) + 0.215}]
    set x(na_vgnd) [expr {$x(g_n) + 0.125 + 0.27 + 0.125}]
    set x(na) [expr {$x(na_vgnd) + 0.215}]
    set x(an) [expr {$x(na) + 0.215}]
    set x(pg) [expr {$x(na) - 0.43}]
    set x(p_vpwr) [expr {$x(na) - 0.215}]
    set x(g_p) [expr {$x(pg) - 0.215}]
    set x(an_pad) [expr {($x(pd) + $x(ng)) / 2.0}]
    set x(a_pad) [expr {$x(na) - 0.13}]
    set x(right) [expr {$x(an) + 0.125}]
    return [array get x]
}

proc rcdrv::draw {name sites} {
    set sizes [sizes::cell $name]
    rcdrv::check_sizes $sizes
    array set x [rcdrv::columns $sizes]
    array set y [rcdrv::rows $sizes]
    set width [expr {$sites * $cell::site_width}]
    if {$x(right) + 0.14 > $width + 1e-9} {
        error "rcdrv: $name needs [format %.3f [expr {$x(right) + 0.14}]] um, more than $sites sites"
    }
    # An lvt gate must keep 0.74 um from the hvt pull-ups: 0.18 of lvtn, 0.38
    # to hvtp (lvtn.9) and 0.18 of hvtp.
    if {$x(pg) - $x(pd) < 0.15 + 0.74 - 1e-9} {
        error "rcdrv: PD and PG are [expr {$x(pg) - $x(pd)}] um apart"
    }
    cell::begin $name $sites

    rcdrv::place_devices $sizes x y
    rcdrv::shape_wells x y
    rcdrv::route_supplies x y
    rcdrv::route_output x y
    rcdrv::route_gate x y
    rcdrv::route_input x y
    cell::finish [rcdrv::ports x y] [rcdrv::hints x y]
}

proc rcdrv::place_devices {sizes xname yname} {
    upvar $xname x $yname y
    set lvt {ntype nfetlvt}

    # diffusion
    cell::rect ndiff 0.53 $dev::n_bottom [expr {$x(bleeder_vgnd) + 0.125}] $dev::n_top
    cell::rect ndiff 0.53 $y(upper_bottom) $x(x1) $y(upper_top)
    cell::rect ndiff [expr {$x(x1) - 0.125}] $dev::n_bottom $x(tall_right) $y(tall_top)
    cell::rect ndiff [expr {$x(x1) - 0.125}] $dev::n_bottom [expr {$x(g_n) + 0.125}] $dev::n_top
    dev::n_strip [expr {$x(na_vgnd) - 0.125}] [expr {$x(an) + 0.125}]
    dev::p_strip [expr {$x(g_p) - 0.125}] [expr {$x(an) + 0.125}]

    # bleeder: one poly over both strips
    cell::rect poly $x(bleeder_left) [expr {$dev::n_bottom - 0.13}] $x(bleeder_right) [expr {$y(upper_top) + 0.13}]
    cell::rect nfetlvt $x(bleeder_left) $dev::n_bottom $x(bleeder_right) $dev::n_top
    cell::rect nfetlvt $x(bleeder_left) $y(upper_bottom) $x(bleeder_right) $y(upper_top)

    # follower and pull-down
    set tall [dict merge $lvt [list ntop $y(tall_top)]]
    foreach g {f1 f2 f3 f4 pd} {
        dev::gate $x($g) n 0.15 0.15 $y(bar_bottom) 0 $tall
    }
    cell::rect poly [expr {$x(f1) - 0.075}] $y(bar_bottom) [expr {$x(f4) + 0.075}] $y(bar_top)

    # pre-stage; the AN bar joins PD, NG and PG
    dev::gate $x(ng) n 0.15 0.15 $y(bar_bottom) 0 $lvt
    dev::gate $x(pg) p 0.15 0.15 0 $y(bar_top) $lvt
    cell::rect poly [expr {$x(pd) - 0.075}] $y(bar_bottom) [expr {$x(pg) + 0.075}] $y(bar_top)
    dev::gate $x(na) full 0.15 0.15 0 0 $lvt

    # gate pads
    rcdrv::pad $x(bleeder_pad) $y(bleeder_pad)
    rcdrv::pad $x(x2) $y(pad) 0.135
    rcdrv::pad $x(an_pad) $y(pad) 0.135
    rcdrv::pad $x(a_pad) [dev::level_y a]
}

# A pad on a bar keeps to the bar's 0.27 um, clear of the gates beside it.
proc rcdrv::pad {x y {poly_half 0.165}} {
    cell::rect poly [expr {$x - 0.135}] [expr {$y - $poly_half}] [expr {$x + 0.135}] [expr {$y + $poly_half}]
    cell::cut pc $x $y
    cell::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Contacts up a tall column, with their li strap.
proc rcdrv::tall_contacts {x bottom top} {
    cell::cut ndc $x 0.42
    cell::cut ndc $x 0.88
    cell::rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

# Wells
# The nwell steps up over the whole n diffusion left of the p row, so that it
# keeps 0.34 um from the tall strip and the upper bleeder strip (diff/tap.9).
# The step runs out of the cell's left side, where a neighbour's nwell comes
# no nearer than 0.53 um to the upper strip.
proc rcdrv::shape_wells {xname yname} {
    upvar $xname x $yname y
    set right [expr {$x(tall_right) + 0.34}]
    box values -0.19um 1.305um ${right}um $y(well)um
    erase nwell
    cell::rect pwell 0 1.005 $right $y(well)
}

proc rcdrv::route_supplies {xname yname} {
    upvar $xname x $yname y
    set top $cell::height

    # VGND
    dev::n_contact $x(bleeder_vgnd) -0.085
    rcdrv::tall_contacts $x(vg) -0.085 1.045
    dev::n_contact $x(na_vgnd) -0.085

    # VPWR: follower drains and the pre-stage pull-ups
    foreach c {v1 v2} {
        rcdrv::tall_contacts $x($c) 0.255 $top
    }
    dev::p_contact $x(p_vpwr) {} $top

    # bleeder midpoint M
    cell::cut ndc $x(middle) 0.42
    cell::cut ndc $x(middle) [expr {($y(upper_bottom) + $y(upper_top)) / 2.0}]
    cell::rect locali [expr {$x(middle) - 0.085}] 0.255 [expr {$x(middle) + 0.085}] [expr {$y(upper_top) - 0.045}]
}

# X: the three source columns on met1, the bleeder's gate on li to the first.
proc rcdrv::route_output {xname yname} {
    upvar $xname x $yname y
    set track $y(x_track)
    rcdrv::tall_contacts $x(x1) 0.255 [expr {$y(bleeder_pad) + 0.085}]
    rcdrv::tall_contacts $x(x2) 0.255 1.045
    rcdrv::tall_contacts $x(x3) 0.255 1.045
    cell::rect locali [expr {$x(bleeder_pad) - 0.085}] [expr {$y(bleeder_pad) - 0.085}] \
        [expr {$x(x1) + 0.085}] [expr {$y(bleeder_pad) + 0.085}]
    foreach c {x1 x2 x3} {
        dev::mcon $x($c) $track
    }
    dev::hwire metal1 $track $x(x1) $x(x3) 0.23
}

# G: from the pre-stage drains over met1 to the follower's bar.
proc rcdrv::route_gate {xname yname} {
    upvar $xname x $yname y
    set track $y(g_track)
    dev::n_contact $x(g_n)
    dev::p_contact $x(g_p)
    dev::mcon $x(g_n) $y(x_track)
    dev::mcon $x(g_p) $track
    cell::rect metal1 [expr {$x(g_n) - 0.145}] [expr {$y(x_track) - 0.115}] \
        [expr {$x(g_p) + 0.145}] [expr {$track + 0.115}]
    cell::rect locali [expr {$x(x2) - 0.085}] $y(pad) [expr {$x(x2) + 0.085}] [expr {$track + 0.165}]
    dev::mcon $x(x2) $track
    dev::hwire metal1 $track $x(x2) $x(g_p) 0.23
}

# AN: the inverter's drains on one li strap, then along the pad level to the
# AN bar. A comes in on a pad at level a.
proc rcdrv::route_input {xname yname} {
    upvar $xname x $yname y
    dev::n_contact $x(an)
    dev::p_contact $x(an)
    cell::rect locali [expr {$x(an) - 0.085}] 0.255 [expr {$x(an) + 0.085}] 2.465
    cell::rect locali [expr {$x(an_pad) - 0.085}] [expr {$y(pad) - 0.085}] [expr {$x(an) + 0.085}] [expr {$y(pad) + 0.085}]
}

# Mask hints
# lvtn runs from the bottom edge across the whole width, as in rcsff_1, and
# steps up over the tall strip and the upper bleeder strip. hvtp keeps 0.38
# um from that step (lvtn.9), so it starts high on the left and comes down
# only over the pull-ups. The poly-contact cut is drawn around each pad,
# because a full band would cover the tall strip's contacts.
proc rcdrv::hints {xname yname} {
    upvar $xname x $yname y
    set width $cell::width
    set height $cell::height
    set lvtn_top [expr {max($y(tall_top), $y(upper_top)) + 0.18}]
    set lvtn_right [expr {$x(pd) + 0.075 + 0.18}]
    set hvtp_split [expr {$x(pg) - 0.075 - 0.18}]
    set npc {}
    foreach {px py} [list $x(bleeder_pad) $y(bleeder_pad) $x(x2) $y(pad) $x(an_pad) $y(pad) \
                         $x(a_pad) [dev::level_y a]] {
        lappend npc [expr {$px - 0.185}] [expr {$py - 0.185}] [expr {$px + 0.185}] [expr {$py + 0.185}]
    }
    return [dict create \
        LVTN [concat [cell::lvtn_band [expr {$dev::n_top + 0.18}]] [list \
                   [expr {$x(bleeder_left) - 0.18}] [expr {$dev::n_top + 0.18}] $lvtn_right $lvtn_top]] \
        HVTP [list 0 [expr {$lvtn_top + 0.38}] $hvtp_split $height \
                   $hvtp_split 1.25 $width $height] \
        PSDM [list 0 [expr {$dev::p_bottom - 0.125}] $width [expr {$height + 0.19}]] \
        NPC $npc]
}

proc rcdrv::ports {xname yname} {
    upvar $xname x $yname y
    set a [dev::level_y a]
    return [concat [list \
        A locali [expr {$x(a_pad) - 0.085}] [expr {$a - 0.085}] [expr {$x(a_pad) + 0.085}] [expr {$a + 0.085}] input signal \
    ] [cell::supply_ports] [list \
        X locali [expr {$x(x1) - 0.085}] 1.1 [expr {$x(x1) + 0.085}] 1.4 output signal \
    ]]
}
