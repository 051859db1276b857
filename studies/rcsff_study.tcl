#!/usr/bin/env tclsh
# Slow-corner study of rcsff_1: N2, N1 and the follower device on the extracted netlist

set study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_root studies results.tcl]
source [file join $study_root studies vth.tcl]
source [file join $study_root char pool.tcl]
source [file join $study_root benches capture_deck.tcl]
# pitches of the drawn cell for the floorplan estimate
foreach generator {template devices rcsff} {
    source [file join $study_root gen $generator.tcl]
}

namespace eval study {
    variable root $::study_root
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
}

foreach part {variants runs choice report} {
    source [file join $study_root studies rcsff_$part.tcl]
}
source [file join $study_root studies capture_margin.tcl]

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
    set command [list tclsh studies/rcsff_study.tcl {*}$argv]
    set given [results::options $argv {-stage -netlist -drawn -out -rst -jobs -keep -choose} {-stage -drawn} $usage]
    set stages [results::option $given -stage {}]
    set out [results::option $given -out [file join $root build study]]
    set netlist_path [results::option $given -netlist [file join $root build extracted rcsff_1.spice]]
    set rst [results::option $given -rst ""]
    set jobs [results::option $given -jobs [pool::cores]]
    set keep [results::option $given -keep 4]
    set choose [results::option $given -choose ""]
    set drawn_values [results::option $given -drawn {}]
    results::whole_numbers [list -jobs $jobs -keep $keep]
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
        set levels [levels $out $followers]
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
    results::run rcsff_study study::main $argv
}
