# Characterisation results of one cell at one corner, as the characteriser hands them over.

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval celldict {
    variable typical tt_025C_1v80
    # least and most points of each index; constraint_data, the D slews of
    # setup and hold, is optional and otherwise the constraint index
    variable index_sizes {slew {5 5} load {5 5} constraint {3 5} constraint_data {3 5}}
    variable supplies {VPWR VGND VPB VNB}
    variable output_tables {cell_rise cell_fall rise_transition fall_transition}
}

proc celldict::fail {where message} {
    if {[llength $where] == 0} {
        error $message
    }
    error "[join $where {, }]: $message"
}

# Numbers

# Only plain decimals pass. Tcl's own parsers take NaN, Inf, hex, and read a
# leading zero as octal, so the text is matched first and scanned as %g.
proc celldict::number {value where {sign any}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $where "'$value' is not a number"
    }
    set number [scan $value %g]
    if {$number in {Inf -Inf}} {
        fail $where "'$value' is out of range"
    }
    switch -- $sign {
        any {}
        nonnegative {
            if {$number < 0} {
                fail $where "$value is negative"
            }
        }
        positive {
            if {$number <= 0} {
                fail $where "$value is not above zero"
            }
        }
        default {
            error "celldict: unknown sign rule '$sign'"
        }
    }
    return $number
}

proc celldict::vector {value count where {sign any}} {
    if {![string is list $value]} {
        fail $where "not a list of numbers"
    }
    if {[llength $value] != $count} {
        fail $where "[llength $value] [expr {[llength $value] == 1 ? "value" : "values"}] instead of $count"
    }
    set result {}
    set position 1
    foreach item $value {
        lappend result [number $item [list {*}$where "value $position"] $sign]
        incr position
    }
    return $result
}

# Row i belongs to index_1 point i, column j to index_2 point j.
proc celldict::table {value rows columns where {sign any}} {
    if {![string is list $value]} {
        fail $where "not a list of rows"
    }
    if {[llength $value] != $rows} {
        fail $where "[llength $value] rows instead of $rows"
    }
    set result {}
    set position 1
    foreach row $value {
        lappend result [vector $row $columns [list {*}$where "row $position"] $sign]
        incr position
    }
    return $result
}

proc celldict::increasing {values where} {
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            fail $where "index is not increasing ($previous, then $next)"
        }
    }
}

# Keys

# A key given twice would silently drop one value in Tcl's dict.
proc celldict::pairs {value where} {
    if {![string is list $value] || [llength $value] % 2 != 0} {
        fail $where "not a dict of keys and values"
    }
    set seen {}
    foreach {key -} $value {
        if {$key in $seen} {
            fail $where "key '$key' is given twice"
        }
        lappend seen $key
    }
    return $seen
}

proc celldict::keys {value required optional where} {
    set seen [pairs $value $where]
    foreach key $seen {
        if {$key ni $required && $key ni $optional} {
            fail $where "unknown key '$key'"
        }
    }
    foreach key $required {
        if {$key ni $seen} {
            fail $where "key '$key' is missing"
        }
    }
}

proc celldict::name {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        fail $where "'$value' is not a name"
    }
    return $value
}

# Pins

proc celldict::swing {value vdd where} {
    set swing [number $value $where positive]
    if {$swing >= $vdd} {
        fail $where "$swing V is not below the corner's $vdd V"
    }
    return $swing
}

# The shape of a rising edge that drives a pin: its name, the slew it was
# measured at, and the times (ns) at which it reaches each share of its
# swing, from 0 to 1
proc celldict::waveform {value where} {
    keys $value {name slew shares times} {} $where
    set result [dict create name [name [dict get $value name] [list {*}$where "key name"]] \
        slew [number [dict get $value slew] [list {*}$where "key slew"] positive]]
    set count [expr {[string is list [dict get $value shares]] ? [llength [dict get $value shares]] : 0}]
    if {$count < 3} {
        fail [list {*}$where "key shares"] "fewer than three shares"
    }
    set shares [vector [dict get $value shares] $count [list {*}$where "key shares"] nonnegative]
    increasing $shares [list {*}$where "key shares"]
    if {[lindex $shares 0] != 0 || [lindex $shares end] != 1} {
        fail [list {*}$where "key shares"] "the shares run from [lindex $shares 0] to [lindex $shares end], not from 0 to 1"
    }
    set times [vector [dict get $value times] $count [list {*}$where "key times"]]
    foreach previous [lrange $times 0 end-1] next [lrange $times 1 end] {
        if {$next < $previous} {
            fail [list {*}$where "key times"] "time goes back ($previous, then $next)"
        }
    }
    dict set result shares $shares
    dict set result times $times
    return $result
}

