# Drawing in Magic: devices by gencell, everything else from the model's
# rectangles, then labels, properties and the written views.

namespace eval lasso {
    # device cells drawn in this Magic session (place_device names them)
    variable devices_drawn 0
}

proc lasso::um {v} {
    return [format %.3fum $v]
}

proc lasso::box_um {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# A rectangle of one layer or a list of them; a layer named -TYPE is erased
# (a diffusion contact cut back).
proc lasso::paint_rect {r} {
    lassign $r layers x0 y0 x1 y1
    box_um $x0 $y0 $x1 $y1
    foreach layer $layers {
        if {[string index $layer 0] eq "-"} {erase [string range $layer 1 end]} else {paint $layer}
    }
}

# Rails, wells and the rail contacts every cell of the template carries.
# The nwell overhangs the cell sides by nwell_ext (diff/tap.8, diff/tap.10)
# so diffusion near an edge is enclosed at a row end; neighbours' nwells merge.
proc lasso::frame_shapes {w} {
    set h [t cell_h]
    set hr [expr {[t rail_w] / 2.0}]
    set hl [expr {[t li_rail_w] / 2.0}]
    set hc [expr {[rule mcon.1] / 2.0}]
    set out [list \
        [rect metal1 0 -$hr $w $hr] [rect metal1 0 [expr {$h - $hr}] $w [expr {$h + $hr}]] \
        [rect locali 0 -$hl $w $hl] [rect locali 0 [expr {$h - $hl}] $w [expr {$h + $hl}]] \
        [rect nwell -[t nwell_ext] [t nwell_y] [expr {$w + [t nwell_ext]}] $h] [rect pwell 0 0 $w [t nwell_y]]]
    for {set x [t track_x0]} {$x < $w} {set x [expr {$x + [t track_pitch_x]}]} {
        lappend out [rect_c viali $x 0 $hc $hc] [rect_c viali $x $h $hc $hc]
    }
    return $out
}

# Magic gencell names the device type; standard-cell gate types make Magic
# emit areaid.standardc (81/4) from the FIXED_BBOX.  The lvt nfet has none.
proc lasso::gate_type {type} {
    return [dict get {nfet_01v8 scnfet pfet_01v8 scpfet pfet_01v8_hvt scpfethvt nfet_01v8_lvt nfetlvt} $type]
}

proc lasso::place_device {dev idx} {
    set x [dict get $dev x]
    set y [dict get $dev y]
    box values 0 0 0 0
    set type [dict get $dev type]
    magic::gencell sky130::sky130_fd_pr__$type dev$idx \
        w [dict get $dev w] l [dict get $dev l] nf [dict get $dev nf] \
        guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 \
        min_allc 0 gate_type [gate_type $type]
    own_cell dev$idx
    # gencell draws a device symmetric about its centre; move that centre to
    # the planned point and check the stripes span what the plan assumed
    select cell dev$idx
    set g [t grid]
    lassign [box values] bx0 by0 bx1 by1
    set bw [expr {($bx1 - $bx0) * $g}]
    set bh [expr {($by1 - $by0) * $g}]
    move to [um [expr {$x - $bw / 2}]] [um [expr {$y - $bh / 2}]]
    set want [expr {[lindex [stripe_offsets [dict get $dev nf]] end] + 2 * [t stripe_ext]}]
    if {[dict get $dev side] eq "top"} {set want [expr {$want + 2 * [rule nwell.5]}]}
    if {abs($bw - $want) > $g / 2} {
        error "gencell: [dict get $dev role] drew $bw um wide, the plan assumed $want um"
    }
}

# gencell names a device's cell by a 30-bit hash of its parameters, and two
# devices can share a name (nfet_01v8_lvt 0.84 x 1 and 0.70 x 4): it then
# draws the second into the first's cell.  Renaming each device's cell as it
# is drawn keeps the hashed name free.
proc lasso::own_cell {inst} {
    variable devices_drawn
    cellname rename [instance list celldef $inst] lasso_device_[incr devices_drawn]
}

proc lasso::draw_label {name layer r use class {shape default}} {
    lassign $r x0 y0 x1 y1
    box_um $x0 $y0 $x1 $y1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
    port $name use $use
    port $name class $class
    port $name shape $shape
}

# Pins on li1 at their track crossings, rails and wells as the kit labels them.
proc lasso::draw_labels {pins pinxy w bodies} {
    set h [t cell_h]
    set hc [expr {[rule mcon.1] / 2.0}]
    foreach {pin dir} $pins {
        lassign [dict get $pinxy $pin] x y
        draw_label $pin locali [list [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]] signal $dir
    }
    set hr [expr {[t rail_w] / 2.0}]
    # rails abut the neighbours' (LEF SHAPE ABUTMENT, for the power router)
    draw_label VGND metal1 [list 0 -$hr $w $hr] ground bidirectional abutment
    # a tap ties the bodies to the rails, so only row cells label them
    if {$bodies} {
        draw_label VNB pwell [list 0 0 $w [t nwell_y]] ground bidirectional
        draw_label VPB nwell [list 0 [t nwell_y] $w $h] power bidirectional
    }
    draw_label VPWR metal1 [list 0 [expr {$h - $hr}] $w [expr {$h + $hr}]] power bidirectional abutment
}

# Inner nets (n1, n2, X ...) labelled on li1, not ports: the extracted
# netlist then names them as the table does.
proc lasso::draw_inner_labels {points} {
    dict for {net xy} $points {
        lassign $xy x y
        box_um $x $y $x $y
        label $net FreeSans 0.1um 0 0 0 c locali
    }
}

# Implant and areaid hints: bands {LAYER y0 y1 ...} across the cell width, in
# um.  Magic 8.3.629 drops MASKHINTS_* set by the property command (magic
# issue #520), so they are written into the saved .mag, which Magic then
# reads back correctly.
proc lasso::mask_hints {w bands} {
    set hints [dict create STDCELL [list 0 0 $w [t cell_h]]]
    foreach {layer y0 y1} $bands {
        dict lappend hints $layer 0 $y0 $w $y1
    }
    return $hints
}

# NPC across the whole width of each band that holds a poly contact: NPC
# around a contact (licon.15) near a cell edge would face a mirrored
# neighbour's closer than npc.2; drawn to the edges, neighbours' NPC merges
# or meets none.  Magic merges the contacts' own NPC into the band.
proc lasso::npc_bands {model} {
    set h [expr {[rule licon.1] / 2.0 + [rule licon.15]}]
    set out {}
    foreach band [lsort -unique [lmap c [dict get $model contacts] {dict get $c band}]] {
        set y [band_y $band]
        lappend out NPC [expr {$y - $h}] [expr {$y + $h}]
    }
    return $out
}

# Row cells: n+ implant below the nwell edge, p+ above.
proc lasso::row_bands {} {
    return [list NSDM 0 [t nwell_y] PSDM [t nwell_y] [t cell_h]]
}

proc lasso::write_hints {magfile hints} {
    set f [open $magfile r]
    set text [read $f]
    close $f
    # file units per um, from the abutment box the file already carries
    if {![regexp {string FIXED_BBOX 0 0 \d+ (\d+)} $text -> fh]} {
        error "write_hints: $magfile has no FIXED_BBOX"
    }
    set s [expr {$fh / [t cell_h]}]
    set lines {}
    foreach {k r} $hints {
        lappend lines "string MASKHINTS_$k [lmap v $r {expr {round($v * $s)}}]"
    }
    set text [string map [list "<< end >>" "[join $lines \n]\n<< end >>"] $text]
    set f [open $magfile w]
    puts -nonewline $f $text
    close $f
}

# Save cell $c into $dir as $c.mag.  (`save DIR/NAME` would rename the cell to
# the whole path, so save from inside the folder.)
proc lasso::save_in {dir c} {
    in_dir $dir {save $c}
}

# Run a script in the caller's scope from inside folder $dir: Magic takes a
# dot in a path for an extension and a space for a word break.
proc lasso::in_dir {dir script} {
    set here [pwd]
    cd $dir
    try {uplevel 1 $script} finally {cd $here}
}

# LEF of the loaded cell from its layout.  -toplayer keeps each pin's shapes
# on its top layer only (rails: met1; A, Y, HI, LO: their whole li1 net) and
# turns the rails' li1 into OBS; every other shape is written as OBS in full
# (-hide would merge it into blocks and cut the pins down to their labels).
proc lasso::write_lef {dir c} {
    in_dir $dir {lef write $c -toplayer}
    if {![file exists [file join $dir $c.lef]]} {error "lef write: no $c.lef written"}
}
