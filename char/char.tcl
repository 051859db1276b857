#!/usr/bin/env tclsh
# Characterises cells at every corner and writes Liberty and Verilog:
#   tclsh char/char.tcl [-cells "rcsff_1 ..."] [-corners "..."] [-jobs N] [-out build]

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here pool.tcl]
source [file join $here flop.tcl]
source [file join $here buffer.tcl]
source [file join $here puf.tcl]
source [file join $here celldict.tcl]
source [file join [file dirname $here] gen cells.tcl]

namespace eval char {
    variable root [file dirname $here]
    # characterisation of gen/cells.tcl: script, tables longest first, the
    # builder of the cell's dict, and the folder that holds the extracted
    # netlist and the LEF. flop.tcl and buffer.tcl read the repository's
    # build folder whatever -out says; puf.tcl is handed the netlist under
    # the output folder, which under make is the same folder.
    variable kinds {
        flop   {script flop.tcl tables {edge setup hold width row Q Q_N pins leakage} builder char::flop_dict inputs repository}
        buffer {script buffer.tcl tables {X pins leakage} builder char::buffer_dict inputs repository}
        puf    {script puf.tcl tables {width Q Q_N pins leakage} builder char::puf_dict inputs out}
    }
}

proc char::fail {message} {
    puts stderr "char: $message"
    exit 1
}

proc char::kind {cell} {
    variable kinds
    if {[catch {cells::get $cell char} kind]} {
        error "no characterisation for cell '$cell': $kind"
    }
    if {![dict exists $kinds $kind]} {
        error "cell '$cell' has characterisation '$kind', which char.tcl does not know"
    }
    return [dict get $kinds $kind]
}

proc char::inputs {kind out} {
    variable root
    if {[dict get $kind inputs] eq "out"} {
        return $out
    }
    return [file join $root build]
}

# Area from the LEF abstract that the generator wrote
proc char::area {cell inputs} {
    set lef [file join $inputs cells lef $cell.lef]
    if {![file readable $lef]} {
        error "no LEF for $cell at $lef (run make cells)"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$lef has no SIZE line"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc char::read_table {path} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set channel [open $path r]
    set value [string trim [read $channel]]
    close $channel
    if {![string is list $value] || [llength $value] % 2} {
        error "garbled table $path"
    }
    return $value
}

proc char::read_tables {dir tables} {
    set result {}
    foreach table $tables {
        dict set result $table [read_table [file join $dir $table $table.dict]]
    }
    return $result
}

proc char::corner_entry {corner} {
    set setup [corners::get $corner]
    return [dict create name $corner process [dict get $setup process] \
        vdd [dict get $setup vdd] temp [dict get $setup temp]]
}

# CLK and the outputs of a cell timed by flop.tcl's tables, on the swing
# of the corner's parameter level. puf.tcl's width table also keeps the
# force of each slew, which Liberty leaves out.
proc char::clock_pin {corner tables level} {
    set params [corners::params $corner]
    return [dict create direction input clock true swing [dict get $params $level] \
        rise_capacitance [dict get $tables pins CLK rise_capacitance] \
        fall_capacitance [dict get $tables pins CLK fall_capacitance] \
        power [dict get $tables Q clock_power] \
        min_pulse_width [dict filter [dict get $tables width] key high low]]
}

proc char::clocked_output {table} {
    set pin [dict create direction output related CLK max_capacitance [lindex $flop::loads end]]
    foreach key {cell_rise cell_fall rise_transition fall_transition power} {
        dict set pin $key [dict get $table $key]
    }
    return $pin
}

# The setup table with the row's own setup in it. Where the 16 flops on
# the row need more lead with every D moving at once than the table gives
# at the row's CLK slew and the row table's D slew, every setup of that
# sense at the row's CLK slew grows by the difference.
proc char::row_setup {setup clock_slews row where} {
    foreach key {rise fall clock_slew data_slew} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            error "the row table of $where has no $key"
        }
    }
    set i [lsearch -real -exact $clock_slews [dict get $row clock_slew]]
    if {$i < 0} {
        error "the row table of $where is at CLK slew [dict get $row clock_slew], which the setup table does not hold"
    }
    foreach sense {rise fall} {
        set values [lindex [dict get $setup $sense] $i]
        set stated [flop::interpolate $flop::constraint_data_slews $values [dict get $row data_slew]]
        set grow [expr {max([dict get $row $sense] - $stated, 0.0)}]
        puts "char: $where, setup $sense on the row [format %.1f [expr {1e3 * [dict get $row $sense]}]] ps,\
            table [format %.1f [expr {1e3 * $stated}]] ps, [format %.1f [expr {1e3 * $grow}]] ps added"
        dict set setup $sense [lreplace [dict get $setup $sense] $i $i [lmap value $values {expr {$value + $grow}}]]
    }
    return $setup
}

