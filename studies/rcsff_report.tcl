# Slow-corner study of rcsff_1: the tables of each stage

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
