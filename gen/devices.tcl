# Diffusion strips, gates, contacts and straps for one row of devices.
# Heights are fixed by the row template; x positions come from the family.

namespace eval dev {
    # n row: nfets of w 0.42 from the kit's 0.235 um baseline
    variable n_bottom 0.235
    variable n_top    0.655
    # p row: pfets of w 0.55 up to the kit's 2.485 um top
    variable p_bottom 1.935
    variable p_top    2.485

    # contact cuts on diffusion
    variable n_cut_y  0.42
    variable p_cut_y  2.30

    # Along a row: a contact's centre sits half its cut and 0.055 um
    # (licon.11) from a 0.15 um gate, and the strip ends half the cut and
    # 0.04 um (licon.5a) past it. Strips keep 0.27 um apart (difftap.3), and
    # a little over half of that from the cell edge, so that abutted cells
    # keep it too.
    variable contact_gate 0.215
    variable strip_end    0.125
    variable strip_space  0.27
    variable edge_space   0.14

    # gate pads: level a just above the n row, level b above it. Pads that
    # lie under the corner of a long pfet's poly use b_low, which keeps
    # 0.21 um to that corner.
    variable pad_y {a 0.93 b 1.47 b_low 1.445}

    # met1 tracks with their mcon centres
    variable track_y {t0 0.495 t1 0.865 tb 1.47 tb_high 1.55 t3 1.84 t2 1.87 tdb 2.21 tp 2.22}
}

proc dev::n_strip {x1 x2} {
    variable n_bottom
    variable n_top
    cell::rect ndiff $x1 $n_bottom $x2 $n_top
}

proc dev::p_strip {x1 x2} {
    variable p_bottom
    variable p_top
    cell::rect pdiff $x1 $p_bottom $x2 $p_top
}

# A gate column. Kind is full (nfet and pfet share the poly), n or p.
# The pfet part may be longer (lp) than the nfet part (ln); the poly then
# narrows just below the pfet's end cap. Options: ntype, the Magic type of
# the nfet channel (scnmos or nfetlvt); ntop, the top of a taller nfet; and
# pshift, which moves the pfet off the column.
proc dev::gate {x kind ln lp {n_top_of_poly 0} {p_bottom_of_poly 0} {options {}}} {
    variable n_bottom
    variable n_top
    variable p_bottom
    variable p_top
    set cap 0.13
    set ntype [expr {[dict exists $options ntype] ? [dict get $options ntype] : "scnmos"}]
    set ntop [expr {[dict exists $options ntop] ? [dict get $options ntop] : $n_top}]
    set xp [expr {$x + ([dict exists $options pshift] ? [dict get $options pshift] : 0.0)}]
    if {$kind in {full n}} {
        set top [expr {$kind eq "full" ? $p_bottom - $cap : $n_top_of_poly}]
        cell::rect poly [expr {$x - $ln/2}] [expr {$n_bottom - $cap}] [expr {$x + $ln/2}] $top
        cell::rect $ntype [expr {$x - $ln/2}] $n_bottom [expr {$x + $ln/2}] $ntop
    }
    if {$kind in {full p}} {
        set bottom [expr {$kind eq "full" ? $p_bottom - $cap : $p_bottom_of_poly}]
        cell::rect poly [expr {$xp - $lp/2}] $bottom [expr {$xp + $lp/2}] [expr {$p_top + $cap}]
        cell::rect scpmoshvt [expr {$xp - $lp/2}] $p_bottom [expr {$xp + $lp/2}] $p_top
    }
}

# Diffusion contacts with their li strap, 0.08 um past the cut vertically.
proc dev::contact {type cut_y x strap_bottom strap_top} {
    cell::cut $type $x $cut_y
    if {$strap_bottom eq ""} {set strap_bottom [expr {$cut_y - 0.165}]}
    if {$strap_top eq ""} {set strap_top [expr {$cut_y + 0.165}]}
    cell::rect locali [expr {$x - 0.085}] $strap_bottom [expr {$x + 0.085}] $strap_top
}

proc dev::n_contact {x {strap_bottom {}} {strap_top {}}} {
    variable n_cut_y
    dev::contact ndc $n_cut_y $x $strap_bottom $strap_top
}

proc dev::p_contact {x {strap_bottom {}} {strap_top {}}} {
    variable p_cut_y
    dev::contact pdc $p_cut_y $x $strap_bottom $strap_top
}

# Poly contact on a pad of poly and li, at level a or b. A shift moves the
# pad off its gate's centre line.
proc dev::pad {x level {shift 0.0}} {
    variable pad_y
    set y [dict get $pad_y $level]
    set x [expr {$x + $shift}]
    cell::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cell::cut pc $x $y
    cell::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc dev::level_y {level} {
    variable pad_y
    return [dict get $pad_y $level]
}

proc dev::track {name} {
    variable track_y
    return [dict get $track_y $name]
}

# mcon with its met1 pad, 0.06 um past the cut along the given direction
# (h or v) and 0.03 um across it.
proc dev::mcon {x y {along h}} {
    cell::cut mcon $x $y
    if {$along eq "h"} {
        cell::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        cell::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# via1 with landings 0.26 um wide and 0.32 um along the given direction.
proc dev::via1 {x y {along v}} {
    if {$along eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    cell::rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    cell::rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    cell::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Straight wires on one layer, centred on a line.
proc dev::hwire {layer y x1 x2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    cell::rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc dev::vwire {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    cell::rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
