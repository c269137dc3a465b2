# Planted damage for the HVTP rows check, in Magic (env OUTDIR): the generator
# with the hvt pfet's width rule removed (lasso::w_max gives the template's
# plain maximum) builds inv 1 with an hvt pfet 1.61 um wide, whose HVTP comes
# 0.10 um from the top edge; its self-check (the cell between taps) passes.
# Two rows mirrored about VPWR then face HVTP 0.20 um apart (hvtp.2, 0.38).
# Prints "PLANTED <cell> <what>".
source [file join [file dirname [file dirname [file normalize [info script]]]] gen lasso.tcl]
set out $env(OUTDIR)
file mkdir $out
set lasso::outdir $out
proc lasso::w_max {ftype bars} {return [t w_max_[polarity $ftype]$bars]}
lasso::cell inv 1 flavour {MP pfet_01v8_hvt} w {MP 1.61} name lasso__inv_hvtp_1
puts "PLANTED lasso__inv_hvtp_1 inv 1 with its hvt pfet 1.61 um wide (the hvt width rule removed): HVTP 0.10 um from the top edge"
quit -noprompt
