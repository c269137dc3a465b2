# Planted damage: a copy of a built cell, changed in one place, written to
# OUTDIR under the cell's own name.  Locations come from the generator's own
# placement model, so the damage lands where it is meant to whatever the sizes.
# Env: DAMAGE (name), CELLDIR, OUTDIR.  Prints "PLANTED <cell> <what>".
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc model_of {type drive} {
    set cell [lasso::resolve $type $drive]
    return [list $cell [lasso::place_cell $cell]]
}

proc column_of {model role} {
    foreach col [dict get $model columns] {
        if {$role in [dict get $col roles]} {return $col}
    }
    error "damage: no column holds $role"
}

proc contact_of {model net} {
    foreach c [dict get $model contacts] {
        if {[dict get $c net] eq $net} {return $c}
    }
    error "damage: no contact for $net"
}

# The li1 stripe of NET on a side (top, bot) of the placed model: x, y0, y1.
proc stripe_of {cell model net side} {
    foreach col [dict get $model columns] {
        foreach s [lasso::column_stripes $cell $col [dict get $model routes]] {
            lassign $s x n y0 y1 mcon sd
            if {$n eq $net && $sd eq $side} {return [list [expr {[dict get $col x] + $x}] $y0 $y1]}
        }
    }
    error "damage: no $side stripe of $net"
}

# The gap of a spacing plant: its rule's limit (DAMAGE *_inside: the check
# must pass) or one grid step less (*_past: the check must fail).
proc gap_to {rule} {
    set gap [lasso::rule $rule]
    switch -glob $::env(DAMAGE) {
        *_inside {return $gap}
        *_past {return [expr {$gap - [lasso::t grid]}]}
    }
    error "damage: $::env(DAMAGE) is neither a *_past nor an *_inside plant"
}

proc stripe_x {col i} {
    return [expr {[dict get $col x] + [lindex [lasso::stripe_offsets [dict get $col nf]] $i]}]
}

# Work on a copy in the damage folder: loading it from there makes Magic
# save it there too, never over the library's cell.
proc edit {name} {
    file copy -force [file join $::env(CELLDIR) $name.mag] $::out
    load [file join $::out $name] -silent
    select top cell
}

proc paint_um {layer x0 y0 x1 y1} {
    box values [lasso_um $x0] [lasso_um $y0] [lasso_um $x1] [lasso_um $y1]
    paint $layer
}

proc erase_um {layer x0 y0 x1 y1} {
    box values [lasso_um $x0] [lasso_um $y0] [lasso_um $x1] [lasso_um $y1]
    erase $layer
}

# A DLS cell drawn by the generator with its pull-up nfet MNT gated by A
# instead of Y, from a changed table row: MNT's column moves to the front,
# beside the gates of A, so one bar reaches them all.  LVS compares it with
# the true CDL.
proc gate_on_a {type drive} {
    dict set ::lasso::devices $type MNT g A
    set plan [dict get [lasso::type_spec $type] plan]
    set mnt [lsearch -exact $plan {bot MNT}]
    set plan [linsert [lreplace $plan $mnt $mnt] 0 {bot MNT}]
    lasso::celltype $type [dict replace [lasso::type_spec $type] plan $plan]
    set lasso::outdir $::out
    return [lasso::build $type $drive]
}

# A two-input cell drawn by the generator with A and B exchanged on its
# series stack (near and far: the series devices by their table gates A
# and B), the parallel side reordered so each gate still spans its slot;
# LVS compares it with the true CDL, whose series order is the reference.
proc inputs_swapped {type drive near far} {
    set ga [dict get $::lasso::devices $type $near g]
    dict set ::lasso::devices $type $near g [dict get $::lasso::devices $type $far g]
    dict set ::lasso::devices $type $far g $ga
    set plan [lmap e [dict get [lasso::type_spec $type] plan] {
        expr {[lindex $e 0] eq "stack" ? [list stack [lreverse [lindex $e 1]] [lindex $e 2]] : $e}
    }]
    lasso::celltype $type [dict replace [lasso::type_spec $type] plan $plan]
    set lasso::outdir $::out
    return [lasso::build $type $drive]
}

# The met1 route of n2 of a DLS cell cut between its input stack (the
# column of MNB, or MNBA) and MPB.
proc cut_n2 {type drive mnb} {
    lassign [model_of $type $drive] cell model
    set a [column_of $model $mnb]
    set b [column_of $model MPB]
    set x [expr {([stripe_x $a [dict get $a nf]] + [stripe_x $b 0]) / 2}]
    set y [lasso::band_y low]
    set name [lasso::cell_name $type $drive]
    edit $name
    erase_um metal1 [expr {$x - 0.07}] [expr {$y - 0.2}] [expr {$x + 0.07}] [expr {$y + 0.2}]
    return [list $name "met1 of n2 cut at x=[format %.3f $x]"]
}

