#!/usr/bin/env tclsh
# Model-bin check of the sizes table. Every device size is biased fully on
# (|Vgs| = |Vds| = VDD) in an ngspice operating point at every corner, and it
# passes when the kit model loads and the drain current is finite and flows the
# right way. All devices of a corner share one process, and when that process
# fails we run the devices ngspice names alone and the rest again, so every
# failure lands on the device that caused it.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "bins: $message"
    exit 1
}

proc length {cell device field value} {
    if {![regexp {^[0-9]*\.?[0-9]+$} $value] || $value == 0} {
        fail "$cell $device: $field '$value' is not a positive length in um"
    }
    return $value
}

# Reads the options, the corners and the sizes file into globals.
proc setup {arguments} {
    global root sizes_file outdir chosen_corners jobs_at_once model_lib records
    set sizes_file [file join $root gen sizes.tcl]
    set outdir [file join $root build bins]
    set chosen_corners {}
    if {[catch {exec nproc} jobs_at_once]} {
        set jobs_at_once 1
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {-sizes -corner -out -j} || ![llength $arguments]} {
            fail "usage: tclsh studies/bins.tcl \[-sizes FILE\] \[-corner NAME\]... \[-out DIR\] \[-j N\]"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -sizes  { set sizes_file [file normalize $value] }
            -corner { lappend chosen_corners $value }
            -out    { set outdir [file normalize $value] }
            -j      {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "-j takes a whole number of processes, not '$value'"
                }
                set jobs_at_once $value
            }
        }
    }

    # inputs
    source [file join $root char corners.tcl]
    source [file join $root char pool.tcl]
    if {![file readable $sizes_file]} {
        fail "cannot read sizes file $sizes_file"
    }
    if {[catch {source $sizes_file} message]} {
        fail "sizes file $sizes_file: $message"
    }
    if {![info exists sizes::cells]} {
        fail "sizes file $sizes_file defines no sizes::cells"
    }
    if {![llength $chosen_corners]} {
        set chosen_corners [corners::names]
    }
    foreach corner $chosen_corners {
        if {[catch {corners::get $corner} message]} {
            fail $message
        }
    }
    if {[catch {corners::model_lib} model_lib]} {
        fail $model_lib
    }
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on the PATH"
    }

    # device list
    # A device drawn in nf fingers is checked twice: at its total width, as the
    # CDL writes it, and at the finger width, as the extracted netlist has it.
    set records {}
    dict for {cell table} $sizes::cells {
        dict for {device size} $table {
            if {[catch {dict exists $size model} has_model] || !$has_model} {
                continue
            }
            foreach field {w l} {
                if {![dict exists $size $field]} {
                    fail "$cell $device has a model but no $field"
                }
            }
            set model sky130_fd_pr__[dict get $size model]
            set w [length $cell $device w [dict get $size w]]
            set l [length $cell $device l [dict get $size l]]
            set nf 1
            if {[dict exists $size nf]} {
                set nf [dict get $size nf]
                if {![string is integer -strict $nf] || $nf < 1} {
                    fail "$cell $device: nf '$nf' is not a whole number of fingers"
                }
            }
            lappend records [list $cell $device $model [format %g $w] [format %g $l]]
            if {$nf > 1} {
                lappend records [list $cell $device.finger $model [format %g [expr {$w / $nf}]] [format %g $l]]
            }
        }
    }
    if {![llength $records]} {
        fail "sizes file $sizes_file has no device with a model"
    }
}

proc all_indices {} {
    global records
    set all {}
    for {set index 0} {$index < [llength $records]} {incr index} {
        lappend all $index
    }
    return $all
}

