# Slow-corner study of rcsff_1: decks, pool runs and the figures read back

namespace eval study {
    # mismatch instances of a capture run; the nominal figures take one
    variable instances 64
}

# Levels of each follower device

proc study::levels {out followers} {
    set levels {}
    foreach follower $followers {
        set vth::model $follower
        set dir [file join $out vth $follower]
        set names [corners::names]
        set fixed [vth::fixed_points $names 50 $dir]
        set stack [vth::stack_ops $names $dir]
        foreach corner $names {
            set result [vth::summarise $corner [dict get $fixed $corner] [dict get $stack $corner]]
            set vclk [dict get $result vclk]
            dict set levels $follower $corner [dict create vclk $vclk \
                vchar [vth::round_down_10mv [expr {0.9 * $vclk}]]]
        }
    }
    set vth::model ""
    return $levels
}

# Decks

proc study::header {title corner mismatch} {
    set setup [corners::get $corner]
    set process [dict get $setup process]
    if {$mismatch} {
        append process _mm
    }
    return [join [list "* $title" \
        ".lib [corners::model_lib] $process" \
        ".temp [dict get $setup temp]"] \n]
}

proc study::write {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# A run whose deck and netlists are unchanged and whose log is complete is
# not run again, so that a study stopped part-way loses nothing.
proc study::unchanged {dir files} {
    set same 1
    dict for {name text} $files {
        set path [file join $dir $name]
        if {![file exists $path]} {
            set same 0
        } else {
            set in [open $path]
            set old [read $in]
            close $in
            if {$old ne "$text\n"} {
                set same 0
            }
        }
    }
    set log [file join $dir ngspice.log]
    set done [expr {$same && [file exists $log] && [file exists [file join $dir done]]}]
    if {!$done} {
        file delete -force $log [file join $dir done]
        dict for {name text} $files {
            write [file join $dir $name] $text
        }
    }
    return $done
}

# The capture deck of rcsff_1.spice in the run folder and its stop time. A
# seed of 0 runs the nominal models; pulses default to the capture bench's.
proc study::capture_deck {title corner seed vchar count {pulses ""}} {
    set setup [corners::get $corner]
    set text [join [list \
        [header $title $corner [expr {$seed != 0}]] \
        [expr {$seed != 0 ? ".option seed=$seed" : "* nominal models"}] \
        ".param vdd=[dict get $setup vdd] vchar=$vchar" \
        ".include rcsff_1.spice" \
        [capture::body $count $pulses]] \n]
    if {$pulses eq ""} {
        set pulses $::capture::pulses
    }
    return [list $text [capture::stop_time $pulses]]
}

# Seed 0 compares with signoff's own run of the capture bench.
proc study::capture_job {out netlist point corner seed levels {count ""}} {
    variable instances
    if {$count eq ""} {
        set count $instances
    }
    set label [label $point]
    set dir [file join $out capture $label $corner.seed$seed]
    pool::prepare $dir
    set setup [corners::get $corner]
    set vchar [dict get $levels [dict get $point follower] $corner vchar]
    lassign [capture_deck "rcsff_1 capture, $label, $corner, seed $seed" $corner $seed $vchar $count] deck
    set done [unchanged $dir [dict create rcsff_1.spice [variant $netlist $point rcsff_1] capture.sp $deck]]
    return [dict create dir $dir deck capture.sp kind capture point $point corner $corner \
        seed $seed vdd [dict get $setup vdd] vchar $vchar instances $count done $done]
}

# One instance of the point, one with P1 and P2 as pfet_01v8 and one without
# N2. The first two run a clock pattern with D held at 1: a long low phase,
# three cycles at 100 MHz, then a long high phase. The third holds CLK high
# for 20 us after D flips, as the no_bypass_n2 fault would see it.
proc study::nominal_job {out netlist point corner levels} {
    set label [label $point]
    set dir [file join $out nominal $label $corner]
    pool::prepare $dir
    set setup [corners::get $corner]
    set vdd [dict get $setup vdd]
    set vclk [dict get $levels [dict get $point follower] $corner vclk]

    set svt $point
    dict set svt p12 model pfet_01v8
    set bare $point
    dict set bare n2 none
    set cells [join [list \
        [variant $netlist $point flop_design] \
        [variant $netlist $svt flop_svt] \
        [variant $netlist $bare flop_bare]] \n]

    set clock "pwl(0 0 2n 0 2.1n $vclk 6.9n $vclk 7n 0"
    foreach start {110 120 130} {
        append clock " ${start}n 0 [expr {$start + 0.1}]n $vclk [expr {$start + 4.9}]n $vclk [expr {$start + 5}]n 0"
    }
    append clock " 140n 0 140.1n $vclk 340n $vclk)"
    set lines [list \
        [header "rcsff_1 nominal figures, $label, $corner" $corner 0] \
        ".option klu" \
        ".include cells.spice" \
        "VDDA vdda 0 $vdd" "VDDB vddb 0 $vdd" "VDDH vddh 0 $vdd" "VDDG vddg 0 $vdd" \
        "VCLKA clka 0 $clock" "VCLKB clkb 0 $clock" \
        "VCLKH clkh 0 pwl(0 0 2n 0 2.1n $vclk)" \
        "VD d 0 $vdd" \
        "VDH dh 0 pwl(0 $vdd 3n $vdd 3.1n 0)" \
        "XA clka d 0 0 vdda vdda qa qna flop_design" \
        "XB clkb d 0 0 vddb vddb qb qnb flop_svt" \
        "XH clkh dh 0 0 vddh vddh qh qnh flop_bare" \
        "XG clkh dh 0 0 vddg vddg qg qng flop_design"]
    foreach node {qa qna qb qnb qh qnh qg qng} {
        lappend lines "C$node $node 0 5f"
    }
    lappend lines \
        ".control" \
        "tran 20p 340n" \
        "meas tran q_low avg i(vdda) from=80n to=105n" \
        "meas tran q_high avg i(vdda) from=300n to=340n" \
        "meas tran q_high_svt avg i(vddb) from=300n to=340n" \
        "meas tran q_supply integ i(vdda) from=110n to=130n" \
        "meas tran q_clock integ i(vclka) from=109.9n to=114.8n" \
        "meas tran q_set find v(qa) at=105n" \
        "let i_low_na = -q_low * 1e9" \
        "let i_high_na = -q_high * 1e9" \
        "let i_high_svt_na = -q_high_svt * 1e9" \
        "let e_supply_fj = -q_supply * $vdd / 2 * 1e15" \
        "let q_clk_fc = -q_clock * 1e15" \
        "let c_clk_ff = q_clk_fc / $vclk" \
        "let q_set_v = q_set" \
        "print i_low_na i_high_na i_high_svt_na e_supply_fj q_clk_fc c_clk_ff q_set_v" \
        "tran 2n 20.1u" \
        "meas tran bare_peak max v(xh.p) from=4n to=20.1u" \
        "meas tran design_peak max v(xg.p) from=4n to=20.1u" \
        "let hold_bare_pct = bare_peak / $vdd * 100" \
        "let hold_design_pct = design_peak / $vdd * 100" \
        "print hold_bare_pct hold_design_pct" \
        "echo $results::marker" \
        ".endc" \
        ".end"
    set done [unchanged $dir [dict create cells.spice $cells nominal.sp [join $lines \n]]]
    return [dict create dir $dir deck nominal.sp kind nominal point $point corner $corner \
        vdd $vdd vclk $vclk done $done]
}

# Results

proc study::capture_figures {job} {
    global study_root
    set dir [dict get $job dir]
    check_log $dir
    if {[catch {exec python3 [file join $study_root benches capture.py] \
            [file join $dir capture.txt] --vdd [dict get $job vdd] \
            --vchar [dict get $job vchar] --instances [dict get $job instances]} text]} {
        error "$dir: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {failures q_delay_ns q_delay_worst_ns} {
        if {![dict exists $figures $name]} {
            error "$dir: the capture measurement gave no $name"
        }
    }
    return $figures
}

proc study::check_log {dir} {
    set log [file join $dir ngspice.log]
    set in [open $log]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[regexp -nocase {error|abort|fatal|singular|could not|cannot|timestep too small} $line]} {
            error "$log: ngspice reported: [string trim $line]"
        }
    }
}

