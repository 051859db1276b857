# Stage 5 of the slow-corner study: capture and capture margin of drawn rcsff_1 netlists.

namespace eval margin {
    variable ports {CLK D VGND VNB VPB VPWR Q Q_N}
    variable judge [file join [file dirname [file normalize [info script]]] staircase.py]
    variable step_mv 10
    variable steps 60
    variable chunk 8
    variable ranking_corner ss_n40C_1v60
    variable capture_seeds {}
    variable search_seeds {}
}

proc margin::range {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Seeds 1 and 2 are signoff's own, so the study starts at 11
set margin::capture_seeds [dict create \
    ss_n40C_1v60 [margin::range 11 28] \
    tt_025C_1v80 [margin::range 11 14] \
    ss_100C_1v60 [margin::range 11 14]]
set margin::search_seeds [margin::range 11 28]

# Drawn netlists

proc margin::parse_drawn {value} {
    if {![regexp {^([A-Za-z0-9_.+-]+)=(.+)$} $value -> name path]} {
        error "-drawn takes NAME=PATH, with a NAME of letters, digits and _.+-, not '$value'"
    }
    return [list $name $path]
}

# The file is used as it is, so it must hold one whole rcsff_1 with the
# pins in the order the capture deck connects them.
proc margin::read_drawn {path} {
    variable ports
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read drawn netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set state 0
    set devices 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+rcsff_1\s+(.*)$} $line -> pins]} {
            if {$state != 0} {
                error "$path defines rcsff_1 more than once"
            }
            if {[regexp -all -inline {\S+} $pins] ne $ports} {
                error "$path: rcsff_1 has pins '[string trim $pins]', not '$ports'"
            }
            set state 1
        } elseif {$state == 1 && [regexp -nocase {^\s*\.ends} $line]} {
            set state 2
        } elseif {$state == 1 && [regexp -nocase {^\s*[xm]} $line]} {
            incr devices
        }
    }
    if {$state != 2 || $devices == 0} {
        error "$path has no complete .subckt rcsff_1 (a header, devices and .ends)"
    }
    return $text
}

# Levels

proc margin::millivolts {volts} {
    if {![string is double -strict $volts]} {
        error "'$volts' is not a voltage"
    }
    return [expr {round($volts * 1000.0)}]
}

proc margin::volts {millivolts} {
    return [format [expr {$millivolts % 10 ? "%.3f" : "%.2f"}] [expr {$millivolts / 1000.0}]]
}

# Levels of chunk index (from 0) below vchar, at most steps in all
proc margin::chunk_levels {vchar index} {
    variable step_mv
    variable steps
    variable chunk
    set top [millivolts $vchar]
    set levels {}
    set last [expr {min(($index + 1) * $chunk, $steps)}]
    for {set k [expr {$index * $chunk + 1}]} {$k <= $last} {incr k} {
        set level [expr {$top - $k * $step_mv}]
        if {$level <= 0} {
            error "step $k below vchar $vchar V reaches [volts $level] V"
        }
        lappend levels [volts $level]
    }
    return $levels
}

# Decks

# A seed of 0 runs the nominal models
proc margin::capture_job {out target seed count} {
    dict with target {
        set dir [file join $out drawn $name capture $corner.seed$seed]
        pool::prepare $dir
        lassign [study::capture_deck "rcsff_1 capture, drawn $name, $corner, seed $seed" \
            $corner $seed $vchar $count] deck
        set done [study::unchanged $dir [dict create rcsff_1.spice $netlist capture.sp $deck]]
        return [dict create dir $dir deck capture.sp kind capture name $name corner $corner \
            seed $seed vdd [dict get [corners::get $corner] vdd] vchar $vchar instances $count done $done]
    }
}

