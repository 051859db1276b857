# The cell table, read by the Makefile, the generator, the CDL writer and the characteriser

namespace eval cells {
    # name: family, width in sites, characterisation, schematic template
    variable table {
        rcsff_1    {family rcsff sites 16 char flop   schematic netlists/rcsff.cdl.tcl}
        sapuf_1    {family sapuf sites 17 char puf    schematic netlists/sapuf.cdl.tcl}
        rcdrv_a1_4 {family rcdrv sites 19 char buffer schematic netlists/rcdrv.cdl.tcl}
    }
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

proc cells::get {name field} {
    variable table
    if {![dict exists $table $name]} {
        error "no cell '$name' in gen/cells.tcl (cells: [join [names] {, }])"
    }
    if {![dict exists $table $name $field]} {
        error "cell '$name' has no $field in gen/cells.tcl"
    }
    return [dict get $table $name $field]
}

# tclsh gen/cells.tcl names: the cell names, for the Makefile
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "names"} {
        puts stderr "cells: usage: tclsh gen/cells.tcl names"
        exit 1
    }
    puts [join [cells::names]]
}
