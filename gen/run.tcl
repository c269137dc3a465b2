# Batch driver behind bin/lasso: reads the call from LASSO_CALL, builds the
# cell into LASSO_OUT, and turns an error into one line on stderr and exit 1.
source [file join [file dirname [file normalize [info script]]] lasso.tcl]

# "TYPE DRIVE flavour R=T R=T w R=W" -> {TYPE DRIVE {flavour {R T ..} w {R W ..}}}
proc lasso::parse_call {words} {
    set opts {}
    set key ""
    foreach word [lrange $words 2 end] {
        if {$word in {flavour w}} {
            set key $word
            dict set opts $key {}
        } elseif {$key ne "" && [regexp {^([^=]+)=(.+)$} $word -> role val]} {
            dict set opts $key [dict merge [dict get $opts $key] [list $role $val]]
        } else {
            error "argument: '$word' is not understood (allowed: flavour ROLE=TYPE ..., w ROLE=W ...)"
        }
    }
    return [list [lindex $words 0] [lindex $words 1] $opts]
}

set lasso::outdir $env(LASSO_OUT)
if {[catch {
    lassign [lasso::parse_call $env(LASSO_CALL)] type drive opts
    lasso::cell $type $drive {*}$opts
} msg]} {
    puts stderr "lasso: $msg"
    exit 1
}
exit 0