# One cell at one corner, in the form that char/celldict.tcl reads
proc char::flop_dict {cell corner dir inputs} {
    set tables [read_tables $dir {edge Q Q_N setup hold width row pins leakage}]
    # the corner's CLK slews, which each constraint table names
    foreach table {setup hold width} {
        if {![dict exists $tables $table clock_slews]} {
            error "the $table table of $cell at $corner names no CLK slews"
        }
    }
    set clock_slews [dict get $tables setup clock_slews]
    foreach table {hold width} {
        if {[dict get $tables $table clock_slews] ne $clock_slews} {
            error "the $table table of $cell at $corner has other CLK slews than its setup table"
        }
    }
    set setup [row_setup [dict remove [dict get $tables setup] clock_slews] $clock_slews [dict get $tables row] \
        "$cell at $corner"]
    set d [dict create direction input \
        rise_capacitance [dict get $tables pins D rise_capacitance] \
        fall_capacitance [dict get $tables pins D fall_capacitance] \
        power [dict get $tables pins D power] \
        setup_rising $setup \
        hold_rising [dict remove [dict get $tables hold] clock_slews]]
    # The rising CLK edge is rcdrv_a1_4's on the row, which the edge table measured
    set edge [dict get $tables edge]
    set clock [dict merge [clock_pin $corner $tables vedge] [dict create waveform [dict create name rcdrv_a1_4_row \
        slew [dict get $edge slew] shares [dict get $edge shares] times [dict get $edge times]]]]
    set pins [dict create CLK $clock D $d]
    foreach output {Q Q_N} function {IQ IQ_N} {
        dict set pins $output [dict replace [clocked_output [dict get $tables $output]] function $function]
    }
    return [dict create cell $cell \
        corner [corner_entry $corner] \
        area [area $cell $inputs] \
        index [dict create slew $flop::slews load $flop::loads constraint $clock_slews \
            constraint_data $flop::constraint_data_slews] \
        ff {state IQ state_n IQ_N clocked_on CLK next_state D} \
        pins $pins \
        leakage [dict get $tables leakage leakage]]
}

# Q and Q_N take the instance's own answer, so they have no function
proc char::puf_dict {cell corner dir inputs} {
    set tables [read_tables $dir {Q Q_N width pins leakage}]
    set pins [dict create CLK [clock_pin $corner $tables vchar] \
        Q [clocked_output [dict get $tables Q]] \
        Q_N [clocked_output [dict get $tables Q_N]]]
    return [dict create cell $cell \
        corner [corner_entry $corner] \
        area [area $cell $inputs] \
        index [dict create slew $flop::slews load $flop::loads constraint $puf::constraint_slews] \
        answer {clocked_on CLK output Q output_n Q_N} \
        pins $pins \
        leakage [dict get $tables leakage leakage]]
}

proc char::buffer_dict {cell corner dir inputs} {
    set params [corners::params $corner]
    set tables [read_tables $dir {X pins leakage}]
    set slews $buffer::slews
    set zeros [lrepeat [llength $slews] 0.0]
    set a [dict create direction input \
        rise_capacitance [dict get $tables pins A rise_capacitance] \
        fall_capacitance [dict get $tables pins A fall_capacitance] \
        power [dict create rise $zeros fall $zeros]]
    set x [dict create direction output function A related A swing [dict get $params vclk] \
        max_capacitance [lindex $buffer::loads end]]
    foreach key {cell_rise cell_fall rise_transition fall_transition power} {
        dict set x $key [dict get $tables X $key]
    }
    return [dict create cell $cell \
        corner [corner_entry $corner] \
        area [area $cell $inputs] \
        index [dict create slew $slews load $buffer::loads] \
        pins [dict create A $a X $x] \
        leakage [dict get $tables leakage leakage]]
}

proc char::read_seconds {path} {
    if {![file readable $path]} {
        error "no run time in $path"
    }
    set channel [open $path r]
    set seconds [string trim [read $channel]]
    close $channel
    if {![string is double -strict $seconds]} {
        error "garbled run time '$seconds' in $path"
    }
    return $seconds
}

proc char::write_dict {path value} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {key item} $value {
        puts $channel [list $key $item]
    }
    close $channel
}

