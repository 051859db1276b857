# Characterisation corners: process, VDD and temperature.

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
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

# Corner parameters (vclk, vchar) as the specification states them in its
# [[corner]] tables. Only the lines this needs are read: name and params.
proc corners::params {name {limits ""}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff hapuf.limits.toml]
    }
    if {![file readable $limits]} {
        error "corners: no specification at $limits"
    }
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first "\n\[" $rest]
        set body [expr {$next < 0 ? $rest : [string range $rest 0 $next]}]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> found] || $found ne $name} {
            continue
        }
        if {![regexp -line {^params\s*=\s*\{(.*)\}\s*$} $body -> pairs]} {
            error "corners: corner $name in $limits has no params"
        }
        set result {}
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value] || ![string is double -strict $value]} {
                error "corners: corner $name in $limits has an unreadable parameter '[string trim $pair]'"
            }
            dict set result $key $value
        }
        return $result
    }
    error "corners: corner $name is not in $limits"
}
