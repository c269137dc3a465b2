# Planted damage on the generator itself, in Magic (env DAMAGE, OUTDIR):
#   implant  the rule that refuses an hvt pfet over an lvt nfet removed; the
#            call inv 1 flavour MP=pfet_01v8_hvt MN=nfet_01v8_lvt must then
#            fail its self-check (lvtn.9) and leave nothing in OUTDIR
#   gencell_hash  every device left in the cell gencell names by its hash:
#            dls_buf 4 w MNB2=0.70, whose MNB2 shares MNT1's hash, must then
#            fail its self-check and leave nothing
#   cdl_ports  the CDL writer lists the first two ports swapped on the .subckt
#            line (issue 45): nand2 1 must fail its self-check on lvs (the
#            port order; netgen alone matches pins by name) and leave nothing
# Prints one RESULT line.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen lasso.tcl]
set out $env(OUTDIR)
file delete -force $out
file mkdir $out
set lasso::outdir $out
switch $env(DAMAGE) {
    implant {
        proc lasso::check_implants {args} {}
        set what "the stack implant rule removed; inv 1 flavour MP=pfet_01v8_hvt MN=nfet_01v8_lvt"
        set failed [catch {lasso::cell inv 1 flavour {MP pfet_01v8_hvt MN nfet_01v8_lvt}} msg]
        set want drc_magic
    }
    gencell_hash {
        proc lasso::own_cell {inst} {}
        set what "devices left in gencell's hashed cells; dls_buf 4 w MNB2=0.70"
        set failed [catch {lasso::cell dls_buf 4 w {MNB2 0.70}} msg]
        set want drc_magic
    }
    cdl_ports {
        rename lasso::cdl_text lasso::cdl_text_true
        proc lasso::cdl_text {args} {
            regsub -line {^(\.subckt \S+) (\S+) (\S+)} [lasso::cdl_text_true {*}$args] {\1 \3 \2}
        }
        set what "the CDL writer with the first two ports swapped on the .subckt line; nand2 1"
        set failed [catch {lasso::cell nand2 1} msg]
        set want lvs
    }
    default {error "DAMAGE: '$env(DAMAGE)' is unknown (allowed: implant gencell_hash cdl_ports)"}
}
set left [glob -nocomplain -directory $out *]
set ok [expr {$failed && [string match "self-check:* failed*$want*" $msg] && ![llength $left]}]
puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] - damage_gen_$env(DAMAGE) planted $what; the call says: [expr {$failed ? $msg : "built it"}]; [llength $left] files left"
quit -noprompt
