# A made-up row in place of flop::row_run for flop::row_table. Flop i of
# 16 takes D with CLK to Q 1.0 + 0.01 i ns when D leads by its limit or
# more, pushed out by 10 % at the limit and by 1 ps more for each ps of
# lead less, and misses D 50 ps before the limit. The limits lie 1 ps
# apart a flop from limit_rise and limit_fall.

namespace eval fake_row {
    variable limit {rise -0.3 fall -0.4}
    variable runs 0
}

proc flop::driver_x {edge table name} {
    return [expr {$name eq "cell_rise" ? 0.4 : 0.2}]
}

proc fake_row::delay {i lead limit} {
    set limit [expr {$limit + 0.001 * $i}]
    set reference [expr {1.0 + 0.01 * $i}]
    if {$lead < $limit - 0.05} {
        return fail
    }
    return [expr {max($reference, 1.1 * $reference + ($limit - $lead))}]
}

proc flop::row_run {session vdd delay lead_rise lead_fall} {
    incr fake_row::runs
    set result {}
    foreach sense {rise fall} lead [list $lead_rise $lead_fall] {
        foreach i [edge_range] {
            dict set result $sense $i [fake_row::delay $i $lead [dict get $fake_row::limit $sense]]
        }
    }
    return $result
}
