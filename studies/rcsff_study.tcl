#!/usr/bin/env tclsh
# Slow-corner study of rcsff_1: N2, N1 and the follower device on the extracted netlist.
#
# Every point of stages 1 to 4 rewrites N1, N2, P1 and P2 (and, for the
# strip variant, N3 to N6) in build/extracted/rcsff_1.spice and keeps the
# rest of the extracted cell, parasitics included. Stage 5 runs each drawn
# netlist as it is. Capture runs use the capture bench's deck body with 64
# mismatch instances; the nominal figures use one instance.

set study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_root studies results.tcl]
source [file join $study_root studies vth.tcl]
source [file join $study_root char pool.tcl]
source [file join $study_root benches capture_deck.tcl]
source [file join $study_root studies capture_margin.tcl]

namespace eval study {
    variable root $::study_root
    variable instances 64
    # signoff draws its samples with seeds 1 and 2, so the study never uses them
    variable seeds {11 12 13 14}
    variable usage "usage: tclsh studies/rcsff_study.tcl \[-stage 1|2|3|4|5\]... \[-netlist FILE\] \[-drawn NAME=PATH\]... \[-out DIR\] \[-rst FILE\] \[-jobs N\] \[-keep N\] \[-choose POINT\]"

    # N2 strengths, from the first layout's two fingers down to one long finger
    variable n2_options {
        {w 0.84 l 0.15 nf 2}
        {w 0.42 l 0.15 nf 1}
        {w 0.42 l 0.50 nf 1}
        {w 0.42 l 1.00 nf 1}
    }
    # N1 in fingers of the n row's 0.42 um, then in two tall fingers, which
    # the n row can take where the nwell steps up over N1
    variable n1_row {{w 0.84 nf 2} {w 1.68 nf 4} {w 2.52 nf 6} {w 3.36 nf 8}}
    variable n1_tall {{w 1.46 nf 2} {w 1.92 nf 2} {w 2.36 nf 2}}
    variable followers {nfet_01v8 nfet_01v8_lvt}
    variable p12_lengths {0.15 0.25 0.35}
    variable drawn_p12 0.35

    # choice limits
    variable delay_limit_ns 2.5
    variable hold_limit_pct 10.0
    variable svt_ratio_limit 3.0
    variable max_sites 16
}

# Netlist variants

# Sorts the device lines of the extracted rcsff_1 into the roles the study
# changes. Anything else is kept as it is.
proc study::roles {lines} {
    set roles {n1 {} n2 {} p12 {} strip {} other {}}
    foreach line $lines {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$} \
                $line -> name drain gate source body model params]} {
            dict lappend roles other $line
            continue
        }
        set device [dict create name $name drain $drain gate $gate source $source \
            body $body model $model params $params]
        set ends [lsort [list $drain $source]]
        if {[string match nfet* $model] && $gate eq "CLK"} {
            dict lappend roles n1 $device
        } elseif {[string match pfet* $model] && $gate eq "CLK"} {
            dict lappend roles p12 $device
        } elseif {[string match nfet* $model] && $gate eq "VPWR" && $ends eq {x y}} {
            dict lappend roles n2 $device
        } elseif {[string match nfet* $model] && ($drain in {x y s} || $source in {x y s})} {
            dict lappend roles strip $device
        } else {
            dict lappend roles other $line
        }
    }
    foreach {role least most} {n1 1 8 n2 1 2 p12 2 2 strip 4 4} {
        set count [llength [dict get $roles $role]]
        if {$count < $least || $count > $most} {
            error "the netlist has $count $role devices, so it is not the rcsff_1 this study knows"
        }
    }
    return $roles
}

proc study::param {params name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" $params -> value]} {
        error "device parameters '$params' have no $name"
    }
    return $value
}

proc study::with_size {params w l} {
    regsub {(^|\s)w=\S+} $params "\\1w=$w" params
    regsub {(^|\s)l=\S+} $params "\\1l=$l" params
    return $params
}

proc study::device_line {device} {
    dict with device {
        return "$name $drain $gate $source $body sky130_fd_pr__$model $params"
    }
}

# Fingers of one device, each with the diffusion of the first finger found.
proc study::fingers {template prefix drain gate source model w l nf} {
    set lines {}
    set width [format %g [expr {$w / $nf}]]
    set params [with_size [dict get $template params] $width $l]
    for {set k 0} {$k < $nf} {incr k} {
        lappend lines "X${prefix}_$k $drain $gate $source [dict get $template body] sky130_fd_pr__$model $params"
    }
    return $lines
}

