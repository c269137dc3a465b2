# Topology tables: loading, lookup and validation of a cell request.
# The tables (tables/*.tcl) are the single source for CDL, layout and benches.

namespace eval lasso {
    variable families  [dict create]
    variable celltypes [dict create]
    variable devices   [dict create]
    variable sizes     [dict create]
    variable flavours  {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}
}

proc lasso::family {name spec} {
    variable families
    dict set families $name $spec
}

proc lasso::family_spec {name} {
    variable families
    return [dict get $families $name]
}

# Corners: the process corners of the kit's device models and the sweep
# make corners writes (tables/families.tcl).
proc lasso::corners {spec} {
    variable corners $spec
}

# A corner's tag, as the library files and build folders name it: the
# process, then the temperature in three characters of whole degrees C,
# n for minus (tt_025C, ss_065C, ff_n05C).  The one writer of a tag.
proc lasso::corner_tag {process temp} {
    variable corners
    set procs [dict get $corners processes]
    if {$process ni $procs || ![string is integer -strict $temp] || $temp < -99 || $temp > 999} {
        error "corner: process '$process' at '$temp' C has no tag (allowed: a process of {$procs}, whole degrees C from -99 to 999)"
    }
    return [tag_text $process $temp]
}

proc lasso::tag_text {process temp} {
    # not through expr's ?:, which would read "025" back as an octal number
    set t [if {$temp < 0} {format n%02d [expr {-$temp}]} else {format %03d $temp}]
    return ${process}_${t}C
}

# "" for a tag corner_tag writes, else the one-line error naming the form.
proc lasso::corner_tag_error {tag} {
    variable corners
    set procs [dict get $corners processes]
    if {![regexp {^([a-z]+)_(n\d\d|\d{3})C$} $tag -> process t] || $process ni $procs
        || [tag_text $process [tag_degrees $t]] ne $tag} {
        return "corner: '$tag' is not a corner tag (allowed: PROCESS_TEMP, a process of {$procs} and three characters of whole degrees C, n for minus: tt_025C, ss_065C, ff_n05C)"
    }
    return ""
}

# "025" -> 25, "n05" -> -5
proc lasso::tag_degrees {t} {
    if {[string index $t 0] eq "n"} {return [expr {-[scan [string range $t 1 end] %d]}]}
    return [scan $t %d]
}

# The one reader of a tag: {process temperature}, tt_025C -> {tt 25}, ff_n05C -> {ff -5}.
proc lasso::parse_corner_tag {tag} {
    set bad [corner_tag_error $tag]
    if {$bad ne ""} {error $bad}
    regexp {^([a-z]+)_(\S+)C$} $tag -> process t
    return [list $process [tag_degrees $t]]
}

# The tags of make corners' sweep: every process of the sweep at every temperature.
proc lasso::sweep_tags {} {
    variable corners
    return [concat {*}[lmap p [dict get $corners sweep process] {
        lmap t [dict get $corners sweep temp] {corner_tag $p $t}
    }]]
}

proc lasso::celltype {name spec} {
    variable celltypes
    dict set celltypes $name $spec
}

proc lasso::device {cell role type d g s b} {
    variable devices
    dict set devices $cell $role [dict create type $type d $d g $g s $s b $b]
}

# A junction diode: anode and cathode nets.
proc lasso::junction {cell role type a c} {
    variable devices
    dict set devices $cell $role [dict create type $type a $a c $c]
}

proc lasso::is_junction {dev} {
    return [dict exists $dev c]
}

# Logic cells have outputs that are functions of inputs; support cells
# (tap, fill, decap, tie, diode) do not, whatever pins they have.
proc lasso::is_logic {spec} {
    return [expr {[dict get $spec family] ne "support"}]
}

proc lasso::size {cell drive roles} {
    variable sizes
    dict set sizes $cell $drive $roles
}

proc lasso::load_tables {dir} {
    foreach f [lsort [glob -directory $dir *.tcl]] {
        namespace eval ::lasso [list source $f]
    }
}

proc lasso::type_spec {type} {
    variable celltypes
    if {![dict exists $celltypes $type]} {
        error "cell: unknown cell type '$type' (allowed: [lsort [dict keys $celltypes]])"
    }
    return [dict get $celltypes $type]
}

proc lasso::spec_get {spec key default} {
    if {[dict exists $spec $key]} {return [dict get $spec $key]}
    return $default
}

