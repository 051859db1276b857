# Stands in for char/flop.tcl and char/buffer.tcl under char/char.tcl
#   tclsh table_run.tcl TABLES SCRIPT CELL CORNER TABLE OUTDIR
# TABLES/CELL/TABLE.dict is copied to OUTDIR; TABLE.status sets the exit
# status and TABLE.seconds the run time that is left.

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
