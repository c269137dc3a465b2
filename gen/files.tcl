# Whole-file reading and writing, the one pair every script of the project
# uses (tclsh or Magic), sourced where it is needed.

namespace eval lasso {}

proc lasso::read_file {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Written beside the path and renamed, so no reader sees half a file.
proc lasso::write_file {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}