# Returns the subcircuit of one point under the given name. A point is a
# dict: n1 {w nf}, n2 {w l nf} or none, p12 {model l}, strip 0 or 1.
proc study::variant {text point name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+rcsff_1\s+(.*)$} $line -> ports]} {
            set inside 1
            set header ".subckt $name $ports"
            continue
        }
        if {$inside && [regexp {^\.ends} $line]} {
            set inside 2
            break
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "the netlist has no complete .subckt rcsff_1"
    }

    set roles [roles $body]
    set lvt [expr {[dict get $point strip] ? "nfet_01v8_lvt" : "nfet_01v8"}]
    set lines [list $header]

    set n1 [dict get $point n1]
    lappend lines {*}[fingers [lindex [dict get $roles n1] 0] N1 s CLK VGND nfet_01v8_lvt \
        [dict get $n1 w] 0.15 [dict get $n1 nf]]

    set n2 [dict get $point n2]
    if {$n2 ne "none"} {
        lappend lines {*}[fingers [lindex [dict get $roles n2] 0] N2 x VPWR y $lvt \
            [dict get $n2 w] [dict get $n2 l] [dict get $n2 nf]]
    }

    set p12 [dict get $point p12]
    foreach device [dict get $roles p12] {
        dict set device model [dict get $p12 model]
        dict set device params [with_size [dict get $device params] \
            [param [dict get $device params] w] [dict get $p12 l]]
        lappend lines [device_line $device]
    }

    foreach device [dict get $roles strip] {
        dict set device model $lvt
        lappend lines [device_line $device]
    }
    lappend lines {*}[dict get $roles other] ".ends $name"
    return [join $lines \n]
}

# Points

proc study::label {point} {
    set n1 [dict get $point n1]
    set n2 [dict get $point n2]
    set n2_text [expr {$n2 eq "none" ? "none" : [format "%gx%gx%d" [dict get $n2 w] [dict get $n2 l] [dict get $n2 nf]]}]
    set text [format "n2_%s_n1_%gx%d_%s_p%g" $n2_text [dict get $n1 w] [dict get $n1 nf] \
        [expr {[dict get $point follower] eq "nfet_01v8_lvt" ? "flvt" : "fsvt"}] [dict get $point p12 l]]
    if {[dict get $point strip]} {
        append text _strip
    }
    return $text
}

proc study::point {n2 n1 follower p12 strip} {
    return [dict create n2 $n2 n1 $n1 follower $follower \
        p12 [dict create model pfet_01v8_hvt l $p12] strip $strip]
}

# Floorplan estimate

# Width in sites that the n row needs for a point, by the pitches of
# gen/rcsff.tcl: 0.43 um a gate, 0.25 um of contact at each end of a strip,
# 0.27 um between strips and 0.14 um to each cell edge. Every node of odd
# degree ends a strip. N1 fingers taller than the row need 0.48 um to their
# neighbours, so that the step in the diffusion keeps 0.075 um from the
# neighbour's poly and 0.25 um of diffusion beyond N1's gate (poly.4,
# poly.7). P1 and P2 share N1's poly, sit 0.1 um outside their fingers and
# need L + 0.28 um between them; the corner of their poly then needs 0.205
# um plus half its length to the N5 and N6 gates beside N1, whose pads
# drop to keep 0.21 um from it. A finger taller than 0.96 um comes within
# 0.74 um of the hvt pull-ups above it (lvtn.9), so P1 and P2 then move off
# N1 and the estimate says so.
proc study::floorplan {point} {
    set nf1 [dict get $point n1 nf]
    set n2 [dict get $point n2]
    set nf2 [expr {$n2 eq "none" ? 0 : [dict get $n2 nf]}]
    set degree [dict create DB 1 P 1 PB 1 Q 1 QN 1 QA 2 QB 2 \
        G [expr {$nf1 + 3}] S [expr {$nf1 + 2}] X [expr {$nf2 + 2}] Y [expr {$nf2 + 2}]]
    set odd 0
    dict for {node count} $degree {
        incr odd [expr {$count % 2}]
    }
    set strips [expr {$odd / 2}]
    set gates [expr {9 + $nf1 + $nf2}]
    set length [expr {0.43 * $gates + 0.25 * $strips + 0.27 * ($strips - 1) + 0.28}]
    if {$nf2 > 0} {
        set length [expr {$length + $nf2 * ([dict get $n2 l] - 0.15)}]
    }
    set finger [expr {[dict get $point n1 w] / $nf1}]
    set tall [expr {$finger > 0.42 + 1e-9}]
    set note ""
    if {$finger > 0.96 + 1e-9} {
        set note "P1/P2 off N1"
    } elseif {$nf1 == 2} {
        set p12 [dict get $point p12 l]
        set n1_pitch [expr {max(0.43, $p12 + 0.28 - 2 * 0.1)}]
        set side [expr {max($tall ? 0.48 : 0.43, 0.205 + 0.1 + $p12 / 2.0)}]
        set length [expr {$length + ($n1_pitch - 0.43) + 2 * ($side - 0.43)}]
    } elseif {$tall} {
        set length [expr {$length + 2 * 0.05}]
    }
    set sites [expr {int(ceil($length / 0.46 - 1e-6))}]
    return [dict create length $length strips $strips sites $sites note $note]
}