# The capture bench's deck body with its pulse list replaced: the set pulse
# at vchar with D = 0, then D = 1 and D = 0 at each level.
proc margin::staircase_job {out target seed index levels count} {
    set pulses [list {vchar 0}]
    foreach level $levels {
        lappend pulses [list $level 1] [list $level 0]
    }
    dict with target {
        set dir [file join $out drawn $name staircase $corner.seed$seed.chunk$index]
        pool::prepare $dir
        lassign [study::capture_deck "rcsff_1 capture staircase, drawn $name, $corner, seed $seed, [lindex $levels 0] to [lindex $levels end] V" \
            $corner $seed $vchar $count $pulses] deck stop
        set done [study::unchanged $dir [dict create rcsff_1.spice $netlist capture.sp $deck]]
        return [dict create dir $dir deck capture.sp kind staircase name $name corner $corner \
            seed $seed vdd [dict get [corners::get $corner] vdd] vchar $vchar levels $levels \
            stop $stop instances $count done $done]
    }
}

# Results

# Returns {level failures ...} in deck order
proc margin::staircase_figures {job} {
    variable judge
    set dir [dict get $job dir]
    study::check_log $dir
    if {[catch {exec python3 $judge [file join $dir capture.txt] \
            --vdd [dict get $job vdd] --start [dict get $job vchar] --stop [dict get $job stop] \
            --instances [dict get $job instances] --levels {*}[dict get $job levels]} text]} {
        error "$dir: $text"
    }
    set counts {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^level (\S+): ([0-9]+)$} $line -> level count]} {
            error "$dir: unparsed line from the staircase judge: '$line'"
        }
        lappend counts $level $count
    }
    set levels [dict get $job levels]
    if {[llength $counts] != 2 * [llength $levels]} {
        error "$dir: the deck has [llength $levels] levels and the staircase judge gave [expr {[llength $counts] / 2}]"
    }
    foreach {level count} $counts expected $levels {
        if {abs($level - $expected) > 1e-6} {
            error "$dir: the staircase judge gave level $level V where the deck has $expected V"
        }
    }
    return [concat {*}[lmap {level count} $counts expected $levels {list $expected $count}]]
}

# Margin search

# Judges the levels run so far. tables holds {level failures ...} of each
# seed, every seed over the same levels from 10 mV below vchar down. The
# result is first (a failure at level), below (no failure down to the last
# step, level) or open (no failure yet, more steps to run).
proc margin::verdict {vchar tables} {
    variable step_mv
    variable steps
    set top [millivolts $vchar]
    if {[dict size $tables] == 0} {
        error "no seed has a staircase"
    }
    set reference ""
    set reference_seed ""
    set sums {}
    dict for {seed table} $tables {
        if {[llength $table] == 0 || [llength $table] % 2} {
            error "seed $seed: the staircase has no whole {level failures} list: '$table'"
        }
        set expected $top
        set levels {}
        foreach {level count} $table {
            set previous $expected
            incr expected -$step_mv
            if {![string is double -strict $level]} {
                error "seed $seed: level '$level' is not a voltage"
            }
            if {abs($level - $expected / 1000.0) > 1e-6} {
                error "seed $seed: level $level V comes after [volts $previous] V, not $step_mv mV below it"
            }
            if {![string is integer -strict $count] || $count < 0} {
                error "seed $seed: '$count' failures at $level V is not a count"
            }
            lappend levels $expected
            dict set sums $expected $seed $count
        }
        if {$reference_seed eq ""} {
            set reference $levels
            set reference_seed $seed
        } elseif {$levels ne $reference} {
            error "seed $seed stops at [volts [lindex $levels end]] V and seed $reference_seed at [volts [lindex $reference end]] V"
        }
    }
    if {[llength $reference] > $steps} {
        error "the staircase runs [llength $reference] levels, more than the $steps steps of the search"
    }

    set table {}
    set first ""
    foreach level $reference {
        set by_seed [dict get $sums $level]
        set total [tcl::mathop::+ {*}[dict values $by_seed]]
        lappend table [list [volts $level] $total $by_seed]
        if {$total > 0 && $first eq ""} {
            set first $level
        }
    }
    if {$first ne ""} {
        set result first
        set level $first
    } else {
        set result [expr {[llength $reference] == $steps ? "below" : "open"}]
        set level [lindex $reference end]
    }
    return [dict create result $result vchar [volts $top] level [volts $level] \
        margin_mv [expr {$top - $level}] table $table]
}

