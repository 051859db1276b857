# Characterisation corners: process, VDD and temperature.

namespace eval corners {
    variable table {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_n40C_1v60 {process ss vdd 1.60 temp -40}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
    }
}

proc corners::names {} {
    variable table
    return [dict keys $table]
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "corners: unknown corner '$name' (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# The kit's combined model library, which loads several times faster than
# the one under libs.tech/ngspice.
proc corners::model_lib {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "corners: PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        error "corners: model library not found at $lib"
    }
    return $lib
}