proc celldict::check_input {pin vdd sizes clocked where} {
    set optional {swing}
    if {$clocked} {
        lappend optional clock min_pulse_width setup_rising hold_rising waveform
    }
    keys $pin {direction rise_capacitance fall_capacitance power} $optional $where
    set result [dict create direction input clock false]
    foreach key {rise_capacitance fall_capacitance} {
        dict set result $key [number [dict get $pin $key] [list {*}$where "key $key"] nonnegative]
    }

    if {[dict exists $pin clock]} {
        set clock [dict get $pin clock]
        if {$clock ni {true false}} {
            fail [list {*}$where "key clock"] "'$clock' is neither true nor false"
        }
        dict set result clock $clock
    }

    if {[dict exists $pin swing]} {
        dict set result swing [swing [dict get $pin swing] $vdd [list {*}$where "key swing"]]
    }

    if {[dict exists $pin waveform]} {
        dict set result waveform [waveform [dict get $pin waveform] [list {*}$where "key waveform"]]
    }

    set power [dict get $pin power]
    keys $power {rise fall} {} [list {*}$where "table power"]
    foreach edge {rise fall} {
        dict set result power $edge [vector [dict get $power $edge] [dict get $sizes slew] \
            [list {*}$where "table power $edge"]]
    }

    if {[dict exists $pin min_pulse_width]} {
        set pulse [dict get $pin min_pulse_width]
        keys $pulse {high low} {} [list {*}$where "table min_pulse_width"]
        foreach level {high low} {
            dict set result min_pulse_width $level [vector [dict get $pulse $level] \
                [dict get $sizes constraint] [list {*}$where "table min_pulse_width $level"] nonnegative]
        }
    }

    foreach check {setup_rising hold_rising} {
        if {![dict exists $pin $check]} {
            continue
        }
        set tables [dict get $pin $check]
        keys $tables {rise fall} {} [list {*}$where "table $check"]
        foreach edge {rise fall} {
            dict set result $check $edge [table [dict get $tables $edge] [dict get $sizes constraint] \
                [dict get $sizes constraint_data] [list {*}$where "table $check $edge"]]
        }
    }
    return $result
}

# An output's swing is the level its delays and transitions are measured on.
# An output that takes the instance's own answer has no function.
proc celldict::check_output {pin vdd sizes answered where} {
    variable output_tables
    set required [list direction function related max_capacitance {*}$output_tables power]
    if {$answered} {
        set required [lsearch -all -inline -not -exact $required function]
    }
    keys $pin $required {swing} $where
    set result [dict create direction output]
    if {!$answered} {
        dict set result function [dict get $pin function]
    }
    dict set result related [dict get $pin related]
    dict set result max_capacitance [number [dict get $pin max_capacitance] \
        [list {*}$where "key max_capacitance"] positive]
    if {[dict exists $pin swing]} {
        dict set result swing [swing [dict get $pin swing] $vdd [list {*}$where "key swing"]]
    }
    set rows [dict get $sizes slew]
    set columns [dict get $sizes load]
    # A slew of zero stops delay calculation, so transitions must be above it.
    foreach key $output_tables {
        set sign [expr {[string match *_transition $key] ? "positive" : "nonnegative"}]
        dict set result $key [table [dict get $pin $key] $rows $columns \
            [list {*}$where "table $key"] $sign]
    }
    set power [dict get $pin power]
    keys $power {rise fall} {} [list {*}$where "table power"]
    foreach edge {rise fall} {
        dict set result power $edge [table [dict get $power $edge] $rows $columns \
            [list {*}$where "table power $edge"]]
    }
    return $result
}

# Functions

# Output functions of combinational cells take pin names, ! & | ^ and
# parentheses, with Liberty's precedence (! above ^ above & above |). The
# result is a tree: {pin A}, {not TREE}, {and|or|xor TREE TREE}.
proc celldict::parse_function {text where} {
    set tokens {}
    set rest $text
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[!&|^()])(.*)$} $rest -> token rest]} {
            fail $where "'$text' is not a function of pins with ! & | ^ and parentheses"
        }
        lappend tokens $token
    }
    if {[llength $tokens] == 0} {
        fail $where "function is empty"
    }
    set position 0
    set tree [function_level $tokens position 0 $text $where]
    if {$position != [llength $tokens]} {
        fail $where "'$text' has '[lindex $tokens $position]' where it should end"
    }
    return $tree
}