proc study::grid {n2_options n1_options followers p12 strip} {
    set points {}
    foreach n2 $n2_options {
        foreach n1 $n1_options {
            foreach follower $followers {
                lappend points [point $n2 $n1 $follower $p12 $strip]
            }
        }
    }
    return $points
}

# Levels of each follower device

proc study::levels {out} {
    variable followers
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

# A seed of 0 runs the nominal models, for comparison with signoff's own
# run of the capture bench.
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
    set done [unchanged $dir [dict create \
        rcsff_1.spice [variant $netlist $point rcsff_1] \
        capture.sp [join [list \
            [header "rcsff_1 capture, $label, $corner, seed $seed" $corner [expr {$seed != 0}]] \
            [expr {$seed != 0 ? ".option seed=$seed" : "* nominal models"}] \
            ".param vdd=[dict get $setup vdd] vchar=$vchar" \
            ".include rcsff_1.spice" \
            [capture::body $count]] \n]]]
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

# Clock energy per cycle at tt: the flop's own supply energy with D held,
# plus the CLK charge drawn from VDD by the driver.
proc study::energy {figures} {
    set nominal [dict get $figures nominal tt_025C_1v80]
    set vdd [dict get [corners::get tt_025C_1v80] vdd]
    return [expr {[dict get $nominal e_supply_fj] + [dict get $nominal q_clk_fc] * $vdd}]
}

# What keeps a point from being chosen, as a list of reasons.
proc study::misses {point figures} {
    variable delay_limit_ns
    variable hold_limit_pct
    variable svt_ratio_limit
    variable max_sites
    set reasons {}
    dict for {corner seeds} [dict get $figures capture] {
        dict for {seed result} $seeds {
            if {[dict get $result failures] > 0} {
                lappend reasons "[dict get $result failures] fail at $corner seed $seed"
            }
            if {$corner eq "ss_n40C_1v60" && [dict get $result q_delay_ns] > $delay_limit_ns} {
                lappend reasons [format "%.2f ns at %s seed %s" [dict get $result q_delay_ns] $corner $seed]
            }
        }
    }
    set caught 0
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        if {[dict get $figures nominal $corner hold_bare_pct] > $hold_limit_pct} {
            set caught 1
        }
    }
    if {!$caught} {
        lappend reasons "no N2 holds for 20 us"
    }
    set tt [dict get $figures nominal tt_025C_1v80]
    if {[dict get $tt i_high_svt_na] < $svt_ratio_limit * [dict get $tt i_high_na]} {
        lappend reasons [format "pfet_01v8 P1/P2 only %.1f times the CLK-high current" \
            [expr {[dict get $tt i_high_svt_na] / [dict get $tt i_high_na]}]]
    }
    set plan [floorplan $point]
    if {[dict get $plan sites] > $max_sites} {
        lappend reasons "[dict get $plan sites] sites"
    }
    if {[dict get $plan note] ne ""} {
        lappend reasons "[dict get $plan note], a new p row"
    }
    return $reasons
}

# Failures over every run, and the worst capture_low at ss_n40C_1v60.
proc study::shortfall {figures} {
    set failures 0
    set delay 0.0
    dict for {corner seeds} [dict get $figures capture] {
        dict for {seed result} $seeds {
            incr failures [dict get $result failures]
            if {$corner eq "ss_n40C_1v60"} {
                set delay [expr {max($delay, [dict get $result q_delay_ns])}]
            }
        }
    }
    return [list $failures $delay]
}

