#!/usr/bin/env tclsh
# The PUF bench on the extracted sapuf_1 as drawn and with its NAND stacks
# turned back to the flop's order, seeds 11 to 14 at tt:
#   tclsh studies/puf_stack.tcl [-out build/puf_stack] [-j N]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char corners.tcl]
source [file join $root char pool.tcl]
source [file join $root benches puf_deck.tcl]

namespace eval stack {
    # signoff draws its samples with seeds 1 and 2, so the study never uses them
    variable seeds {11 12 13 14}
    variable corner tt_025C_1v80
    variable instances 64
    variable figures {flip_m40 flip_125 preset_dependent_27 preset_dependent_m40
        preset_dependent_125 ones split_27_mv preset_pull_27_mv preset_pull_m40_mv
        preset_pull_125_mv misses}
}

proc stack::fail {message} {
    puts stderr "puf_stack: $message"
    exit 1
}

proc stack::read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The flop's order: in each NAND the nfet gated by P (PB) next to the output
# and the one gated by Q_N (Q) next to VGND. Only the gates of the two nfets
# of each stack change, so every device keeps its own diffusion and wiring.
proc stack::flop_order {netlist} {
    set swapped 0
    set lines {}
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [string match *nfet* [lindex $fields 5]]} {
            lassign [lrange $fields 1 3] drain gate source
            set ends [lsort [list $drain $source]]
            set change [dict create \
                {VGND qa} {p Q_N} {Q qa} {Q_N p} \
                {VGND qb} {pb Q} {Q_N qb} {Q pb}]
            if {[dict exists $change $ends] && $gate eq [lindex [dict get $change $ends] 0]} {
                lset fields 2 [lindex [dict get $change $ends] 1]
                set line [join $fields]
                incr swapped
            }
        }
        lappend lines $line
    }
    if {$swapped != 4} {
        fail "found $swapped of the four slave nfets to turn over in the extracted sapuf_1"
    }
    return [join $lines \n]
}

proc stack::deck {seed netlist_file} {
    variable corner
    variable instances
    set setup [corners::get $corner]
    set params [corners::params $corner]
    return [join [list \
        "* sapuf_1 PUF bench, seed $seed" \
        ".lib [corners::model_lib] [dict get $setup process]_mm" \
        ".option seed=$seed" \
        ".temp [dict get $setup temp]" \
        ".param vdd=[dict get $setup vdd] vchar=[dict get $params vchar]" \
        ".include $netlist_file" \
        [pufbench::body $instances]] \n]
}

proc stack::read_figures {text} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

proc stack::main {argv} {
    global root
    set options [dict create -out [file join $root build puf_stack] -j [pool::cores]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            stack::fail "usage: tclsh studies/puf_stack.tcl \[-out DIR\] \[-j N\]"
        }
        dict set options $key $value
    }
    set out [file normalize [dict get $options -out]]
    set extracted [file join $root build extracted sapuf_1.spice]
    set drawn [stack::read_file $extracted]
    set variants [dict create drawn $drawn flop [stack::flop_order $drawn]]

    set jobs {}
    dict for {variant text} $variants {
        set netlist [file join $out $variant sapuf_1.spice]
        file mkdir [file dirname $netlist]
        set channel [open $netlist w]
        puts $channel $text
        close $channel
        foreach seed $stack::seeds {
            set dir [file join $out $variant seed$seed]
            file delete -force $dir
            pool::prepare $dir
            set channel [open [file join $dir run.sp] w]
            puts $channel [stack::deck $seed $netlist]
            close $channel
            lappend jobs [list $dir run.sp]
        }
    }
    set started [clock seconds]
    foreach job $jobs status [pool::run $jobs [dict get $options -j]] {
        if {$status != 0} {
            stack::fail "ngspice failed in [lindex $job 0] ($status)"
        }
    }

    set setup [corners::get $stack::corner]
    set vchar [dict get [corners::params $stack::corner] vchar]
    puts "puf_stack: [llength $jobs] runs in [expr {[clock seconds] - $started}] s, $stack::corner, seeds [join $stack::seeds {, }], $stack::instances instances each"
    puts [join [concat variant seed $stack::figures] \t]
    dict for {variant -} $variants {
        foreach seed $stack::seeds {
            set dir [file join $out $variant seed$seed]
            if {[catch {exec python3 [file join $root benches puf.py] [file join $dir puf.txt] \
                    --vdd [dict get $setup vdd] --vchar $vchar --instances $stack::instances} text]} {
                stack::fail "the bench's post failed on $dir: $text"
            }
            set found [stack::read_figures $text]
            set row [list $variant $seed]
            foreach name $stack::figures {
                if {![dict exists $found $name]} {
                    stack::fail "the post printed no $name for $dir"
                }
                lappend row [dict get $found $name]
            }
            puts [join $row \t]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    stack::main $argv
}
