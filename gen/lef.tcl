# Library LEF and routing tracks, from the cells' Magic-written LEF and the template:
#   tclsh gen/lef.tcl library CELLDIR OUT.lef   SITE lasso12t and every cell's MACRO
#   tclsh gen/lef.tcl tracks OUT.tracks          make_tracks commands for OpenROAD
#   tclsh gen/lef.tcl tapcell OUT.tapcell        the tap rule, a tapcell command
#   tclsh gen/lef.tcl expect CELL                what the cell's LEF must say (for checks)
# Output is a pure function of its inputs (no dates, no paths) and is written
# to a temp file then renamed.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

proc lasso::library_names {} {
    return [lmap c [library_cells] {cell_name {*}$c}]
}

# The MACRO ... END block of $name from a Magic-written cell LEF.
proc lasso::macro_text {path name} {
    set text [read_file $path]
    set re "\nMACRO [string map {_ \\_} $name]\n.*?\nEND $name\n"
    if {![regexp $re \n$text block]} {
        error "lef: $path holds no MACRO $name"
    }
    return [string range $block 1 end]
}

proc lasso::site_text {} {
    return "SITE [t site]\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [t site_w] BY [t cell_h] ;\nEND [t site]\n"
}

proc lasso::library_text {celldir} {
    set text "# lasso-leak library LEF: SITE [t site] and the cells' MACROs as Magic writes\n"
    append text "# them from the layout (make lef).  Read after the sky130 technology LEF.\n"
    append text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    append text "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
    append text [site_text]
    foreach name [library_names] {
        append text \n [macro_text [file join $celldir $name.lef] $name]
    }
    return "${text}\nEND LIBRARY\n"
}

proc lasso::track_line {layer x0 px y0 py} {
    return [format "make_tracks %-4s -x_offset %.2f -x_pitch %.2f -y_offset %.2f -y_pitch %.2f\n" \
                $layer $x0 $px $y0 $py]
}

# li1 and met1 tracks cross at every pin landing (x 0.23 + k 0.46, y 0.17 + k 0.34);
# rows are 12 y tracks high, so flipped rows keep the grid.
proc lasso::tracks_text {} {
    set text "# lasso12t routing tracks for OpenROAD (make lef): source after initialize_floorplan.\n"
    foreach layer {li1 met1} {
        append text [track_line $layer [t track_x0] [t track_pitch_x] [t track_y0] [t track_pitch_y]]
    }
    foreach {layer op} [t tracks_upper] {
        lassign $op o p
        append text [track_line $layer $o $p $o $p]
    }
    return $text
}

# The tap rule as OpenROAD runs it: the well tap every tap_distance, and as
# the endcap of every row, so no row starts a tap distance from its first tap.
proc lasso::tapcell_text {} {
    set tap [lsearch -inline -glob [library_names] lasso__tap_*]
    set text "# lasso12t tap rule for OpenROAD (make lef): source after initialize_floorplan.\n"
    append text "# Rows at the block's edge get a tap every [t tap_distance] um, inner rows every\n"
    append text "# [expr {2 * [t tap_distance]}] um staggered; every row cell fits between two taps.\n"
    append text "tapcell -distance [t tap_distance] -tapcell_master $tap -endcap_master $tap\n"
    return $text
}

proc lasso::expect_text {name} {
    if {$name ni [library_names]} {error "cell: '$name' is not a library cell"}
    regexp {^lasso__(.+)_(\d+)$} $name -> type drive
    set spec [type_spec $type]
    set pins [concat [dict get $spec pins] {VGND inout VPWR inout}]
    # the tap's wells are its rails' (its own taps tie them); row cells carry VPB/VNB
    if {[spec_get $spec draw ""] ne "tap"} {lappend pins VNB inout VPB inout}
    return "site [t site]\nclass [spec_get $spec lef CORE]\npins $pins\n"
}

switch [lindex $argv 0] {
    library {lasso::write_file [lindex $argv 2] [lasso::library_text [lindex $argv 1]]}
    tracks  {lasso::write_file [lindex $argv 1] [lasso::tracks_text]}
    tapcell {lasso::write_file [lindex $argv 1] [lasso::tapcell_text]}
    expect  {puts -nonewline [lasso::expect_text [lindex $argv 1]]}
    default {
        puts stderr "usage: tclsh gen/lef.tcl library CELLDIR OUT | tracks OUT | tapcell OUT | expect CELL"
        exit 2
    }
}
