# An ngspice process in pipe mode, driven command by command, so that one
# model load serves a whole table or search.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] pool.tcl]

namespace eval spice {
    variable count 0
}

# Lines that void a run. ngspice goes on after most of them, so each
# answer is searched for them.
proc spice::fault_in {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|cannot compute|doanalyses:} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Starts ngspice on a deck in dir. ngspice reads .spiceinit from its
# working directory, so we write it there and switch to dir just for the open.
proc spice::open_session {dir deck} {
    pool::prepare $dir
    set here [pwd]
    cd $dir
    try {
        set channel [open |[list ngspice -p $deck 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line
    set session [dict create channel $channel dir $dir log [open [file join $dir session.log] w]]
    if {[catch {fault_in [ask $session "echo loaded"]} fault]} {
        if {[catch {close_session $session} ending]} {
            set fault $ending
        }
        error "$fault (loading $deck)"
    }
    if {$fault ne ""} {
        catch {close_session $session}
        error "spice: $deck did not load: $fault"
    }
    return $session
}

# Sends commands and returns the marker that closes their answer. Several
# sessions can be sent to before any answer is read, so that their ngspice
# processes work at the same time.
proc spice::send {session commands} {
    variable count
    set channel [dict get $session channel]
    set log [dict get $session log]
    set marker "@@done [incr count]"
    foreach command $commands {
        puts $log "> $command"
        puts $channel $command
    }
    puts $channel "echo $marker"
    return $marker
}

# Returns what ngspice printed until the marker
proc spice::answer {session marker} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    set answer ""
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            puts -nonewline $log $answer
            flush $log
            return $answer
        }
        append answer $line \n
    }
    puts -nonewline $log $answer
    flush $log
    error "spice: ngspice in [dict get $session dir] ended before it answered"
}

# Sends one command and returns what ngspice printed until it was done.
# A marker echoed after the command tells where the answer ends.
proc spice::ask {session command} {
    return [answer $session [send $session [list $command]]]
}

# Ends ngspice and fails on a non-zero exit. ngspice prints a last line
# after quit, so the rest of its output is read before the pipe is closed.
# A caller that is already failing closes with catch, so that its own error
# is the one reported.
proc spice::close_session {session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {puts $channel quit}
    catch {puts -nonewline $log [read $channel]}
    set failed [catch {close $channel} message options]
    close $log
    if {$failed} {
        lassign [dict get $options -errorcode] kind -> code
        switch -- $kind {
            CHILDSTATUS { set message "exit status $code" }
            CHILDKILLED { set message "signal $code" }
        }
        error "spice: ngspice in [dict get $session dir] ended with $message"
    }
}

# Transient to stop with at most step between points, then the named
# vectors as a wave. The plot is dropped afterwards to keep memory flat.
#
# ngspice 45 sometimes stops on "timestep too small" at the very stop time
# with every row written. Such a run is repeated with the stop moved
# earlier by a few steps, at most three times; any other fault voids it.
proc spice::transient {session stop step vectors} {
    set file [file join [dict get $session dir] wave.txt]
    file delete $file
    for {set attempt 1} {1} {incr attempt} {
        set answer [ask $session "tran [expr {$step / 4.0}] $stop 0 $step"]
        set fault [fault_in $answer]
        if {$fault eq ""} {
            break
        }
        if {$attempt < 3 && [regexp {Timestep too small; time = ([-+0-9.eE]+)} $fault -> at]
                && abs($at - $stop) <= 1e-6 * $stop} {
            ask $session "destroy all"
            set stop [expr {$stop - 3.3 * $step}]
            continue
        }
        error "spice: transient failed: $fault"
    }
    set answer [ask $session "wrdata wave.txt [join $vectors]"]
    set fault [fault_in $answer]
    if {$fault ne ""} {
        error "spice: wrdata failed: $fault"
    }
    ask $session "destroy all"
    return [measure::read_wrdata $file $vectors]
}

# Replaces the waveform of a pwl source
proc spice::pwl {session source points} {
    set answer [ask $session "alter @$source\[pwl\] = \[ [join $points] \]"]
    set fault [fault_in $answer]
    if {$fault ne ""} {
        error "spice: alter of $source failed: $fault"
    }
}

proc spice::alter {session device value} {
    set answer [ask $session "alter $device $value"]
    set fault [fault_in $answer]
    if {$fault ne ""} {
        error "spice: alter of $device failed: $fault"
    }
}

# One table in its own folder: writes the deck, runs command (with the
# session appended) in one ngspice, and leaves TABLE.dict and the run time.
# Returns the seconds taken; any error, a non-zero exit of ngspice
# included, leaves no dict behind.
proc spice::run_table {outdir deck_name deck table command} {
    file mkdir $outdir
    set out [open [file join $outdir $deck_name] w]
    puts $out $deck
    close $out
    file delete [file join $outdir $table.dict]
    set started [clock milliseconds]
    set session [open_session $outdir $deck_name]
    if {[catch {{*}$command $session} result options]} {
        catch {close_session $session}
        return -options $options $result
    }
    close_session $session
    set out [open [file join $outdir $table.dict] w]
    puts $out $result
    close $out
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set out [open [file join $outdir seconds] w]
    puts $out $seconds
    close $out
    return $seconds
}
