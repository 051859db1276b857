# Paints, writes GDS, .mag and LEF for each named cell.
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> gen/build.tcl
# with HAPUF_CELLS and HAPUF_OUT in the environment.

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here sizes.tcl]
source [file join $here template.tcl]
source [file join $here devices.tcl]
source [file join $here rcsff.tcl]
source [file join $here rcdrv.tcl]
source [file join $here sapuf.tcl]

proc build_cell {name out} {
    set family [cells::get $name family]
    ${family}::draw $name [cells::get $name sites]
    select top cell
    file mkdir [file join $out gds] [file join $out mag] [file join $out lef]
    gds write [file join $out gds $name.gds]
    set lef [file join $out lef $name.lef]
    lef write $lef
    stamp_lef $lef $name $family
    # Saving under a path renames the cell, so it comes last.
    save [file join $out mag $name.mag]
    puts "build: $name"
}

# The committed LEF names its generator in a comment line ahead of Magic's.
proc stamp_lef {path name family} {
    set in [open $path r]
    set text [read $in]
    close $in
    set out [open $path w]
    puts $out "# $name: written by Magic's lef write from gen/build.tcl and gen/$family.tcl"
    puts -nonewline $out $text
    close $out
}

set status 0
if {[catch {
    set out $env(HAPUF_OUT)
    foreach name $env(HAPUF_CELLS) {
        build_cell $name $out
    }
} message]} {
    puts stderr $message
    set status 1
}
# Magic's quit always exits 0, so a failed build must leave through exit.
exit $status
