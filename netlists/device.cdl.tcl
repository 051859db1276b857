# Device line shared by the schematic templates.

namespace eval cdl {}

# One subcircuit call of the kit model at the total width. The layout splits
# a device into nf fingers, and LVS merges them back into this one device.
proc cdl::device {cell name key terminals} {
    set size [sizes::device $cell $key]
    foreach field {model w l} {
        if {![dict exists $size $field]} {
            error "cdl: $cell device '$key' has no $field in gen/sizes.tcl"
        }
    }
    set w [cdl::um $cell $key w [dict get $size w]]
    set l [cdl::um $cell $key l [dict get $size l]]
    return "X$name [join $terminals] sky130_fd_pr__[dict get $size model] w=$w l=$l"
}

proc cdl::um {cell key field value} {
    if {![regexp {^[0-9]*\.?[0-9]+$} $value] || $value == 0} {
        error "cdl: $cell device '$key' has $field '$value', not a positive length in um"
    }
    return [format %g $value]
}

# A subcircuit of devices {name size-key {drain gate source body} ...}
proc cdl::subckt {cell ports devices} {
    set text ".subckt $cell [join $ports]\n"
    foreach {name key terminals} $devices {
        append text [cdl::device $cell $name $key $terminals] "\n"
    }
    append text ".ends $cell\n"
    return $text
}
