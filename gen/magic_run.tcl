# Magic's batch driver for a script: `magic -dnull -noconsole -rcfile RC
# gen/magic_run.tcl SCRIPT` sources SCRIPT (the last word of the command
# line) and turns its error into the message on stderr and exit 1: Magic
# reports an error in a file it loads itself and exits 0, so a script that
# stopped part way would pass for one that ran.
if {[catch {uplevel #0 [list source [lindex $argv end]]} msg]} {
    puts stderr $::errorInfo
    puts stderr "[lindex $argv end]: $msg"
    exit 1
}
exit 0
