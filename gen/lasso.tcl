# lasso-leak cell generator.  Runs inside Magic with the sky130A tech:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   % source gen/lasso.tcl
#   % dls_inv 2                      ;# build/cells/lasso__dls_inv_2.{mag,gds,lef,cdl,v,check}
#   % inv 4 flavour {MP pfet_01v8_hvt} w {MN 0.55}   ;# a variant: lasso__inv_4_v<crc>
#   % dls_buf 4 balance 0.10 name my_buf             ;# sized until rise and fall agree
#   % lasso::cell fill 2             ;# `fill` is Magic's own command
# Each call resolves the request against the topology tables, places the
# columns, draws devices with gencell, wires li1/met1, writes the views into
# a scratch folder, checks the cell there (DRC in Magic and KLayout, LVS) and
# moves the views into place only when every check passed.

namespace eval lasso {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outdir [file join $root build cells]
}

foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/place.tcl gen/draw.tcl gen/support.tcl gen/cdl.tcl
           gen/libparse.tcl gen/verilog.tcl gen/check.tcl gen/balance.tcl} {
    source [file join $lasso::root $f]
}
lasso::load_tables [file join $lasso::root tables]

# Geometry of a cell: {width pins shapes devices hints}.
proc lasso::cell_geometry {cell} {
    set draw [spec_get [dict get $cell spec] draw ""]
    switch $draw {
        tap {
            set w [t site_w]
            return [dict create width $w pins {} devices {} shapes [tap_shapes $w] \
                        hints [mask_hints $w [tap_bands]]]
        }
        fill {
            set w [expr {[dict get $cell drive] * [t site_w]}]
            return [dict create width $w pins {} devices {} shapes [fill_shapes $w] \
                        hints [mask_hints $w [row_bands]]]
        }
        diode {
            set w [expr {[dict get $cell drive] * [t site_w]}]
            lassign [diode_shapes $w [dict get $cell devices D]] shapes pins
            return [dict create width $w pins $pins devices {} shapes $shapes \
                        hints [mask_hints $w [row_bands]]]
        }
    }
    set model [place_cell $cell]
    set w [dict get $model width]
    return [dict create width $w pins [dict get $model pins] inner [model_inner_points $cell $model] \
                devices [model_devices $cell $model] shapes [model_shapes $cell $model] \
                hints [mask_hints $w [concat [row_bands] [npc_bands $model]]]]
}

proc lasso::draw_cell {cell geo dir} {
    set name [dict get $cell name]
    set w [dict get $geo width]
    # a cell built earlier in this session must not leak into this one
    load lasso_scratch -silent
    foreach c [list $name ${name}_devices] {
        if {[cellname list exists $c] ne "0"} {cellname delete $c}
    }
    load ${name}_devices -silent
    set idx 0
    foreach dev [dict get $geo devices] {place_device $dev [incr idx]}
    select top cell
    flatten $name
    load $name -silent
    # gencell's own nwell overhangs the cell; the template's nwell replaces it
    box_um -2 -2 [expr {$w + 2}] [expr {[t cell_h] + 2}]
    erase nwell
    foreach r [concat [frame_shapes $w] [dict get $geo shapes]] {paint_rect $r}
    set sig {}
    foreach {pin io} [dict get $cell spec pins] {lappend sig $pin $io}
    draw_labels $sig [dict get $geo pins] $w [expr {[spec_get [dict get $cell spec] draw ""] ne "tap"}]
    if {[dict exists $geo inner]} {draw_inner_labels [dict get $geo inner]}
    property FIXED_BBOX "0um 0um [um $w] [um [t cell_h]]"
    property LEFsite [t site]
    property LEFclass [spec_get [dict get $cell spec] lef CORE]
    property LEFsymmetry "X Y"
    select clear
    save_in $dir $name
    write_hints [file join $dir $name.mag] [dict get $geo hints]
    # read the hinted file back so the GDS carries the hints (`flush` would
    # drop the labels from the GDS)
    load ${name}_devices -silent
    cellname delete $name
    in_dir $dir {
        load $name -silent
        gds write $name.gds
    }
    write_lef $dir $name
}

