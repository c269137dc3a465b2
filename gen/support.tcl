# Support cells without a plan: the well tap and the fill cells.

namespace eval lasso {}

# Tap: an n+ tap in the nwell strapped to VPWR and a p+ tap strapped to VGND,
# one site wide.  Tap diffusion is contact-wide in x so it keeps diff.2/2 to
# the cell edge; it encloses the contact by licon.7 in y, as li1 does by li.5.
proc lasso::tap_shapes {w} {
    set x [t track_x0]
    set hc [expr {[rule licon.1] / 2.0}]
    set e [rule licon.7]
    set l [rule li.5]
    set h [t cell_h]
    lassign [t ntap_y] n0 n1
    lassign [t ptap_y] p0 p1
    return [list \
        [rect nsubdiff [expr {$x - $hc}] [expr {$n0 - $e}] [expr {$x + $hc}] [expr {$n1 + $e}]] \
        [rect nsubdiffcont [expr {$x - $hc}] $n0 [expr {$x + $hc}] $n1] \
        [rect locali [expr {$x - $hc}] [expr {$n0 - $l}] [expr {$x + $hc}] $h] \
        [rect psubdiff [expr {$x - $hc}] [expr {$p0 - $e}] [expr {$x + $hc}] [expr {$p1 + $e}]] \
        [rect psubdiffcont [expr {$x - $hc}] $p0 [expr {$x + $hc}] $p1] \
        [rect locali [expr {$x - $hc}] 0 [expr {$x + $hc}] [expr {$p1 + $l}]]]
}

# The tap's implants are the row cells' swapped around its taps.  Strips of
# the row cells' implant stay along both rails, and a gap of nsd.2 is left at
# the nwell edge, so no same-implant corners of neighbours (in this row or the
# row across a rail, taps staggered) meet closer than nsd.2/psd.2.
proc lasso::tap_bands {} {
    set s [rule nsd.2]
    set n [t nwell_y]
    set h [t cell_h]
    return [list NSDM 0 $s PSDM $s [expr {$n - $s}] \
                 NSDM [expr {$n + $s}] [expr {$h - $s}] PSDM [expr {$h - $s}] $h]
}

proc lasso::fill_shapes {w} {
    return {}
}