# The library's port order, one for every view that lists ports by position
# (the CDL's .subckt line, the Verilog module; Magic's LEF follows
# draw_labels, and the LVS check compares them all): signal pins as the table
# lists them, then the supplies in the kit CDL's order.
proc lasso::cell_ports {cell} {
    set ports [dict keys [dict get $cell spec pins]]
    if {[spec_get [dict get $cell spec] draw ""] eq "tap"} {
        return [concat $ports VGND VPWR]
    }
    return [concat $ports VGND VNB VPB VPWR]
}

proc lasso::cell_name {type drive} {
    return "lasso__${type}_$drive"
}

proc lasso::polarity {flavour} {
    return [string index $flavour 0]
}

# Every library cell as {type drive} pairs, in table order; a type whose
# row says `library no` is built on request only.
proc lasso::library_cells {} {
    variable sizes
    set cells {}
    dict for {type drives} $sizes {
        if {![spec_get [type_spec $type] library yes]} continue
        foreach drive [dict keys $drives] {lappend cells [list $type $drive]}
    }
    return $cells
}

# Drives a type is built at: any N >= 1 for logic cells (drive is fingers),
# the table's drives for support cells.
proc lasso::drive_ok {type drive} {
    variable sizes
    if {![string is digit -strict $drive] || $drive < 1} {return 0}
    if {[is_logic [type_spec $type]]} {return 1}
    return [dict exists $sizes $type [scan $drive %d]]
}

# Sizes {role {w nf}} of a logic type at a drive the table does not list: the
# widths of the nearest listed drive (ratio; the smaller on a tie), fingers
# from the rule: as many per drive as that drive's row has (N for most roles,
# 2N for a nor2's series pull-ups), but a buffer's first stage (roles ending
# in 1) takes N / stage_ratio, at least first_min.
proc lasso::rule_sizes {type drive} {
    variable sizes
    set spec [type_spec $type]
    set near ""
    foreach d [lsort -integer [dict keys [dict get $sizes $type]]] {
        set dist [expr {abs(log(double($drive) / $d))}]
        if {$near eq "" || $dist < $best - 1e-9} {set near $d; set best $dist}
    }
    set ratio [spec_get $spec stage_ratio 0]
    set out {}
    dict for {role wn} [dict get $sizes $type $near] {
        set nf [expr {int(ceil($drive * [lindex $wn 1] / double($near) - 1e-9))}]
        if {$ratio && [string index $role end] eq "1"} {
            set nf [expr {max([spec_get $spec first_min 1], int(ceil(double($drive) / $ratio)))}]
        }
        dict set out $role [list [lindex $wn 0] $nf]
    }
    return $out
}

# The widest device of a flavour in a column of plan `bars` (mid, outer): the
# template's for its polarity, and for an hvt pfet also as wide as keeps its
# HVTP (the gate grown by hvtp.3) half of hvtp.2 below the cell's top edge,
# where a mirrored row's HVTP faces it across VPWR.
proc lasso::w_max {ftype bars} {
    set w [t w_max_[polarity $ftype]$bars]
    if {$ftype eq "pfet_01v8_hvt"} {
        set top [expr {[t cell_h] - [rule hvtp.2] / 2.0 - [rule hvtp.3] - [t pdiff_bot]}]
        set w [expr {min($w, floor($top / [t grid] + 1e-6) * [t grid])}]
    }
    return [format %.3f $w]
}

# A width as the call gives it: a plain decimal in um.
proc lasso::is_width {w} {
    return [regexp {^[0-9]+(\.[0-9]+)?$} $w]
}

# Overrides of a request, in a fixed order, as the text a variant's name is
# derived from and its CDL states; empty for a library cell.
proc lasso::overrides_text {type drive opts} {
    variable sizes
    set out {}
    if {![dict exists $sizes $type $drive]} {lappend out "drive $drive (not in the library)"}
    foreach k {flavour w} {
        set pairs [dict get $opts $k]
        if {[dict size $pairs]} {
            lappend out "$k [join [lmap r [lsort [dict keys $pairs]] {string cat $r = [dict get $pairs $r]}]]"
        }
    }
    if {[dict get $opts balance] ne ""} {lappend out "balance [dict get $opts balance]"}
    return [join $out {; }]
}

proc lasso::is_library {name} {
    return [expr {$name in [lmap c [library_cells] {cell_name {*}$c}]}]
}