# Main
set options [dict create -cells [cells::names] -corners [corners::names] -jobs [pool::cores] -out [file join $char::root build]]
if {[llength $argv] % 2} {
    char::fail "usage: tclsh char/char.tcl [join [lmap key [dict keys $options] {string cat "\[$key ...\]"}]]"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        char::fail "unknown option '$key' (known: [join [dict keys $options] {, }])"
    }
    dict set options $key $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    char::fail "-jobs must be a whole number above zero, not '$jobs'"
}
# Each table runs in its own folder, so the output folder must not be relative
set out [file normalize [dict get $options -out]]
set runs {}
set started [clock seconds]
foreach cell [dict get $options -cells] {
    if {[catch {char::kind $cell} kind]} {
        char::fail $kind
    }
    foreach corner [dict get $options -corners] {
        if {[catch {corners::params $corner}]} {
            char::fail "unknown corner '$corner' (known: [join [corners::names] {, }])"
        }
        set script [file join $char::root char [dict get $kind script]]
        set netlist {}
        if {[dict get $kind inputs] eq "out"} {
            set netlist [list [file join $out extracted $cell.spice]]
        }
        foreach table [dict get $kind tables] {
            set dir [file join $out char $corner $cell $table]
            lappend runs [list $dir {} [list tclsh $script $cell $corner $table $dir {*}$netlist]]
        }
    }
}

# Folders are cleared only once every cell and corner is known, so that a
# bad name late in a list keeps the results of the names before it.
foreach run $runs {
    file delete -force [lindex $run 0]
    file mkdir [lindex $run 0]
}

# A cell with an edge table takes its CLK edge from it, so its other
# tables wait for the first wave, which holds the edges and every table of
# the other cells. Longest tables first in each wave, so that the last to
# finish are short ones.
set waves {{} {}}
foreach run $runs {
    set table [file tail [lindex $run 0]]
    set cell [file tail [file dirname [lindex $run 0]]]
    set later [expr {$table ne "edge" && "edge" in [dict get [char::kind $cell] tables]}]
    lset waves $later [linsert [lindex $waves $later] end $run]
}
set failed 0
foreach wave $waves {
    set wave [lsort -command {apply {{a b} {
        set order {edge 0 setup 1 hold 2 row 3 width 4 X 5 Q 6 Q_N 7 pins 8 leakage 9}
        expr {[dict get $order [file tail [lindex $a 0]]] - [dict get $order [file tail [lindex $b 0]]]}
    }}} $wave]
    foreach run $wave status [pool::run $wave $jobs] {
        set dir [lindex $run 0]
        if {$status != 0} {
            puts stderr "char: [file join {*}[lrange [file split $dir] end-2 end]] failed ($status):"
            puts stderr [exec tail -n 5 [file join $dir ngspice.log]]
            incr failed
        }
    }
    if {$failed} {
        char::fail "$failed of [llength $runs] tables failed"
    }
}
puts "char: [llength $runs] tables in [expr {[clock seconds] - $started}] s on $jobs processes"

# Time of each cell at each corner, which sets the stage's share of CI
foreach cell [dict get $options -cells] {
    foreach corner [dict get $options -corners] {
        set total 0.0
        set parts {}
        foreach table [dict get [char::kind $cell] tables] {
            set path [file join $out char $corner $cell $table seconds]
            if {[catch {char::read_seconds $path} seconds]} {
                char::fail $seconds
            }
            set total [expr {$total + $seconds}]
            lappend parts "$table $seconds"
        }
        puts "char: $cell $corner [format %.0f $total] s ([join $parts {, }])"
    }
}

foreach corner [dict get $options -corners] {
    set dicts {}
    foreach cell [dict get $options -cells] {
        set path [file join $out char $corner $cell.dict]
        set kind [char::kind $cell]
        set builder [list [dict get $kind builder] $cell $corner [file join $out char $corner $cell] [char::inputs $kind $out]]
        if {[catch {char::write_dict $path [{*}$builder]} message]} {
            char::fail "$cell $corner: $message"
        }
        lappend dicts $path
    }
    file mkdir [file join $out lib]
    if {[catch {exec tclsh [file join $char::root char liberty.tcl] [file join $out lib hapuf__$corner.lib] {*}$dicts} message]} {
        char::fail "Liberty of $corner: $message"
    }
    if {$corner eq $celldict::typical} {
        if {[catch {exec tclsh [file join $char::root char verilog.tcl] [file join $out verilog] {*}$dicts} message]} {
            char::fail "Verilog: $message"
        }
    }
}
puts "char: Liberty in [file join $out lib], Verilog in [file join $out verilog]"