# decks
# Any model that is not a pfet is biased as an nfet, so a name the kit lacks
# still reaches ngspice and is rejected there.
proc write_deck {path corner indices} {
    global records model_lib
    set setting [corners::get $corner]
    set vdd [dict get $setting vdd]
    set deck "* model-bin operating points, $corner\n"
    append deck ".lib $model_lib [dict get $setting process]\n"
    append deck ".temp [dict get $setting temp]\n"
    append deck "vsupply vdd 0 $vdd\n"
    foreach index $indices {
        lassign [lindex $records $index] cell device model w l
        append deck "* $cell $device\n"
        if {[string match *pfet* $model]} {
            append deck "vdut$index d$index 0 0\n"
            append deck "xdut$index d$index 0 vdd vdd $model w=$w l=$l\n"
        } else {
            append deck "vdut$index vdd d$index 0\n"
            append deck "xdut$index d$index vdd 0 0 $model w=$w l=$l\n"
        }
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach index $indices {
        append deck "print vdut$index#branch\n"
    }
    append deck ".endc\n.end\n"
    set out [open $path w]
    puts -nonewline $out $deck
    close $out
}

# process pool
set deck_count 0

# Runs every job {corner indices}, at most jobs_at_once together, each in a
# folder of its own, and returns one {status log} per job.
proc run_jobs {jobs} {
    global outdir deck_count jobs_at_once
    set runs {}
    foreach job $jobs {
        lassign $job corner indices
        incr deck_count
        set dir [file join $outdir $corner.$deck_count]
        file mkdir $dir
        write_deck [file join $dir deck.sp] $corner $indices
        lappend runs [list $dir deck.sp]
    }
    set results {}
    foreach run $runs status [pool::run $runs $jobs_at_once] {
        set in [open [file join [lindex $run 0] ngspice.log]]
        lappend results [list $status [read $in]]
        close $in
    }
    return $results
}

# judging a log
# Returns {currents problems named}: the current of each device that printed
# one, the lines that mark a failure, and the devices those lines name.
proc read_log {log} {
    set currents [dict create]
    set problems {}
    set named {}
    foreach line [split $log \n] {
        if {[regexp {^vdut([0-9]+)#branch\s*=\s*(\S+)\s*$} $line -> index value]} {
            dict set currents $index $value
        } elseif {[regexp -nocase {fatal|error|could not find|unknown subckt|aborted|interrupted} $line]} {
            lappend problems [string trim $line]
        }
    }
    foreach {-> index} [regexp -all -inline -nocase {xdut([0-9]+)} $log] {
        if {$index ni $named} {
            lappend named $index
        }
    }
    return [list $currents $problems $named]
}

proc current_problem {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return "current '$value' is not finite"
    }
    if {$value <= 0} {
        return "current $value A does not flow from drain to source"
    }
    return {}
}

# Returns {passed failed}, each a dict keyed by corner,index.
proc check {} {
    global outdir records chosen_corners
    # BSIM4 writes its parameter-check report (bsim4v5.out) into the working
    # directory, so every run has a folder of its own.
    file mkdir $outdir
    foreach stale [glob -nocomplain -types d -directory $outdir *.\[0-9\]*] {
        file delete -force $stale
    }

    set all [all_indices]
    set pending {}
    foreach corner $chosen_corners {
        lappend pending [list $corner $all]
    }

    array set passed {}
    array set failed {}
    while {[llength $pending]} {
        set results [run_jobs $pending]
        set retry {}
        foreach job $pending result $results {
            lassign $job corner indices
            lassign $result exit_status log
            lassign [read_log $log] currents problems named

            set blamed {}
            foreach index $indices {
                if {[dict exists $currents $index] && [current_problem [dict get $currents $index]] ne {}} {
                    lappend blamed $index
                }
            }
            set clean [expr {$exit_status eq "0" && ![llength $problems] && ![llength $blamed]}]
            foreach index $indices {
                if {![dict exists $currents $index]} {
                    set clean 0
                }
            }
            if {$clean} {
                foreach index $indices {
                    set passed($corner,$index) [dict get $currents $index]
                }
                continue
            }

            if {[llength $indices] == 1} {
                set index [lindex $indices 0]
                set specific [lsearch -inline -regexp -nocase $problems {could not find|unknown subckt|fatal}]
                if {$specific ne {}} {
                    set reason $specific
                } elseif {[llength $problems]} {
                    set reason [lindex $problems 0]
                } elseif {[dict exists $currents $index]} {
                    set reason [current_problem [dict get $currents $index]]
                } elseif {$exit_status ne "0"} {
                    set reason "ngspice exited with $exit_status"
                } else {
                    set reason "no current printed"
                }
                set failed($corner,$index) $reason
                continue
            }

            # split a failed group
            foreach index $named {
                if {$index in $indices && $index ni $blamed} {
                    lappend blamed $index
                }
            }
            if {![llength $blamed]} {
                set blamed $indices
            }
            set rest {}
            foreach index $indices {
                if {$index ni $blamed} {
                    lappend rest $index
                }
            }
            if {[llength $rest]} {
                lappend retry [list $corner $rest]
            }
            foreach index $blamed {
                lappend retry [list $corner [list $index]]
            }
        }
        set pending $retry
    }
    return [list [array get passed] [array get failed]]
}

proc report {passed_list failed_list} {
    global records chosen_corners outdir
    array set passed $passed_list
    array set failed $failed_list
    set all [all_indices]

    set row "%-14s %-11s %-16s %-28s %6s %6s %10s"
    puts [format $row corner cell device model w_um l_um id_uA]
    foreach corner $chosen_corners {
        foreach index $all {
            lassign [lindex $records $index] cell device model w l
            if {[info exists passed($corner,$index)]} {
                set id [format %.2f [expr {$passed($corner,$index) * 1e6}]]
            } else {
                set id failed
            }
            puts [format $row $corner $cell $device $model $w $l $id]
        }
    }

    set failures {}
    foreach corner $chosen_corners {
        foreach index $all {
            if {[info exists failed($corner,$index)]} {
                lappend failures $corner,$index
            }
        }
    }
    set total [expr {[llength $chosen_corners] * [llength $records]}]
    if {[llength $failures]} {
        puts ""
        puts "failed:"
        set row "%-14s %-11s %-16s %-28s %6s %6s  %s"
        puts [format $row corner cell device model w_um l_um reason]
        foreach key $failures {
            lassign [split $key ,] corner index
            lassign [lindex $records $index] cell device model w l
            puts [format $row $corner $cell $device $model $w $l $failed($key)]
        }
        puts "bins: [llength $failures] of $total device sizes fail, logs in $outdir"
        exit 1
    }
    puts "bins: all $total device sizes load and conduct, logs in $outdir"
}

# The procedures above are also sourced by the tests, which call them alone.
if {[file normalize [info script]] eq [file normalize $argv0]} {
    setup $argv
    set env(OMP_NUM_THREADS) 1
    report {*}[check]
}
