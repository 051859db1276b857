#!/usr/bin/env tclsh
# Verilog models with specify blocks from the characteriser's typical-corner dicts.

source [file join [file dirname [file normalize [info script]]] celldict.tcl]

namespace eval verilog {
    variable usage "usage: tclsh char/verilog.tcl OUTDIR DICTFILE..."
    # middle of the 5-point slew and load index and of the 3-point constraint index
    variable middle 2
    variable middle_constraint 1
}

# Figures to 0.1 ps, so that the model does not change with the last
# digits of a search
proc verilog::number {value} {
    return [celldict::format_number [format %.4f $value]]
}

proc verilog::port_lines {names} {
    set lines {}
    foreach name [lrange $names 0 end-1] {
        lappend lines "    $name,"
    }
    lappend lines "    [lindex $names end]"
    return $lines
}

# Verilog text of a function tree from celldict. Every operation is put in
# parentheses because Verilog's & binds tighter than ^ and Liberty's the
# other way. A double negation gets them too, since ~~ is Verilog's
# reduction XNOR.
proc verilog::expression {tree} {
    lassign $tree operator left right
    switch -- $operator {
        pin {return $left}
        not {
            if {[lindex $left 0] eq "not"} {
                return "~([expression $left])"
            }
            return "~[expression $left]"
        }
        and {return "([expression $left] & [expression $right])"}
        or {return "([expression $left] | [expression $right])"}
        xor {return "([expression $left] ^ [expression $right])"}
    }
}

proc verilog::model {cell} {
    set name [dict get $cell cell]
    set pins [dict get $cell pins]

    set outputs {}
    set inputs {}
    dict for {pin spec} $pins {
        if {[dict get $spec direction] eq "output"} {
            lappend outputs $pin
        } else {
            lappend inputs $pin
        }
    }

    set lines [list \
        "// $name at [dict get $cell corner name], written by char/verilog.tcl" \
        "`timescale 1ns / 1ps" \
        "`default_nettype none" \
        "" \
        "`celldefine" \
        "module $name ("]
    lappend lines {*}[port_lines [list {*}$outputs {*}$inputs]]
    lappend lines "`ifdef USE_POWER_PINS" "    ,"
    lappend lines {*}[port_lines $celldict::supplies]
    lappend lines "`endif" ");"
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    lappend lines "" "`ifdef USE_POWER_PINS"
    foreach supply $celldict::supplies {
        lappend lines "    input $supply;"
    }
    lappend lines "`else"
    foreach supply $celldict::supplies kind {supply1 supply0 supply1 supply0} {
        lappend lines "    $kind $supply;"
    }
    lappend lines "`endif"

    if {[dict exists $cell ff]} {
        lappend lines {*}[flop $cell $outputs]
    } elseif {[dict exists $cell answer]} {
        lappend lines {*}[answer $cell]
    } else {
        lappend lines {*}[logic $cell $outputs]
    }
    lappend lines "endmodule" "`endcelldefine" "" "`default_nettype wire"
    return [join $lines \n]\n
}

# State of a clocked cell, which takes next at each rising edge of the clock
proc verilog::state_lines {clock state next} {
    return [list \
        "" \
        "    reg $state;" \
        "    reg notifier;" \
        "    wire powered;" \
        "" \
        "    assign powered = (VPWR === 1'b1) && (VGND === 1'b0);" \
        "" \
        "    initial $state = 1'bx;" \
        "" \
        "    always @(posedge $clock)" \
        "        $state <= powered ? $next : 1'bx;" \
        "" \
        "    // A timing violation or a lost supply leaves the state unknown." \
        "    always @(notifier)" \
        "        $state <= 1'bx;" \
        "" \
        "    always @(powered)" \
        "        if (!powered)" \
        "            $state <= 1'bx;" \
        ""]
}

proc verilog::width_lines {clock pulse} {
    variable middle_constraint
    set lines {}
    foreach {edge level} {posedge high negedge low} {
        set width [lindex [dict get $pulse $level] $middle_constraint]
        lappend lines "        \$width ($edge $clock &&& powered, [number $width], 0, notifier);"
    }
    return $lines
}