# Points that meet everything come first, by clock energy; the rest follow,
# those that fit the row before those that do not, then by failures and by
# capture_low.
proc study::ranked {rows} {
    variable max_sites
    set keyed {}
    foreach row $rows {
        lassign $row point figures
        lassign [shortfall $figures] failures delay
        set plan [floorplan $point]
        set fits [expr {[dict get $plan sites] <= $max_sites && [dict get $plan note] eq ""}]
        if {[llength [misses $point $figures]] == 0} {
            lappend keyed [list 0 0 0 [energy $figures] $row]
        } else {
            lappend keyed [list 1 [expr {!$fits}] $failures $delay $row]
        }
    }
    # lsort is a merge sort and keeps the order of equal keys
    set sorted [lsort -real -index 3 $keyed]
    foreach index {2 1 0} {
        set sorted [lsort -integer -index $index $sorted]
    }
    return [lmap item $sorted {lindex $item 4}]
}

proc study::table_rows {rows} {
    set table {}
    foreach row $rows {
        lassign $row point figures
        dict for {corner seeds} [dict get $figures capture] {
            dict for {seed result} $seeds {
                lappend table [list [label $point] $corner $seed \
                    [dict get $figures vchar $corner] \
                    [dict get $result failures] \
                    [format %.2f [dict get $result q_delay_worst_ns]] \
                    [format %.2f [dict get $result q_delay_ns]]]
            }
        }
    }
    return $table
}

proc study::nominal_rows {rows} {
    set table {}
    foreach row $rows {
        lassign $row point figures
        set tt [dict get $figures nominal tt_025C_1v80]
        set hot [dict get $figures nominal ss_100C_1v60]
        set plan [floorplan $point]
        set misses [misses $point $figures]
        lappend table [list [label $point] \
            [string trim "[dict get $plan sites] [dict get $plan note]"] \
            [format %.2f [dict get $tt c_clk_ff]] \
            [format %.1f [dict get $tt e_supply_fj]] \
            [format %.1f [energy $figures]] \
            [format %.2f [dict get $tt i_low_na]] \
            [format %.2f [dict get $tt i_high_na]] \
            [format %.1f [expr {[dict get $tt i_high_svt_na] / [dict get $tt i_high_na]}]] \
            [format %.2f [dict get $hot i_low_na]] \
            [format %.2f [dict get $hot i_high_na]] \
            [format %.0f [expr {max([dict get $tt hold_bare_pct], [dict get $hot hold_bare_pct])}]] \
            [format %.1f [expr {max([dict get $tt hold_design_pct], [dict get $hot hold_design_pct])}]] \
            [expr {[llength $misses] ? [join $misses {; }] : "none"}]]
    }
    return $table
}

proc study::report {title rows} {
    set text "$title\n[string repeat ~ [string length $title]]\n\n"
    append text [results::rst_table {point corner seed "vchar (V)" failures "worst (ns)" "capture_low (ns)"} \
        [table_rows $rows]] \n\n
    append text [results::rst_table {point sites "CLK cap (fF)" "E supply (fJ)" "E clock (fJ)" \
        "I low tt (nA)" "I high tt (nA)" "svt ratio" "I low 100C (nA)" "I high 100C (nA)" \
        "no N2 (%)" "with N2 (%)" misses} [nominal_rows $rows]] \n
    return $text
}

# The point of a label, such as n2_0.42x0.15x2_n1_1.92x2_flvt_p0.35_strip.
proc study::parse_label {text} {
    if {![regexp {^n2_(?:none|([0-9.]+)x([0-9.]+)x([0-9]+))_n1_([0-9.]+)x([0-9]+)_(flvt|fsvt)_p([0-9.]+)(_strip)?$} \
            $text -> w2 l2 nf2 w1 nf1 follower p12 strip]} {
        error "'$text' is not a point label (n2_WxLxNF_n1_WxNF_flvt_pL\[_strip\])"
    }
    set n2 [expr {$w2 eq "" ? "none" : [dict create w $w2 l $l2 nf $nf2]}]
    return [point $n2 [dict create w $w1 nf $nf1] \
        [expr {$follower eq "flvt" ? "nfet_01v8_lvt" : "nfet_01v8"}] $p12 [expr {$strip ne ""}]]
}

proc study::best {rows keep} {
    return [lmap row [lrange $rows 0 [expr {$keep - 1}]] {lindex $row 0}]
}

# Command line