proc study::nominal_figures {job} {
    set names {i_low_na i_high_na i_high_svt_na e_supply_fj q_clk_fc c_clk_ff q_set_v
               hold_bare_pct hold_design_pct}
    set values [results::parse_file [file join [dict get $job dir] ngspice.log] $names]
    if {[dict get $values q_set_v] < 0.9 * [dict get $job vdd]} {
        error "[dict get $job dir]: the nominal flop did not take D = 1 (Q at [dict get $values q_set_v] V)"
    }
    return $values
}

proc study::run_jobs {jobs limit} {
    set waiting {}
    foreach job $jobs {
        if {![dict exists $job done] || ![dict get $job done]} {
            lappend waiting $job
        }
    }
    set statuses [pool::run [lmap job $waiting {list [dict get $job dir] [dict get $job deck]}] $limit]
    foreach job $waiting status $statuses {
        if {$status ne "0"} {
            error "ngspice exited with $status in [dict get $job dir]"
        }
    }
    set results {}
    foreach job $jobs {
        switch -- [dict get $job kind] {
            capture   { lappend results [capture_figures $job] }
            nominal   { lappend results [nominal_figures $job] }
            staircase { lappend results [margin::staircase_figures $job] }
            default   { error "unknown kind of run '[dict get $job kind]'" }
        }
    }
    return $results
}

# Runs every point at one corner and seed, with its nominal figures at
# tt_025C_1v80 and ss_100C_1v60. Returns a list of {point figures}.
proc study::evaluate {points corners seeds out netlist levels limit} {
    set jobs {}
    foreach point $points {
        foreach corner $corners {
            foreach seed $seeds {
                lappend jobs [capture_job $out $netlist $point $corner $seed $levels]
            }
        }
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            lappend jobs [nominal_job $out $netlist $point $corner $levels]
        }
    }
    set results [run_jobs $jobs $limit]
    set rows {}
    foreach point $points {
        set figures {}
        foreach job $jobs result $results {
            if {[dict get $job point] ne $point} {
                continue
            }
            set corner [dict get $job corner]
            if {[dict get $job kind] eq "capture"} {
                dict set figures capture $corner [dict get $job seed] $result
                dict set figures vchar $corner [dict get $job vchar]
            } else {
                dict set figures nominal $corner $result
                dict set figures vclk $corner [dict get $job vclk]
            }
        }
        lappend rows [list $point $figures]
    }
    return $rows
}