# Timing checks use the plain $setuphold, with no delayed CLK and D. Tools
# that skip the specify block (Yosys, Verilator) would leave delayed nets
# undriven and the flop would never clock. A simulator without delayed nets
# takes a negative limit as zero, which is stricter than the cell.
proc verilog::flop {cell outputs} {
    variable middle
    variable middle_constraint
    set pins [dict get $cell pins]
    set ff [dict get $cell ff]
    set clock [dict get $ff clocked_on]
    set data [dict get $ff next_state]
    set state [dict get $ff state]

    set lines [state_lines $clock $state $data]
    foreach pin $outputs {
        if {[dict get $pins $pin function] eq $state} {
            lappend lines "    buf ($pin, $state);"
        } else {
            lappend lines "    not ($pin, $state);"
        }
    }

    # Timing at the middle slew and load of the tables
    lappend lines "" "    specify"
    foreach pin $outputs {
        set spec [dict get $pins $pin]
        set polarity [expr {[dict get $spec function] eq $state ? "+" : "-"}]
        set rise [lindex [dict get $spec cell_rise] $middle $middle]
        set fall [lindex [dict get $spec cell_fall] $middle $middle]
        lappend lines "        (posedge $clock => ($pin ${polarity}: $data)) = ([number $rise], [number $fall]);"
    }
    set data_spec [dict get $pins $data]
    foreach {edge table} {posedge rise negedge fall} {
        set setup [lindex [dict get $data_spec setup_rising $table] $middle_constraint $middle_constraint]
        set hold [lindex [dict get $data_spec hold_rising $table] $middle_constraint $middle_constraint]
        lappend lines "        \$setuphold (posedge $clock &&& powered, $edge $data, [number $setup], [number $hold], notifier);"
    }
    lappend lines {*}[width_lines $clock [dict get $pins $clock min_pulse_width]]
    lappend lines "    endspecify"
    return $lines
}

# A PUF bit: its answer is the instance's own, so the model takes it from
# the parameter ANSWER, set on each instance (#(.ANSWER(1'b1)) or a
# defparam). Left at x, every rising CLK gives Q and Q_N x.
proc verilog::answer {cell} {
    variable middle
    set pins [dict get $cell pins]
    set answer [dict get $cell answer]
    set clock [dict get $answer clocked_on]
    set output [dict get $answer output]
    set output_n [dict get $answer output_n]

    set lines [list "" "    parameter ANSWER = 1'bx;"]
    lappend lines {*}[state_lines $clock IQ ANSWER]
    lappend lines "    buf ($output, IQ);" "    not ($output_n, IQ);"

    # Timing at the middle slew and load of the tables
    lappend lines "" "    specify"
    foreach pin [list $output $output_n] polarity {+ -} {
        set spec [dict get $pins $pin]
        set rise [lindex [dict get $spec cell_rise] $middle $middle]
        set fall [lindex [dict get $spec cell_fall] $middle $middle]
        lappend lines "        (posedge $clock => ($pin ${polarity}: ANSWER)) = ([number $rise], [number $fall]);"
    }
    lappend lines {*}[width_lines $clock [dict get $pins $clock min_pulse_width]]
    lappend lines "    endspecify"
    return $lines
}

proc verilog::logic {cell outputs} {
    variable middle
    set pins [dict get $cell pins]
    set lines {""}
    foreach pin $outputs {
        set tree [dict get $pins $pin tree]
        if {[lindex $tree 0] eq "pin"} {
            lappend lines "    buf ($pin, [lindex $tree 1]);"
        } else {
            lappend lines "    assign $pin = [expression $tree];"
        }
    }

    # Timing at the middle slew and load of the tables
    lappend lines "" "    specify"
    foreach pin $outputs {
        set spec [dict get $pins $pin]
        set rise [lindex [dict get $spec cell_rise] $middle $middle]
        set fall [lindex [dict get $spec cell_fall] $middle $middle]
        lappend lines "        ([dict get $spec related] => $pin) = ([number $rise], [number $fall]);"
    }
    lappend lines "    endspecify"
    return $lines
}

# Command line

# Every dict is checked before any model is written, and each model goes
# through a temporary file, so a refusal leaves no partial model behind.
proc verilog::main {arguments} {
    variable usage
    if {[llength $arguments] < 2} {
        error $usage
    }
    set out [lindex $arguments 0]
    set models {}
    foreach path [lrange $arguments 1 end] {
        set cell [celldict::read_file $path]
        set name [dict get $cell cell]
        set corner [dict get $cell corner name]
        if {$corner ne $celldict::typical} {
            error "$path: cell $name, key corner: $corner, while the models take $celldict::typical"
        }
        if {[dict exists $models $name]} {
            error "$path: cell $name is given twice"
        }
        dict set models $name [model $cell]
    }

    file mkdir $out
    dict for {name text} $models {
        set path [file join $out $name.v]
        set temporary $path.[pid].tmp
        try {
            set channel [open $temporary w]
            puts -nonewline $channel $text
            close $channel
            file rename -force $temporary $path
        } on error {message options} {
            catch {close $channel}
            file delete $temporary
            return -options $options $message
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $::argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
