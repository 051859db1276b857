#!/usr/bin/env tclsh
# Liberty library of one corner from the characteriser's dicts.

source [file join [file dirname [file normalize [info script]]] celldict.tcl]

namespace eval liberty {
    variable usage "usage: tclsh char/liberty.tcl OUT.lib DICTFILE..."
    variable lines {}
    variable depth 0
}

# Text

proc liberty::line {text} {
    variable lines
    variable depth
    if {$text eq ""} {
        lappend lines ""
    } else {
        lappend lines "[string repeat {    } $depth]$text"
    }
}

proc liberty::open_group {text} {
    variable depth
    line "$text \{"
    incr depth
}

proc liberty::close_group {} {
    variable depth
    incr depth -1
    line "\}"
}

proc liberty::attribute {name value} {
    line "$name : $value;"
}

proc liberty::quoted {name value} {
    line "$name : \"$value\";"
}

proc liberty::number {value} {
    return [celldict::format_number $value]
}

proc liberty::numbers {values} {
    set texts {}
    foreach value $values {
        lappend texts [number $value]
    }
    return "\"[join $texts {, }]\""
}

proc liberty::index {position values} {
    line "index_$position ([numbers $values]);"
}

proc liberty::values {rows} {
    if {[llength $rows] == 1} {
        line "values ([numbers [lindex $rows 0]]);"
        return
    }
    set texts {}
    foreach row $rows {
        lappend texts [numbers $row]
    }
    line "values ([lindex $texts 0], \\"
    foreach text [lrange $texts 1 end-1] {
        line "        $text, \\"
    }
    line "        [lindex $texts end]);"
}

proc liberty::table1 {name template index values} {
    open_group "$name (\"$template\")"
    index 1 $index
    values [list $values]
    close_group
}

proc liberty::table2 {name template index_1 index_2 rows} {
    open_group "$name (\"$template\")"
    index 1 $index_1
    index 2 $index_2
    values $rows
    close_group
}

# Names of voltages, as in 1v06 for 1.06 V
proc liberty::volts_name {volts} {
    return [string map {. v} [celldict::format_number $volts]]
}

# Library

# Every table carries its own index, so the templates name only their
# variables, and cells with other indices can share them.
proc liberty::header {corner input_swings output_swings waveforms} {
    set name [dict get $corner name]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    line "/* hapuf at $name, written by char/liberty.tcl from ngspice runs of the extracted cells */"
    open_group "library (\"hapuf__$name\")"
    line "technology (\"cmos\");"
    quoted delay_model table_lookup
    quoted bus_naming_style {%s[%d]}

    # Units
    quoted time_unit 1ns
    quoted voltage_unit 1V
    quoted leakage_power_unit 1nW
    quoted current_unit 1mA
    quoted pulling_resistance_unit 1kohm
    line "capacitive_load_unit (1, \"pf\");"

    # Thresholds
    foreach edge {rise fall} {
        attribute input_threshold_pct_$edge 50.0
        attribute output_threshold_pct_$edge 50.0
        attribute slew_lower_threshold_pct_$edge 20.0
        attribute slew_upper_threshold_pct_$edge 80.0
    }
    attribute slew_derate_from_library 1.0

    # Conditions
    attribute nom_process 1.0
    attribute nom_voltage $vdd
    attribute nom_temperature $temp
    open_group "operating_conditions (\"$name\")"
    attribute process 1.0
    attribute voltage $vdd
    attribute temperature $temp
    quoted tree_type balanced_tree
    close_group
    quoted default_operating_conditions $name
    foreach {supply volts} [list VPWR $vdd VGND 0.0 VPB $vdd VNB 0.0] {
        line "voltage_map (\"$supply\", $volts);"
    }

    # The levels are the ones the characteriser drove or measured on, which
    # are all the tables vouch for. A reduced-swing output has its delay
    # thresholds and slew points on its own swing, not on VDD. OpenSTA 3.1.0
    # and Yosys 0.69 read these groups and the pin attributes without a warning.
    foreach swing $input_swings {
        open_group "input_voltage (\"clock_swing_[volts_name $swing]\")"
        attribute vil 0.0
        attribute vih [number $swing]
        attribute vimin 0.0
        attribute vimax [number $swing]
        close_group
    }
    foreach swing $output_swings {
        open_group "output_voltage (\"output_swing_[volts_name $swing]\")"
        attribute vol 0.0
        attribute voh [number $swing]
        attribute vomin 0.0
        attribute vomax [number $swing]
        close_group
    }

    # Templates
    foreach {kind name variables} {
        lu_table_template delay_template {input_net_transition total_output_net_capacitance}
        lu_table_template constraint_template {related_pin_transition constrained_pin_transition}
        lu_table_template pulse_width_template {related_pin_transition}
        lu_table_template driver_waveform_template {input_net_transition normalized_voltage}
        power_lut_template energy_template {input_transition_time total_output_net_capacitance}
        power_lut_template input_energy_template {input_transition_time}
    } {
        open_group "$kind (\"$name\")"
        set position 1
        foreach variable $variables {
            attribute variable_$position $variable
            incr position
        }
        close_group
    }

    # Rising edges that the tables were made with, in place of a straight
    # ramp: the times from the edge's start at which it reaches each share
    # of its swing, at the slew it was measured at
    foreach waveform $waveforms {
        open_group "normalized_driver_waveform (\"driver_waveform_template\")"
        quoted driver_waveform_name [dict get $waveform name]
        index 1 [list [dict get $waveform slew]]
        index 2 [dict get $waveform shares]
        set times [dict get $waveform times]
        values [list [lmap t $times {expr {$t - [lindex $times 0]}}]]
        close_group
    }
}