set out $env(OUTDIR)
file mkdir $out
set mid [lasso::band_y mid]
switch $env(DAMAGE) {
    gate_y_to_a {
        set name [gate_on_a dls_inv 2]
        set what "gate of MNT moved from Y to A"
    }
    dls_nor2_gate_y_to_a {
        set name [gate_on_a dls_nor2 1]
        set what "gate of MNT moved from Y to A"
    }
    inputs_swapped {
        # B next to VGND.  The copy (.mag, .gds, its own .cdl) stays here
        # for the electrical half (damage_inputs_swapped_arc).
        set name [inputs_swapped nand2 1 MNA MNB]
        set what "gates of MNA and MNB swapped: B next to VGND"
    }
    dls_nand2_inputs_swapped {
        set name [inputs_swapped dls_nand2 1 MNBA MNBB]
        set what "gates of MNBA and MNBB swapped: B next to n2"
    }
    li_spacing_past - li_spacing_inside {
        # li1, li.1 wide and twice that tall (li.6's area), below the foot of
        # pin Y's li1 over the nfet's drain, at the spacing plant's gap
        lassign [model_of inv 1] cell model
        lassign [stripe_of $cell $model Y bot] x foot
        set gap [gap_to li.3]
        set w [lasso::rule li.1]
        set name lasso__inv_1
        edit $name
        paint_um locali [expr {$x - $w / 2}] [expr {$foot - $gap - 2 * $w}] [expr {$x + $w / 2}] [expr {$foot - $gap}]
        set what "li1 [format %.3f $gap] um below pin Y's li1 (li.3 [lasso::rule li.3])"
    }
    poly_spacing_past - poly_spacing_inside {
        # poly, poly.1a wide and twice that tall, below the nfet's gate,
        # facing the end of its endcap at the spacing plant's gap
        lassign [model_of inv 1] cell model
        set col [column_of $model MN]
        set g [expr {[dict get $col x] + [lindex [lasso::gate_offsets 1] 0]}]
        lassign [lasso::device_y [dict get $cell devices MN]] d0 d1
        set end [expr {$d0 - [lasso::t poly_endcap]}]
        set gap [gap_to poly.2]
        set w [lasso::rule poly.1a]
        set name lasso__inv_1
        edit $name
        paint_um poly [expr {$g - $w / 2}] [expr {$end - $gap - 2 * $w}] [expr {$g + $w / 2}] [expr {$end - $gap}]
        set what "poly [format %.3f $gap] um below the end of MN's gate (poly.2 [lasso::rule poly.2])"
    }
    contact_removed {
        # every poly contact of A: the gates lose the pin
        lassign [model_of inv 1] cell model
        set name lasso__inv_1
        edit $name
        set n 0
        foreach c [dict get $model contacts] {
            if {[dict get $c net] ne "A"} continue
            set x [dict get $c x]
            erase_um polycont [expr {$x - 0.085}] [expr {$mid - 0.085}] [expr {$x + 0.085}] [expr {$mid + 0.085}]
            incr n
        }
        set what "the $n poly contacts of A removed"
    }
    n2_cut {
        lassign [cut_n2 dls_inv 2 MNB] name what
    }
    dls_nand2_n2_cut {
        lassign [cut_n2 dls_nand2 1 MNBA] name what
    }
    x_cut {
        # the li1 route of X, between the two stages of a buffer, cut
        lassign [model_of dls_buf 2] cell model
        set col [column_of $model MNB1]
        set a [stripe_x $col [dict get $col nf]]
        set b [dict get [contact_of $model X] x]
        set x [expr {($a + $b) / 2}]
        set name lasso__dls_buf_2
        edit $name
        erase_um locali [expr {$x - 0.05}] [expr {$mid - 0.1}] [expr {$x + 0.05}] [expr {$mid + 0.1}]
        set what "li1 of X cut at x=[format %.3f $x]"
    }
    pin_off_track {
        # pin A's label moved 0.05 um off its track crossing
        lassign [model_of inv 1] cell model
        lassign [dict get $model pins A] x y
        set name lasso__inv_1
        edit $name
        box values [lasso_um [expr {$x - 0.085}]] [lasso_um [expr {$y - 0.085}]] \
                   [lasso_um [expr {$x + 0.085}]] [lasso_um [expr {$y + 0.085}]]
        erase labels
        paint_um locali [expr {$x - 0.035}] [expr {$y - 0.085}] [expr {$x + 0.135}] [expr {$y + 0.085}]
        label A FreeSans 0.1um 0 0 0 c locali
        port make 1
        set what "pin A label moved 0.05 um off its track crossing"
    }
    rail_vgnd_narrow - rail_vpwr_narrow {
        # one rail's inner edge moved in by a grid step, the other rail
        # untouched: the rails check judges both (VGND at y 0 first, then VPWR)
        set name lasso__inv_1
        edit $name
        set g [lasso::t grid]
        set hr [expr {[lasso::t rail_w] / 2}]
        set y [expr {$env(DAMAGE) eq "rail_vgnd_narrow" ? $hr - $g : [lasso::t cell_h] - $hr}]
        erase_um metal1 -1 $y 10 [expr {$y + $g}]
        set what "its [expr {$env(DAMAGE) eq "rail_vgnd_narrow" ? "VGND" : "VPWR"}] met1 rail one grid step ([format %.3f $g] um) narrower at its inner edge, the other rail untouched"
    }
    nwell_moved {
        # the nwell's lower edge raised by 0.05 um
        set name lasso__inv_1
        edit $name
        set n [lasso::t nwell_y]
        erase_um nwell -1 $n 10 [expr {$n + 0.05}]
        set what "nwell edge raised 0.05 um"
    }
    default {
        error "damage: unknown damage '$env(DAMAGE)'"
    }
}
# the generator wrote the cells it drew; the others are saved here
if {$env(DAMAGE) ni {gate_y_to_a dls_nor2_gate_y_to_a inputs_swapped dls_nand2_inputs_swapped}} {
    lasso::save_in $out $name
    gds write [file join $out $name]
    # the lvs check compares the CDL's port order with the cell's Verilog
    # model (the table's, unchanged) and the copy's LEF
    lasso::write_lef $out $name
    file copy -force [file join $env(CELLDIR) $name.v] $out
}
puts "PLANTED $name $what"
quit -noprompt
