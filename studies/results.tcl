# Values read from ngspice's answers, and RST tables of the study reports.

namespace eval results {
    # Every deck and pipe command echoes it last. The name is the Vth'
    # study's, which its test logs carry.
    variable marker @@vth-done
}

# Reads the values of names from a batch log of ngspice. The log must end
# with the marker line, contain no error report and give every name exactly
# once in ngspice's print format, so a cut or garbled log never reads as zero.
proc results::parse_block {text names} {
    variable marker
    if {[lsearch -exact [split $text \n] $marker] < 0} {
        error "ngspice output has no '$marker' line, so it was cut short"
    }
    return [parse_answer $text $names]
}

# The same for one answer of a pipe session, which ends where its marker was
proc results::parse_answer {text names} {
    set lines [split $text \n]
    set alarm {error|abort|fatal|singular|no such|not available|could not|cannot|can't|failed|iteration limit|timestep too small}
    foreach line $lines {
        if {[regexp -nocase $alarm $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set values {}
    foreach name $names {
        set found {}
        foreach line $lines {
            if {[regexp {^(\S+) = (.*)$} $line -> key value] && $key eq $name} {
                lappend found [string trim $value]
            }
        }
        if {[llength $found] == 0} {
            error "ngspice output gives no value for $name"
        }
        if {[llength $found] > 1} {
            error "ngspice output gives $name [llength $found] times"
        }
        set value [lindex $found 0]
        if {![regexp {^-?[0-9]\.[0-9]{6,}e[-+][0-9]{2,3}$} $value]} {
            error "ngspice output gives $name as '$value', which is not a number in its print format"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc results::parse_file {path names} {
    if {![file readable $path]} {
        error "cannot read ngspice log $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    if {[catch {parse_block $text $names} message]} {
        error "$path: $message"
    }
    return $message
}

# A simple RST table, each column as wide as its widest cell
proc results::rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row '$row' has [llength $row] cells, the header [llength $header]"
        }
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}