proc liberty::supply_pins {} {
    foreach {supply type bias} {
        VGND primary_ground VNB
        VNB pwell {}
        VPB nwell {}
        VPWR primary_power VPB
    } {
        open_group "pg_pin (\"$supply\")"
        quoted pg_type $type
        if {$bias eq ""} {
            quoted physical_connection device_layer
        } else {
            quoted related_bias_pin $bias
        }
        quoted voltage_name $supply
        close_group
    }
}

proc liberty::input_pin {name pin index clock} {
    open_group "pin (\"$name\")"
    quoted direction input
    if {[dict get $pin clock]} {
        quoted clock true
    }
    set rise [dict get $pin rise_capacitance]
    set fall [dict get $pin fall_capacitance]
    attribute capacitance [number [expr {max($rise, $fall)}]]
    attribute rise_capacitance [number $rise]
    attribute fall_capacitance [number $fall]
    attribute max_transition [number [lindex [dict get $index slew] end]]
    if {[dict exists $pin swing]} {
        quoted input_voltage clock_swing_[volts_name [dict get $pin swing]]
    }
    if {[dict exists $pin waveform]} {
        quoted driver_waveform_rise [dict get $pin waveform name]
    }
    quoted related_power_pin VPWR
    quoted related_ground_pin VGND

    open_group "internal_power ()"
    foreach edge {rise fall} {
        table1 ${edge}_power input_energy_template [dict get $index slew] [dict get $pin power $edge]
    }
    close_group

    # A high pulse is timed from the rising edge, so it is the rise constraint.
    if {[dict exists $pin min_pulse_width]} {
        open_group "timing ()"
        quoted related_pin $name
        quoted timing_type min_pulse_width
        foreach {edge level} {rise high fall low} {
            table1 ${edge}_constraint pulse_width_template [dict get $index constraint] \
                [dict get $pin min_pulse_width $level]
        }
        close_group
    }

    foreach check {setup_rising hold_rising} {
        if {![dict exists $pin $check]} {
            continue
        }
        open_group "timing ()"
        quoted related_pin $clock
        quoted timing_type $check
        set data [expr {[dict exists $index constraint_data] ? [dict get $index constraint_data] : [dict get $index constraint]}]
        foreach edge {rise fall} {
            table2 ${edge}_constraint constraint_template [dict get $index constraint] $data [dict get $pin $check $edge]
        }
        close_group
    }
    close_group
}