# Runs the staircase of every target (a dict key -> {name netlist corner
# vchar}) chunk by chunk, all targets still open in one batch, until each has
# a failure or has run every step. Returns key -> verdict.
proc margin::search {out targets seeds count jobs} {
    set tables {}
    set verdicts {}
    set open [dict keys $targets]
    for {set index 0} {[llength $open] > 0} {incr index} {
        set batch {}
        foreach key $open {
            set target [dict get $targets $key]
            set levels [chunk_levels [dict get $target vchar] $index]
            foreach seed $seeds {
                lappend batch [list $key [staircase_job $out $target $seed $index $levels $count]]
            }
        }
        set results [study::run_jobs [lmap item $batch {lindex $item 1}] $jobs]
        foreach item $batch counts $results {
            lassign $item key job
            set seed [dict get $job seed]
            set previous [expr {[dict exists $tables $key $seed] ? [dict get $tables $key $seed] : {}}]
            dict set tables $key $seed [concat $previous $counts]
        }
        set still {}
        foreach key $open {
            set verdict [verdict [dict get $targets $key vchar] [dict get $tables $key]]
            if {[dict get $verdict result] eq "open"} {
                lappend still $key
            } else {
                dict set verdicts $key $verdict
            }
        }
        set open $still
    }
    return $verdicts
}

# Ranking

# A search that ran every step without a failure ranks one step wider than
# a first failure at the last step.
proc margin::margin_key {verdict} {
    variable step_mv
    switch -- [dict get $verdict result] {
        first { return [dict get $verdict margin_mv] }
        below { return [expr {[dict get $verdict margin_mv] + $step_mv}] }
        default { error "a search that is still open has no margin" }
    }
}

proc margin::capture_failures {captures} {
    set total 0
    dict for {corner seeds} $captures {
        dict for {seed figures} $seeds {
            incr total [dict get $figures failures]
        }
    }
    return $total
}

# Fewest capture failures first, then the widest margin at ss_n40C_1v60,
# then the widest of the narrower margins at the other corners. Each row is
# a dict with name, failures and margins (corner -> verdict).
proc margin::ranked {rows} {
    variable ranking_corner
    set keyed {}
    foreach row $rows {
        set others {}
        dict for {corner verdict} [dict get $row margins] {
            if {$corner ne $ranking_corner} {
                lappend others [margin_key $verdict]
            }
        }
        set other [expr {[llength $others] ? -[tcl::mathfunc::min {*}$others] : 0}]
        lappend keyed [list [dict get $row failures] \
            [expr {-[margin_key [dict get $row margins $ranking_corner]]}] $other $row]
    }
    # lsort is a merge sort and keeps the order of equal keys
    set sorted $keyed
    foreach index {2 1 0} {
        set sorted [lsort -integer -index $index $sorted]
    }
    return [lmap item $sorted {lindex $item 3}]
}

# Report

proc margin::seed_text {seeds} {
    if {[llength $seeds] > 2 && [lindex $seeds end] - [lindex $seeds 0] == [llength $seeds] - 1} {
        return "seeds [lindex $seeds 0] to [lindex $seeds end]"
    }
    if {[llength $seeds] == 1} {
        return "seed $seeds"
    }
    return "seeds [join [lrange $seeds 0 end-1] {, }] and [lindex $seeds end]"
}

proc margin::margin_text {verdict} {
    set margin [dict get $verdict margin_mv]
    if {[dict get $verdict result] eq "below"} {
        return "> $margin"
    }
    return $margin
}

proc margin::capture_rows {captures} {
    set table {}
    dict for {corner seeds} $captures {
        dict for {seed figures} $seeds {
            lappend table [list $corner $seed [dict get $figures vchar] \
                [dict get $figures failures] \
                [format %.2f [dict get $figures q_delay_worst_ns]] \
                [format %.2f [dict get $figures q_delay_ns]]]
        }
    }
    return $table
}

