# The generator calls CI makes, one per line (tclsh tests/calls.tcl):
# every flavour combination of dls_inv 1 (16) and inv 1 (4), drives the
# library does not list (the two-input stacks among them), nand3 (a row
# outside the library), and a width whose device shares its gencell hash
# with another device of the cell (nfet_01v8_lvt 0.70 x 4 and 0.84 x 1: drawn
# into one cell before place_device gave each device its own).  Each must build and pass its self-check, or be
# refused in one line naming the flavour rule (tests/call.sh judges).
set flavours {n {nfet_01v8 nfet_01v8_lvt} p {pfet_01v8 pfet_01v8_hvt}}
proc combos {roles} {
    if {![llength $roles]} {return {{}}}
    set out {}
    set role [lindex $roles 0]
    foreach rest [combos [lrange $roles 1 end]] {
        foreach f [dict get $::flavours [string index [lindex $role 1] 0]] {
            lappend out [concat [list [lindex $role 0]=$f] $rest]
        }
    }
    return $out
}
foreach {type roles} {dls_inv {{MNT n} {MPT p} {MNB n} {MPB p}} inv {{MP p} {MN n}}} {
    foreach c [combos $roles] {puts "$type 1 flavour $c"}
}
foreach call {{dls_inv 3} {dls_buf 3} {dls_clkbuf 5} {inv 6} {buf 12} {clkbuf 6} {dls_buf 4 w MNB2=0.70}
              {nand2 4} {nor2 3} {nand3 1} {dls_nand2 4} {dls_nor2 3}} {puts $call}