# The outputs of a flop and of an answer switch on the clock's rising edge,
# either way, so the arc is non_unate. A combinational output takes its
# sense from the function. An answer's output has no function, because its
# value is the instance's own.
proc liberty::output_pin {name pin index sequential} {
    set slew [dict get $index slew]
    set load [dict get $index load]
    open_group "pin (\"$name\")"
    quoted direction output
    if {[dict exists $pin function]} {
        quoted function [dict get $pin function]
    }
    attribute max_capacitance [number [dict get $pin max_capacitance]]
    if {[dict exists $pin swing]} {
        quoted output_voltage output_swing_[volts_name [dict get $pin swing]]
    }
    quoted power_down_function "(!VPWR + VGND)"
    quoted related_power_pin VPWR
    quoted related_ground_pin VGND

    open_group "internal_power ()"
    quoted related_pin [dict get $pin related]
    foreach edge {rise fall} {
        table2 ${edge}_power energy_template $slew $load [dict get $pin power $edge]
    }
    close_group

    open_group "timing ()"
    quoted related_pin [dict get $pin related]
    if {$sequential} {
        quoted timing_type rising_edge
        quoted timing_sense non_unate
    } else {
        quoted timing_type combinational
        quoted timing_sense [dict get $pin sense]
    }
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        table2 $table delay_template $slew $load [dict get $pin $table]
    }
    close_group
    close_group
}

proc liberty::cell {cell} {
    set name [dict get $cell cell]
    set index [dict get $cell index]
    set sequential [expr {[dict exists $cell ff] || [dict exists $cell answer]}]
    set clock ""
    open_group "cell (\"$name\")"
    attribute area [number [dict get $cell area]]

    set leakage [dict get $cell leakage]
    set total 0.0
    dict for {when power} $leakage {
        set total [expr {$total + $power}]
    }
    attribute cell_leakage_power [number [expr {$total / [dict size $leakage]}]]
    dict for {when power} $leakage {
        open_group "leakage_power ()"
        quoted when $when
        attribute value [number $power]
        close_group
    }

    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        set clock [dict get $ff clocked_on]
        open_group "ff (\"[dict get $ff state]\", \"[dict get $ff state_n]\")"
        quoted clocked_on $clock
        quoted next_state [dict get $ff next_state]
        close_group
    }

    supply_pins
    dict for {pin spec} [dict get $cell pins] {
        if {[dict get $spec direction] eq "input"} {
            input_pin $pin $spec $index $clock
        } else {
            output_pin $pin $spec $index $sequential
        }
    }
    close_group
}

proc liberty::library {cells} {
    variable lines
    variable depth
    set lines {}
    set depth 0
    set swings {input {} output {}}
    set waveforms {}
    foreach cell $cells {
        dict for {pin spec} [dict get $cell pins] {
            set direction [dict get $spec direction]
            if {[dict exists $spec swing] && [dict get $spec swing] ni [dict get $swings $direction]} {
                dict lappend swings $direction [dict get $spec swing]
            }
            if {[dict exists $spec waveform]} {
                set waveform [dict get $spec waveform]
                set name [dict get $waveform name]
                if {[dict exists $waveforms $name] && [dict get $waveforms $name] ne $waveform} {
                    error "cell [dict get $cell cell] pin $pin: waveform $name differs from another of that name"
                }
                dict set waveforms $name $waveform
            }
        }
    }
    header [dict get [lindex $cells 0] corner] [lsort -real [dict get $swings input]] \
        [lsort -real [dict get $swings output]] [dict values $waveforms]
    foreach cell $cells {
        line ""
        cell $cell
    }
    close_group
    return [join $lines \n]\n
}

# Command line

# Every dict is read and checked before anything is written, and the library
# goes to a temporary file that is renamed into place, so a refusal leaves no
# partial library behind.
proc liberty::main {arguments} {
    variable usage
    if {[llength $arguments] < 2 || [file extension [lindex $arguments 0]] ne ".lib"} {
        error $usage
    }
    set out [lindex $arguments 0]
    set cells {}
    set names {}
    foreach path [lrange $arguments 1 end] {
        set cell [celldict::read_file $path]
        set name [dict get $cell cell]
        set corner [dict get $cell corner name]
        if {[llength $cells] > 0} {
            set first [dict get [lindex $cells 0] corner name]
            if {$corner ne $first} {
                error "$path: cell $name, key corner: $corner, while [lindex $arguments 1] is of $first"
            }
        }
        if {$name in $names} {
            error "$path: cell $name is given twice"
        }
        lappend names $name
        lappend cells $cell
    }
    set text [library $cells]

    file mkdir [file dirname $out]
    set temporary $out.[pid].tmp
    try {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $out
    } on error {message options} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $::argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
