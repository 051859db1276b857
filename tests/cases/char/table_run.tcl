# Stands in for char/flop.tcl and char/buffer.tcl under char/char.tcl
#   tclsh table_run.tcl TABLES SCRIPT CELL CORNER TABLE OUTDIR

lassign $argv tables script cell corner table outdir

proc setting {path default} {
    if {![file exists $path]} {
        return $default
    }
    set channel [open $path r]
    set value [string trim [read $channel]]
    close $channel
    return $value
}

# TABLE.dict is copied when there is one, and TABLE.status and
# TABLE.seconds beside it set the exit status and the run time
set source [file join $tables $cell $table.dict]
if {[file exists $source]} {
    file copy -force $source [file join $outdir $table.dict]
}
set status [setting [file join $tables $cell $table.status] 0]
if {$status == 0} {
    set channel [open [file join $outdir seconds] w]
    puts $channel [setting [file join $tables $cell $table.seconds] 0.1]
    close $channel
}
puts "[file tail $script]: $cell $corner $table status $status"
exit $status