# Write every view of a resolved cell into $dir: .mag, .gds, .lef (Magic),
# .cdl (table) and .v (table; specify delays from the library's tt Liberty
# when it holds the cell).  notes: lines the CDL adds to its header.
proc lasso::write_views {cell dir {notes {}}} {
    variable root
    set name [dict get $cell name]
    draw_cell $cell [cell_geometry $cell] $dir
    write_file [file join $dir $name.cdl] [cdl_text $cell $notes]
    write_file [file join $dir $name.v] [verilog_text $cell [liberty_delays $cell [file join $root lib]]]
}

# Build one cell into $outdir: resolve (every input checked first), balance
# if asked, write every view into a scratch folder, check the cell there
# (gen/check.tcl) and move the views into $outdir only when every check
# passed; on any failure nothing is left in $outdir.
proc lasso::build {type drive {opts {}}} {
    variable outdir
    set cell [resolve $type $drive $opts]
    set name [dict get $cell name]
    # the outermost folder this call makes, removed again on failure
    set made ""
    for {set d [file normalize $outdir]} {![file isdirectory $d]} {set d [file dirname $d]} {set made $d}
    file mkdir $outdir
    set tmp [file join $outdir .tmp_${name}_[pid]]
    file delete -force $tmp
    file mkdir $tmp
    try {
        set notes {}
        if {[dict get $cell opts balance] ne ""} {
            lassign [balance_cell $cell [file join $tmp balance]] cell notes
        }
        write_views $cell $tmp $notes
        # the check's taps: the library's, drawn here
        set taps [file join $tmp taps]
        file mkdir $taps
        draw_cell [resolve tap 1] [cell_geometry [resolve tap 1]] $taps
        set lines [check_cell $name $tmp $taps [file join $tmp check]]
        write_file [file join $tmp $name.check] "[join $lines \n]\n"
        puts [join $lines \n]
        set fails [lsearch -all -inline -glob $lines "RESULT FAIL*"]
        if {[llength $fails]} {
            # a line is text, not a list (lvs names its ports in braces)
            error "self-check: $name failed [join [lmap l $fails {lindex [split $l] 3}] {, }] (nothing written)"
        }
        foreach ext {mag gds lef cdl v check} {
            file rename -force [file join $tmp $name.$ext] [file join $outdir $name.$ext]
        }
    } on error {msg opt} {
        file delete -force $tmp
        if {$made ne ""} {file delete -force $made}
        return -options $opt $msg
    }
    file delete -force $tmp
    puts "lasso: wrote $name ([format %.2f [cell_width_of $name $outdir]] x [t cell_h] um) in $outdir"
    return $name
}

proc lasso::cell_width_of {name dir} {
    set f [open [file join $dir $name.mag]]
    regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} [read $f] -> fw fh
    close $f
    return [expr {$fw * [t cell_h] / $fh}]
}

# One command per cell type: `dls_inv 2 ?flavour {ROLE TYPE ..}? ?w {ROLE W ..}?
# ?balance TARGET? ?name NAME?`.  A type whose name is already a Magic command
# (fill) is reached as `lasso::cell fill 2`, which serves every type.
proc lasso::cell {type drive args} {
    if {[llength $args] % 2} {error "option: '[lindex $args end]' has no value (allowed: flavour w balance name, each with a value)"}
    foreach k [dict keys $args] {
        if {$k ni {flavour w balance name}} {error "option: '$k' is unknown (allowed: flavour w balance name)"}
    }
    type_spec $type
    return [build $type $drive $args]
}

proc lasso::make_commands {} {
    variable celltypes
    foreach type [dict keys $celltypes] {
        if {[info commands ::$type] eq ""} {
            interp alias {} ::$type {} lasso::cell $type
        }
    }
}
lasso::make_commands
