# Batch ngspice runs, each in its own folder, at most a given number at once.

namespace eval pool {
    variable running 0
}

proc pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The .spiceinit of every ngspice run, batch or pipe, which ngspice reads
# from its working directory. HSPICE mode bins a device of nf fingers by its
# finger width, as the kit's own spinit does.
proc pool::prepare {dir} {
    file mkdir $dir
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ngbehavior=hsa"
    puts $out "set ng_nomodcheck"
    close $out
}

# Each log is written as soon as its run ends, and a run that exits with
# status 0 leaves a file named done beside it, so a pool that is stopped
# keeps the logs of the runs that finished and marks the whole ones.
proc pool::collect {job channel dir} {
    variable output
    variable status
    variable running
    append output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($job) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($job) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set out [open [file join $dir ngspice.log] w]
    puts -nonewline $out $output($job)
    close $out
    if {$status($job) eq "0"} {
        close [open [file join $dir done] w]
    }
    incr running -1
}

# Runs `ngspice -b DECK` in each folder of jobs (a list of {dir deck}, or
# {dir {} command} for another command), with at most limit processes at
# once. Every log goes to ngspice.log in its folder. Returns the exit
# status of each job in order.
proc pool::run {jobs limit} {
    variable output
    variable status
    variable running
    array unset output
    array unset status
    set running 0
    set next 0
    while {$next < [llength $jobs] || $running > 0} {
        while {$running < $limit && $next < [llength $jobs]} {
            lassign [lindex $jobs $next] dir deck command
            if {$command eq ""} {
                set command [list ngspice -b $deck]
            }
            set here [pwd]
            cd $dir
            try {
                set channel [open |[list {*}$command 2>@1] r]
            } finally {
                cd $here
            }
            set output($next) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list pool::collect $next $channel $dir]
            incr running
            incr next
        }
        vwait pool::running
    }
    set result {}
    for {set job 0} {$job < [llength $jobs]} {incr job} {
        lappend result $status($job)
    }
    return $result
}