# The name of a request: the library's for a library cell, else the user's
# or one derived from the overrides (a crc of their text), never a library
# cell's name.
proc lasso::request_name {type drive opts} {
    set over [overrides_text $type $drive $opts]
    set name [dict get $opts name]
    if {$name eq ""} {
        if {$over eq ""} {return [cell_name $type $drive]}
        return [format "lasso__%s_%d_v%08x" $type $drive [zlib crc32 $over]]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "name: '$name' is not a cell name (allowed: a letter, then letters, digits and _)"
    }
    if {[is_library $name] && ($over ne "" || $name ne [cell_name $type $drive])} {
        error "name: '$name' is a library cell's (allowed: any name no library cell has)"
    }
    return $name
}

# Resolve a request into a cell record: name, type, drive, spec, the device
# list with every size and flavour final, and the overrides that make it a
# variant.  opts: flavour {ROLE TYPE ..} w {ROLE W ..} balance TARGET name
# NAME, each optional.  Raises on any bad input.
proc lasso::resolve {type drive {opts {}}} {
    variable devices
    variable sizes
    variable flavours
    set opts [dict merge {flavour {} w {} balance {} name {}} $opts]
    set spec [type_spec $type]
    if {![drive_ok $type $drive]} {
        set listed [lsort -integer [dict keys [dict get $sizes $type]]]
        error "drive: '$drive' is not a drive of $type (allowed: [expr {[is_logic $spec] ? "any whole number from 1; the library's are $listed" : $listed}])"
    }
    set drive [scan $drive %d]
    set topo [spec_get $spec topology $type]
    set devs [expr {[dict exists $devices $topo] ? [dict get $devices $topo] : {}}]
    set roles [dict keys $devs]
    foreach k {flavour w} {
        foreach role [dict keys [dict get $opts $k]] {
            if {$role ni $roles} {
                error "role: '$role' is not a device role of $type (allowed: $roles)"
            }
        }
    }
    set b [dict get $opts balance]
    if {$b ne "" && (![is_width $b] || $b <= 0 || $b >= 1 || ![is_logic $spec])} {
        error "balance: '$b' is not a target for $type (allowed: a fraction between 0 and 1, such as 0.10, for logic cells)"
    }
    set size [expr {[dict exists $sizes $type $drive] ? [dict get $sizes $type $drive] : [rule_sizes $type $drive]}]
    set flavour_over [dict get $opts flavour]
    set w_over [dict get $opts w]
    set out {}
    dict for {role dev} $devs {
        if {[is_junction $dev]} {
            if {[dict exists $flavour_over $role] || [dict exists $w_over $role]} {
                error "role: '$role' of $type is a junction (allowed: flavour and w for the transistor roles)"
            }
            lassign [dict get $size $role] w l
            dict set out $role [dict merge $dev [dict create w $w l $l]]
            continue
        }
        lassign [dict get $size $role] w nf
        set ftype [dict get $dev type]
        if {[dict exists $flavour_over $role]} {
            set f [dict get $flavour_over $role]
            set allowed [lmap x $flavours {expr {[polarity $x] eq [polarity $ftype] ? $x : [continue]}}]
            if {$f ni $allowed} {
                error "flavour: '$f' is not allowed for $role (allowed: $allowed)"
            }
            set ftype $f
        }
        set wmax [w_max $ftype [spec_get $spec bars mid]]
        # a flavour swap keeps the table's width, at most the new flavour's
        # widest (an hvt pfet in place of a 1.61 um pfet_01v8: 1.52)
        if {[dict exists $flavour_over $role]} {set w [format %.2f [expr {min($w, $wmax)}]]}
        if {[dict exists $w_over $role]} {set w [dict get $w_over $role]}
        if {![is_width $w]} {
            error "w: '$w' for $role is not a width (allowed: a decimal in um from [t w_min] to $wmax)"
        }
        if {$w < [t w_min] || $w > $wmax} {
            error "w: '$w' for $role is outside the rule (allowed: [t w_min] to $wmax um, diff/tap.2, the template and for an hvt pfet hvtp.2/hvtp.3)"
        }
        dict set dev type $ftype
        dict set dev w [format %.3f $w]
        dict set dev nf $nf
        dict set dev l [dict get [t l_min] $ftype]
        dict set dev side [expr {[polarity $ftype] eq "p" ? "top" : "bot"}]
        dict set dev shared [expr {[llength [diffusion_mates $spec $role]] > 1}]
        dict set out $role $dev
    }
    check_implants $type $spec $out
    check_diffusions $type $spec $out
    return [dict create name [request_name $type $drive $opts] type $type drive $drive \
                spec $spec devices $out overrides [overrides_text $type $drive $opts] opts $opts]
}

