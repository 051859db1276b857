# Row template of the unithd site: outline, rails, wells and markers.
# Every coordinate is in um; Magic's internal grid is 5 nm.

namespace eval cell {
    variable site_width 0.46
    variable height 2.72
    variable width 0.0
    variable name ""
    # band of the poly-contact cut, covering both pad levels
    variable npc_bottom 0.745
    variable npc_top 1.655
    # while set, every rectangle is painted again mirrored about the
    # cell's centre line
    variable mirror 0
}

proc cell::rect {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$mirror} {
        set left [expr {$width - $x2}]
        set right [expr {$width - $x1}]
        box values ${left}um ${y1}um ${right}um ${y2}um
        paint $layer
    }
}

# Draws a script's shapes and their mirror images. A shape that straddles
# the centre line is drawn symmetric about it, so that painting it twice
# changes nothing.
proc cell::mirrored {script} {
    variable mirror
    set mirror 1
    set code [catch {uplevel 1 $script} result options]
    set mirror 0
    return -options $options $result
}

# A contact cut drawn as Magic's contact type, centred on (x, y).
proc cell::cut {type x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    cell::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cell::begin {name sites} {
    variable width
    variable site_width
    variable height
    set ::cell::name $name
    set width [expr {$sites * $site_width}]
    load $name -force
    # The kit's standard-cell device types (scnmos, scpmoshvt) are locked
    # in its tech file, and they are what makes Magic write areaid.standardc.
    tech unlock *
    cell::rails
    cell::wells
}

# Supply rails
# li1 and met1 rails centred on the cell edges, tied by mcon on the site grid.
proc cell::rails {} {
    variable width
    variable height
    variable site_width
    foreach y [list 0.0 $height] {
        cell::rect locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        cell::rect metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
        set sites [expr {int(round($width / $site_width))}]
        for {set i 0} {$i < $sites} {incr i} {
            cell::cut mcon [expr {$site_width * $i + 0.23}] $y
        }
    }
}

# Wells
# nwell as the kit draws it, from 1.305 um with 0.19 um of overhang; pwell
# over the n half carries the VNB label.
proc cell::wells {} {
    variable width
    variable height
    cell::rect nwell -0.19 1.305 [expr {$width + 0.19}] [expr {$height + 0.19}]
    cell::rect pwell 0.0 0.0 $width 1.005
}

# Magic's label and port commands only work at global level.
proc cell::pin {name layer x1 y1 x2 y2 index class use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    uplevel #0 [list label $name FreeSans 50 0 0 0 c $layer]
    uplevel #0 [list port make $index]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
}

# Implants, hvt marker and the poly-contact cut run the whole width as in
# the kit's cells, so abutting cells merge with them. A family may give its
# own rectangles {x1 y1 x2 y2 ...} in um for any of these layers.
proc cell::finish {ports {hints {}}} {
    variable width
    variable height
    foreach {name layer x1 y1 x2 y2 class use} $ports {
        incr index
        cell::pin $name $layer $x1 $y1 $x2 $y2 $index $class $use
    }
    # FIXED_BBOX and mask hints are read in lambda (10 nm), not in the 5 nm
    # internal grid
    set scale 100.0
    property FIXED_BBOX "0 0 [expr {int(round($width * $scale))}] [expr {int(round($height * $scale))}]"
    set full [dict create \
        NSDM [list 0 -0.19 $width 1.015] \
        PSDM [list 0 1.355 $width [expr {$height + 0.19}]] \
        HVTP [list 0 1.25 $width $height] \
        NPC [list 0 $::cell::npc_bottom $width $::cell::npc_top]]
    dict for {layer rects} [dict merge $full $hints] {
        set values {}
        foreach coordinate $rects {
            lappend values [expr {int(round($coordinate * $scale))}]
        }
        property MASKHINTS_$layer $values
    }
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# lvtn band along the bottom edge, up to top
# Its two bottom corners are cut 0.22 um in and 0.38 um up. Two bands that
# meet only corner to corner across a row boundary, with a tap or a kit cell
# beside each, then stay 0.38 um apart (lvtn.2), and so does a cut from the
# band of a cell that spans it in the mirrored row. The nearest nfet gate of
# our cells is 0.405 um from the side, so the cut holds no gate's 0.18 um.
proc cell::lvtn_band {top} {
    variable width
    return [list 0.22 0 [expr {$width - 0.22}] $top 0 0.38 $width $top]
}

# Standard supply ports in the kit's order after the signal ports.
proc cell::supply_ports {} {
    variable width
    variable height
    set h $height
    return [list \
        VGND metal1 0.145 -0.085 0.315 0.085 inout ground \
        VNB  pwell  0.145 0.25 0.315 0.42 inout ground \
        VPB  nwell  0.145 [expr {$h - 0.5}] 0.315 [expr {$h - 0.33}] inout power \
        VPWR metal1 0.145 [expr {$h - 0.085}] 0.315 [expr {$h + 0.085}] inout power]
}