proc celldict::function_level {tokens positionName level text where} {
    upvar 1 $positionName position
    set operators {| or & and ^ xor}
    if {$level == [dict size $operators]} {
        return [function_operand $tokens position $text $where]
    }
    set symbol [lindex [dict keys $operators] $level]
    set tree [function_level $tokens position [expr {$level + 1}] $text $where]
    while {[lindex $tokens $position] eq $symbol} {
        incr position
        set right [function_level $tokens position [expr {$level + 1}] $text $where]
        set tree [list [dict get $operators $symbol] $tree $right]
    }
    return $tree
}

proc celldict::function_operand {tokens positionName text where} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [function_operand $tokens position $text $where]]
    }
    if {$token eq "("} {
        set tree [function_level $tokens position 0 $text $where]
        if {[lindex $tokens $position] ne ")"} {
            fail $where "'$text' has an unclosed parenthesis"
        }
        incr position
        return $tree
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list pin $token]
    }
    if {$token eq ""} {
        fail $where "'$text' ends early"
    }
    fail $where "'$text' has '$token' where a pin should be"
}

proc celldict::function_pins {tree} {
    if {[lindex $tree 0] eq "pin"} {
        return [list [lindex $tree 1]]
    }
    set pins {}
    foreach branch [lrange $tree 1 end] {
        foreach pin [function_pins $branch] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

proc celldict::evaluate {tree values} {
    lassign $tree operator left right
    switch -- $operator {
        pin {return [dict get $values $left]}
        not {return [expr {![evaluate $left $values]}]}
        and {return [expr {[evaluate $left $values] && [evaluate $right $values]}]}
        or {return [expr {[evaluate $left $values] || [evaluate $right $values]}]}
        xor {return [expr {[evaluate $left $values] ^ [evaluate $right $values]}]}
    }
}

# Timing sense of the output to one of its pins, over every value of the
# others: empty if the output never follows that pin.
proc celldict::sense {tree pin} {
    set others [lsearch -all -inline -not -exact [function_pins $tree] $pin]
    set rises 0
    set falls 0
    for {set vector 0} {$vector < (1 << [llength $others])} {incr vector} {
        set values {}
        set bit 0
        foreach other $others {
            dict set values $other [expr {($vector >> $bit) & 1}]
            incr bit
        }
        dict set values $pin 0
        set low [evaluate $tree $values]
        dict set values $pin 1
        set high [evaluate $tree $values]
        if {$high > $low} {
            set rises 1
        } elseif {$high < $low} {
            set falls 1
        }
    }
    if {$rises && $falls} {
        return non_unate
    }
    if {$rises} {
        return positive_unate
    }
    if {$falls} {
        return negative_unate
    }
    return ""
}

# Cell

proc celldict::clocked_on {clock pins where} {
    if {![dict exists $pins $clock] || [dict get $pins $clock direction] ne "input"
        || [dict get $pins $clock clock] ne "true"} {
        fail $where "clocked_on '$clock' is not an input pin with clock true"
    }
    return $clock
}

proc celldict::pulse_width {pin spec clock where} {
    set is_clock [expr {$pin eq $clock}]
    if {$is_clock && ![dict exists $spec min_pulse_width]} {
        fail [list {*}$where "table min_pulse_width"] "missing on the clock"
    }
    if {!$is_clock && [dict exists $spec min_pulse_width]} {
        fail [list {*}$where "table min_pulse_width"] "given on a pin that is not the clock"
    }
}

proc celldict::check_flop {ff pins where} {
    set here [list {*}$where "key ff"]
    keys $ff {state state_n clocked_on next_state} {} $here
    foreach key {state state_n} {
        set state [name [dict get $ff $key] $here]
        if {[dict exists $pins $state]} {
            fail $here "$key $state is also a pin"
        }
    }
    if {[dict get $ff state] eq [dict get $ff state_n]} {
        fail $here "state and state_n are both [dict get $ff state]"
    }
    set clock [clocked_on [dict get $ff clocked_on] $pins $here]
    set data [dict get $ff next_state]
    if {![dict exists $pins $data] || [dict get $pins $data direction] ne "input" || $data eq $clock} {
        fail $here "next_state '$data' is not an input pin other than the clock"
    }

    # What each pin must carry
    dict for {pin spec} $pins {
        set here [list {*}$where "pin $pin"]
        if {[dict get $spec direction] eq "output"} {
            set function [dict get $spec function]
            if {$function ni [list [dict get $ff state] [dict get $ff state_n]]} {
                fail [list {*}$here "key function"] "'$function' is neither [dict get $ff state] nor [dict get $ff state_n]"
            }
            if {[dict get $spec related] ne $clock} {
                fail [list {*}$here "key related"] "'[dict get $spec related]' is not the clock $clock"
            }
            continue
        }
        pulse_width $pin $spec $clock $here
        foreach check {setup_rising hold_rising} {
            if {$pin eq $data && ![dict exists $spec $check]} {
                fail [list {*}$here "table $check"] "missing on the data pin"
            }
            if {$pin ne $data && [dict exists $spec $check]} {
                fail [list {*}$here "table $check"] "given on a pin other than the data pin $data"
            }
        }
    }
    return [dict filter $ff key state state_n clocked_on next_state]
}

# A cell whose outputs take the instance's own answer at each rising edge
# of the clock (a PUF bit): output carries the answer and output_n its
# complement. There is no data pin, so there is no setup or hold.
proc celldict::check_answer {answer pins where} {
    set here [list {*}$where "key answer"]
    keys $answer {clocked_on output output_n} {} $here
    set clock [clocked_on [dict get $answer clocked_on] $pins $here]
    set outputs {}
    foreach key {output output_n} {
        set name [dict get $answer $key]
        if {![dict exists $pins $name] || [dict get $pins $name direction] ne "output"} {
            fail $here "$key '$name' is not an output pin"
        }
        if {$name in $outputs} {
            fail $here "output and output_n are both $name"
        }
        lappend outputs $name
    }
    dict for {pin spec} $pins {
        set here [list {*}$where "pin $pin"]
        if {[dict get $spec direction] eq "output"} {
            if {$pin ni $outputs} {
                fail $here "an output that the answer does not name"
            }
            if {[dict get $spec related] ne $clock} {
                fail [list {*}$here "key related"] "'[dict get $spec related]' is not the clock $clock"
            }
            continue
        }
        pulse_width $pin $spec $clock $here
        foreach check {setup_rising hold_rising} {
            if {[dict exists $spec $check]} {
                fail [list {*}$here "table $check"] "given, while an answer has no data pin"
            }
        }
    }
    return [dict filter $answer key clocked_on output output_n]
}

# The dict carries one set of tables for each output, so an output may
# follow only its related pin. Another input in its function would have no
# arc and STA would not time through it.
proc celldict::check_logic {pins where} {
    dict for {pin spec} $pins {
        if {[dict get $spec direction] ne "output"} {
            continue
        }
        set here [list {*}$where "pin $pin" "key function"]
        set function [dict get $spec function]
        set tree [parse_function $function $here]
        foreach name [function_pins $tree] {
            if {![dict exists $pins $name] || [dict get $pins $name direction] ne "input"} {
                fail $here "'$function' names $name, which is not an input pin"
            }
        }
        set related [dict get $spec related]
        if {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
            fail [list {*}$where "pin $pin" "key related"] "'$related' is not an input pin"
        }
        foreach name [function_pins $tree] {
            if {$name ne $related} {
                fail $here "'$function' names $name as well as the related pin $related"
            }
        }
        set sense [sense $tree $related]
        if {$sense eq ""} {
            fail $here "'$function' does not follow the related pin $related"
        }
        dict set pins $pin tree $tree
        dict set pins $pin sense $sense
    }
    return $pins
}

# Checks one dict and returns it with every number scanned. Delays,
# capacitances, pulse widths and leakage can't be negative and transitions
# must be above zero, while setup, hold and internal energy may be negative.
proc celldict::check {value} {
    variable index_sizes
    variable supplies
    if {![string is list $value] || [llength $value] % 2 != 0} {
        fail {} "not a dict of keys and values (garbled or cut short)"
    }
    set name [expr {[dict exists $value cell] ? [dict get $value cell] : "?"}]
    set where [list "cell $name"]
    keys $value {cell corner area index pins leakage} {note ff answer} $where
    set result [dict create cell [name $name $where]]
    set sequential [dict exists $value ff]
    set answered [dict exists $value answer]
    if {$sequential && $answered} {
        fail $where "ff and answer are both given"
    }
    set clocked [expr {$sequential || $answered}]

    # Corner
    set corner [dict get $value corner]
    keys $corner {name process vdd temp} {} [list {*}$where "key corner"]
    set corner_name [dict get $corner name]
    if {[catch {corners::get $corner_name} known]} {
        fail [list {*}$where "key corner"] "'$corner_name' is not a corner of char/corners.tcl"
    }
    foreach key {process vdd temp} {
        set given [dict get $corner $key]
        set expected [dict get $known $key]
        if {$key eq "process"} {
            set same [expr {$given eq $expected}]
        } else {
            set same [expr {[number $given [list {*}$where "key corner $key"]] == $expected}]
        }
        if {!$same} {
            fail [list {*}$where "key corner"] "$corner_name has $key $expected, not $given"
        }
    }
    set vdd [dict get $known vdd]
    dict set result corner [dict merge [dict create name $corner_name] $known]
    dict set result area [number [dict get $value area] [list {*}$where "key area"] positive]

    # Index
    set index [dict get $value index]
    set sizes $index_sizes
    if {!$clocked} {
        dict unset sizes constraint
    }
    if {!$clocked || ![dict exists $index constraint_data]} {
        dict unset sizes constraint_data
    }
    keys $index [dict keys $sizes] {} [list {*}$where "key index"]
    dict for {key range} $sizes {
        set here [list {*}$where "index $key"]
        lassign $range least most
        set given [dict get $index $key]
        set count [expr {[string is list $given] ? [llength $given] : 0}]
        if {$count < $least || $count > $most} {
            fail $here [expr {$least == $most ? "$count values instead of $least" : "$count values, not $least to $most"}]
        }
        set values [vector $given $count $here nonnegative]
        increasing $values $here
        dict set result index $key $values
        dict set sizes $key $count
    }
    if {$clocked && ![dict exists $sizes constraint_data]} {
        dict set sizes constraint_data [dict get $sizes constraint]
    }

    # Pins
    set pins [dict get $value pins]
    pairs $pins [list {*}$where "key pins"]
    if {[dict size $pins] == 0} {
        fail $where "no pins"
    }
    dict for {pin spec} $pins {
        set here [list {*}$where "pin $pin"]
        name $pin $here
        if {$pin in $supplies} {
            fail $here "$pin is a supply, which the writers add themselves"
        }
        if {![string is list $spec] || [llength $spec] % 2 != 0 || ![dict exists $spec direction]} {
            fail $here "no direction"
        }
        switch -- [dict get $spec direction] {
            input {
                dict set result pins $pin [check_input $spec $vdd $sizes $clocked $here]
            }
            output {
                dict set result pins $pin [check_output $spec $vdd $sizes $answered $here]
            }
            default {
                fail $here "direction '[dict get $spec direction]' is neither input nor output"
            }
        }
    }
    set pins [dict get $result pins]

    # Flip-flop, answer or logic
    set outputs 0
    dict for {pin spec} $pins {
        if {[dict get $spec direction] eq "output"} {
            incr outputs
        }
    }
    if {$outputs == 0} {
        fail $where "no output pin"
    }

    if {$sequential} {
        dict set result ff [check_flop [dict get $value ff] $pins $where]
    } elseif {$answered} {
        dict set result answer [check_answer [dict get $value answer] $pins $where]
    } else {
        set pins [check_logic $pins $where]
        dict set result pins $pins
    }

    # Leakage
    set leakage [dict get $value leakage]
    set here [list {*}$where "key leakage"]
    pairs $leakage $here
    if {[dict size $leakage] == 0} {
        fail $here "no state"
    }
    dict for {when power} $leakage {
        if {![regexp {^[A-Za-z0-9_!&|() ]+$} $when]} {
            fail $here "when '$when' is not a boolean of pins"
        }
        foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when] {
            if {![dict exists $pins $word]} {
                fail $here "when '$when' names $word, which is not a pin"
            }
        }
        dict set result leakage $when [number $power [list {*}$here "when $when"] nonnegative]
    }
    return $result
}

proc celldict::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "$path: cannot read ($message)"
    }
    if {[catch {check $text} message]} {
        error "$path: $message"
    }
    return $message
}

# Numbers as written into the views: fixed point, no exponent, trailing
# zeros dropped.
proc celldict::format_number {value} {
    set text [format %.10f $value]
    regsub {0+$} $text "" text
    regsub {\.$} $text ".0" text
    if {$text eq "-0.0"} {
        set text 0.0
    }
    return $text
}