proc study::main {argv} {
    variable root
    variable usage
    variable seeds
    variable n2_options
    variable n1_row
    variable n1_tall
    variable followers
    variable p12_lengths
    variable drawn_p12
    set stages {}
    set out [file join $root build study]
    set netlist_path [file join $root build extracted rcsff_1.spice]
    set rst ""
    set jobs [pool::cores]
    set keep 4
    set choose ""
    set drawn_values {}
    set command [list tclsh studies/rcsff_study.tcl {*}$argv]
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        if {[llength $argv] == 0} {
            error "$option needs a value\n$usage"
        }
        set argv [lassign $argv value]
        switch -- $option {
            -stage   { lappend stages $value }
            -netlist { set netlist_path $value }
            -drawn   { lappend drawn_values $value }
            -out     { set out $value }
            -rst     { set rst $value }
            -jobs    { set jobs $value }
            -keep    { set keep $value }
            -choose  { set choose $value }
            default  { error "unknown option $option\n$usage" }
        }
    }
    foreach {label value} [list -jobs $jobs -keep $keep] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$label must be a whole number of at least 1, not '$value'"
        }
    }
    if {[llength $stages] == 0} {
        set stages {1 2 3 4}
    }
    foreach stage $stages {
        if {$stage ni {1 2 3 4 5}} {
            error "unknown stage '$stage'\n$usage"
        }
    }
    set rewritten [expr {[llength [lsearch -all -inline -not -exact $stages 5]] > 0}]
    if {$rewritten} {
        if {![file readable $netlist_path]} {
            error "cannot read $netlist_path (run make extract first)"
        }
        set in [open $netlist_path]
        set netlist [read $in]
        close $in
    }

    if {[llength $drawn_values] && 5 ni $stages} {
        error "-drawn is for stage 5 only"
    }
    if {[llength $drawn_values] == 0} {
        set drawn_values [list drawn=[file join $root build extracted rcsff_1.spice]]
    }
    set drawn {}
    if {5 in $stages} {
        foreach value $drawn_values {
            lassign [margin::parse_drawn $value] name path
            if {$name in [lmap entry $drawn {lindex $entry 0}]} {
                error "-drawn names $name twice"
            }
            set drawn_text [margin::read_drawn $path]
            set normal [file normalize $path]
            if {[string first $root/ $normal] == 0} {
                set path [string range $normal [string length $root/] end]
            }
            lappend drawn [list $name $path $drawn_text]
        }
    }
    set out [file normalize $out]
    file mkdir $out

    set started [clock seconds]
    if {$rewritten} {
        set levels [levels $out]
    }
    set text ""
    set first [lindex $seeds 0]
    set lvt nfet_01v8_lvt

    if {1 in $stages} {
        set rows [ranked [evaluate [grid $n2_options $n1_row $followers $drawn_p12 0] \
            ss_n40C_1v60 $first $out $netlist $levels $jobs]]
        append text [report "Stage 1: N2 by N1 by follower, ss_n40C_1v60, seed $first" $rows] \n
    }

    # Every later stage keeps the lvt follower, since no point of stage 1
    # captured with the nfet_01v8 one.
    if {2 in $stages || 3 in $stages} {
        set rows [ranked [evaluate [grid $n2_options [concat $n1_row $n1_tall] $lvt $drawn_p12 1] \
            ss_n40C_1v60 $first $out $netlist $levels $jobs]]
        append text [report "Stage 2: N1 to N6 and N2 under one lvtn region, N1 also in tall fingers, ss_n40C_1v60, seed $first" $rows] \n
    }

    if {3 in $stages} {
        set points {}
        foreach point [best $rows $keep] {
            foreach length $p12_lengths {
                dict set point p12 l $length
                lappend points $point
            }
        }
        set rows [ranked [evaluate $points ss_n40C_1v60 $seeds $out $netlist $levels $jobs]]
        append text [report "Stage 3: P1/P2 length on the best $keep, ss_n40C_1v60, seeds [join $seeds {, }]" $rows] \n
    }

    # The point drawn may be named, since the ranking cannot see how much
    # of the floorplan a point changes.
    if {4 in $stages} {
        set chosen [expr {[info exists rows] && [llength $rows] ? [lindex $rows 0 0] : ""}]
        if {$choose ne ""} {
            set chosen [parse_label $choose]
        }
        if {$chosen eq ""} {
            error "stage 4 alone needs -choose POINT"
        }
        set rows [evaluate [list $chosen] [corners::names] [lrange $seeds 0 1] $out $netlist $levels $jobs]
        append text [report "Stage 4: [label $chosen] at every corner, seeds [join [lrange $seeds 0 1] { and }]" $rows] \n
    }

    # Stage 5 takes vchar from the specification and each netlist as drawn
    if {5 in $stages} {
        append text [margin::stage $out $drawn $jobs] \n
    }

    append text "Made by ``[join $command]`` in [expr {[clock seconds] - $started}] s of wall time with $jobs processes.\n"
    puts $text
    if {$rst ne ""} {
        write $rst $text
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "rcsff_study: $message"
        exit 1
    }
}