proc margin::level_rows {verdict} {
    set vchar_mv [millivolts [dict get $verdict vchar]]
    set table {}
    foreach entry [dict get $verdict table] {
        lassign $entry level total by_seed
        set failing {}
        dict for {seed count} $by_seed {
            if {$count > 0} {
                lappend failing "$seed: $count"
            }
        }
        lappend table [list $level [expr {$vchar_mv - [millivolts $level]}] $total \
            [expr {[llength $failing] ? [join $failing {, }] : "none"}]]
    }
    return $table
}

proc margin::verdict_text {corner verdict} {
    set vchar [dict get $verdict vchar]
    set level [dict get $verdict level]
    set margin [dict get $verdict margin_mv]
    if {[dict get $verdict result] eq "below"} {
        return "At $corner (vchar $vchar V) no flop failed down to the last step at $level V, so the first failure is below $level V, more than $margin mV below vchar."
    }
    return "At $corner (vchar $vchar V) the first failure is at $level V, $margin mV below vchar."
}

proc margin::report {rows search_seeds} {
    variable ranking_corner
    set title "Stage 5: drawn netlists, capture and capture margin"
    set text "$title\n[string repeat ~ [string length $title]]\n\n"
    foreach row $rows {
        set name [dict get $row name]
        append text "Netlist ``$name`` is [dict get $row path]. Its capture runs have " \
            "[dict get $row failures] failures in all.\n\n"
        append text [results::rst_table {corner seed "vchar (V)" failures "worst (ns)" "capture_low (ns)"} \
            [capture_rows [dict get $row captures]]] \n\n
        append text "Capture margin of ``$name`` over [seed_text $search_seeds], failures summed over the seeds " \
            "and by seed where any failed.\n\n"
        dict for {corner verdict} [dict get $row margins] {
            append text [verdict_text $corner $verdict] \n\n
            append text [results::rst_table {"level (V)" "below vchar (mV)" failures "by seed"} \
                [level_rows $verdict]] \n\n
        }
    }

    set corners [dict keys [dict get [lindex $rows 0] margins]]
    set header [list rank netlist failures]
    foreach corner $corners {
        lappend header "margin $corner (mV)"
    }
    set table {}
    set rank 0
    foreach row $rows {
        set line [list [incr rank] [dict get $row name] [dict get $row failures]]
        foreach corner $corners {
            lappend line [margin_text [dict get $row margins $corner]]
        }
        lappend table $line
    }
    append text "Ranking: fewest capture failures, then the widest margin at $ranking_corner, then the widest " \
        "of the narrower margins at the other corners.\n\n"
    append text [results::rst_table $header $table] \n\n
    set chosen [lindex $rows 0]
    append text "Chosen: ``[dict get $chosen name]`` ([dict get $chosen path]).\n"
    return $text
}

# Stage

# drawn is a list of {name path text}
proc margin::stage {out drawn jobs} {
    variable capture_seeds
    variable search_seeds
    set count $study::instances
    set targets {}
    set capture_jobs {}
    foreach entry $drawn {
        lassign $entry name path netlist
        foreach corner [corners::names] {
            set target [dict create name $name netlist $netlist corner $corner \
                vchar [dict get [corners::params $corner] vchar]]
            dict set targets [list $name $corner] $target
            foreach seed [dict get $capture_seeds $corner] {
                lappend capture_jobs [capture_job $out $target $seed $count]
            }
        }
    }

    set captures {}
    foreach job $capture_jobs figures [study::run_jobs $capture_jobs $jobs] {
        dict set figures vchar [dict get $job vchar]
        dict set captures [dict get $job name] [dict get $job corner] [dict get $job seed] $figures
    }
    set verdicts [search $out $targets $search_seeds $count $jobs]

    set rows {}
    foreach entry $drawn {
        lassign $entry name path
        set margins {}
        foreach corner [corners::names] {
            dict set margins $corner [dict get $verdicts [list $name $corner]]
        }
        set named [dict get $captures $name]
        lappend rows [dict create name $name path $path captures $named \
            failures [capture_failures $named] margins $margins]
    }
    return [report [ranked $rows] $search_seeds]
}
