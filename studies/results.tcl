# Values read from ngspice's answers, RST tables of the study reports, and the studies' command lines.

source [file join [file dirname [file dirname [file normalize [info script]]]] char measure.tcl]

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
    set text [measure::read_file $path "cannot read ngspice log $path"]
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

# Command lines

# Every option takes one value. Those in repeated gather each value given,
# the others keep the last.
proc results::options {argv known repeated usage} {
    set given {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        if {[llength $argv] == 0} {
            error "$option needs a value\n$usage"
        }
        set argv [lassign $argv value]
        if {$option ni $known} {
            error "unknown option $option\n$usage"
        }
        if {$option in $repeated} {
            dict lappend given $option $value
        } else {
            dict set given $option $value
        }
    }
    return $given
}

proc results::option {given option default} {
    return [expr {[dict exists $given $option] ? [dict get $given $option] : $default}]
}

proc results::whole_numbers {pairs} {
    foreach {label value} $pairs {
        if {![string is integer -strict $value] || $value < 1} {
            error "$label must be a whole number of at least 1, not '$value'"
        }
    }
}

# A study run from the command line: its error on stderr, exit status 1
proc results::run {tool main argv} {
    if {[catch {$main $argv} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}