# A stack (one column) cannot hold an hvt pfet over an lvt nfet: hvtp and
# lvtn would meet closer than lvtn.9 across the middle band.
proc lasso::check_implants {type spec devs} {
    foreach entry [spec_get $spec plan {}] {
        if {[lindex $entry 0] ne "stack"} continue
        foreach top [lindex $entry 1] {
            foreach bot [lindex $entry 2] {
                set ft [dict get $devs $top type]
                set fb [dict get $devs $bot type]
                if {$ft eq "pfet_01v8_hvt" && $fb eq "nfet_01v8_lvt"} {
                    error "flavour: $top $ft over $bot $fb in one column of $type puts hvtp within lvtn.9 ([rule lvtn.9] um) of lvtn (allowed: an hvt $top with a standard $bot, or an lvt $bot with a standard $top)"
                }
            }
        }
    }
}

# The roles of each side of each plan column: devices that share one
# diffusion, drawn as one gencell.
proc lasso::plan_sides {spec} {
    set out {}
    foreach entry [spec_get $spec plan {}] {lappend out {*}[lrange $entry 1 end]}
    return $out
}

# Devices sharing a diffusion are one gencell: one flavour, one width.
proc lasso::check_diffusions {type spec devs} {
    foreach roles [plan_sides $spec] {
        foreach k {type w} {
            if {[llength [lsort -unique [lmap r $roles {dict get $devs $r $k}]]] > 1} {
                set what [dict get {type flavour w w} $k]
                error "$what: [join $roles {, }] of $type share one diffusion, one gencell (allowed: one $what for all of them, now [join [lmap r $roles {string cat $r = [dict get $devs $r $k]}]])"
            }
        }
    }
}

# The roles sharing a diffusion with $role (itself included).
proc lasso::diffusion_mates {spec role} {
    foreach roles [plan_sides $spec] {
        if {$role in $roles} {return $roles}
    }
    return [list $role]
}

# The record of a built cell by name: a library cell from the tables; a
# variant from the call its CDL (in celldir) states ("* call: TYPE DRIVE
# OPTS", with the variant's name and, for a balanced one, the widths found).
proc lasso::record {name {celldir ""}} {
    if {[regexp {^lasso__(.+)_(\d+)$} $name -> type drive] && [is_library $name]} {
        return [resolve $type $drive]
    }
    set path [file join $celldir $name.cdl]
    if {$celldir eq "" || ![file exists $path]} {
        error "cell: '$name' is neither a library cell nor a variant with a CDL in '$celldir'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^\* call: (.*)$} $text -> call]} {error "cell: $path states no call"}
    lassign $call type drive opts
    set cell [resolve $type $drive $opts]
    if {[dict get $cell name] ne $name} {error "cell: $path makes [dict get $cell name], not $name"}
    return $cell
}

# The pins of a cell record in direction $dir (input, output, ...).
proc lasso::pins_of {cell dir} {
    return [lmap {p d} [dict get $cell spec pins] {expr {$d eq $dir ? $p : [continue]}}]
}

# A bench input is driven by the family's inverter sized to the cell's input
# stage: the smallest drive with at least as many fingers as the devices the
# input gates (a minimum DLS inverter cannot hold a level against the gate
# leakage of an 8-finger input at 0.55 V).
proc lasso::driver_of {cell} {
    set family [dict get $cell spec family]
    set inv [dict get {dls dls_inv cmos inv} $family]
    set nf 1
    set ins [pins_of $cell input]
    dict for {role dev} [dict get $cell devices] {
        if {[dict get $dev g] in $ins} {set nf [expr {max($nf, [dict get $dev nf])}]}
    }
    set drives [lsort -integer [dict keys [dict get $lasso::sizes $inv]]]
    foreach d $drives {
        if {$d >= $nf} {return [lasso::cell_name $inv $d]}
    }
    return [lasso::cell_name $inv [lindex $drives end]]
}

# One input's threshold-skew columns (sim/skew.tcl's .dat): rise and fall
# fail points in mV and in sigma-VTH, for the datasheets and sweep reports.
proc lasso::skew_cells {skew dirs} {
    set cells {}
    foreach dir {rise fall} {
        set m [dict get $dirs $dir fail_mv]
        if {$m eq ""} {
            lappend cells "> [dict get $skew max_mv]" n/a
        } else {
            lappend cells [format %.1f $m] [format %.2f [expr {$m / [dict get $skew devices $dir sigma_mv]}]]
        }
    }
    return $cells
}
