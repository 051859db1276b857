# Slow-corner study of rcsff_1: netlist variants and the points they stand for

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
# The rest of the extracted cell stays as it is, parasitics included.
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
