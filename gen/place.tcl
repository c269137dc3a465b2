# Placement: turns a resolved cell into a geometry model (pure Tcl, no Magic).
#
# A cell is a row of columns (plan).  A column holds pfets (top, in the
# nwell), nfets (bottom) or both (a stack).  Each side is a list of devices
# sharing one diffusion, left to right, each device's fingers side by side
# (its run) and the side drawn as one gencell; the k-th devices of the two
# sides of a stack share their gates.  Each diffusion stripe runs li1
# vertically to a rail, to its net's horizontal route, or (the net a stack
# crosses) through the middle band.  Gates meet a horizontal poly bar with
# one poly contact at the end facing the rest of the net; a stack with room
# for it straps each run's bar instead (strap_of): li1 over the bar with
# contacts along it, the crossing net joined beside the bars.  Items
# (columns, contacts) are placed left to right as close as the per-band
# spacing allows.

namespace eval lasso {}

proc lasso::band_y {band} {
    return [dict get [t bands] $band]
}

# Stripe x offsets (from stripe 0) and gate offsets, as gencell draws them.
proc lasso::stripe_offsets {nf} {
    if {$nf == 1} {return [list 0 [t stripe_pitch_nf1]]}
    set p [t stripe_pitch]
    set out {}
    for {set i 0} {$i <= $nf} {incr i} {lappend out [expr {$i * $p}]}
    return $out
}

proc lasso::gate_offsets {nf} {
    set s [stripe_offsets $nf]
    set out {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend out [expr {([lindex $s $i] + [lindex $s $i+1]) / 2.0}]
    }
    return $out
}

# Vertical extent of a device's diffusion.  An nfet too narrow to keep a
# source contact below a strapped stack's joiner (contact_limit) at
# ndiff_top sits as much lower as that takes, its gates reaching up to the
# bar: balanced CMOS inverters (0.42 um nfets under 1.52 um hvt pfets) keep
# their strap.  A pfet sharing its diffusion with other devices (a stack of
# several runs, which is always strapped) sits as much higher as its drain
# contact takes above the joiner: the DLS gates' 0.42 um input pfets.
proc lasso::device_y {dev} {
    set w [dict get $dev w]
    set g [t grid]
    if {[dict get $dev side] eq "bot"} {
        set floor [expr {[contact_limit bot 0 1] - [rule licon.1] - [rule licon.5c]}]
        set top [expr {min([t ndiff_top], round(($floor + $w) / $g) * $g)}]
        return [list [expr {$top - $w}] $top]
    }
    set bot [t pdiff_bot]
    if {[dict get $dev shared]} {
        set ceil [expr {[contact_limit top 0 1] + [rule licon.1] + [rule licon.5c]}]
        set bot [expr {max($bot, round(($ceil - $w) / $g) * $g)}]
    }
    return [list $bot [expr {$bot + $w}]]
}

# ---- columns -------------------------------------------------------------------------
proc lasso::plan_columns {cell} {
    return [lmap entry [dict get $cell spec plan] {plan_column $cell $entry}]
}

# A plan entry {stack TOPS BOTS}, {top TOPS} or {bot BOTS}, each side a list
# of roles (tables/cmos.tcl).  Slot k (the k-th role of each side) is as
# many fingers wide as its longer run; a shorter side starts flush with the
# end of slot 0, its runs side by side, so its gates line up with the other
# side's.  Returns a dict: kind roles nf (fingers) gnets and gates (the gate
# net and x of each finger, x from the anchor, stripe 0) and per side a
# strip: roles o n (first finger, fingers) nets and xs of its stripes.
proc lasso::plan_column {cell entry} {
    set devs [dict get $cell devices]
    set what "plan: [dict get $cell name]"
    set kind [lindex $entry 0]
    if {$kind ni {stack top bot}} {
        error "$what: '$kind' is no column kind (allowed: stack top bot)"
    }
    set sides [expr {$kind eq "stack" ? {top bot} : [list $kind]}]
    set lists [lrange $entry 1 end]
    if {[llength $lists] != [llength $sides] || [llength [lsort -unique [lmap l $lists {llength $l}]]] != 1} {
        error "$what: '$entry' needs one list of roles per side, each as long"
    }
    set gnets {}
    set widths {}
    for {set k 0} {$k < [llength [lindex $lists 0]]} {incr k} {
        set slot [lmap l $lists {lindex $l $k}]
        set g [lsort -unique [lmap r $slot {dict get $devs $r g}]]
        if {[llength $g] != 1} {error "$what: [join $slot /] share a column but not a gate net"}
        lappend widths [tcl::mathfunc::max {*}[lmap r $slot {dict get $devs $r nf}]]
        lappend gnets {*}[lrepeat [lindex $widths end] $g]
    }
    set nf [llength $gnets]
    set col [dict create kind $kind roles [concat {*}$lists] nf $nf gnets $gnets gates [gate_offsets $nf]]
    foreach side $sides roles $lists {
        dict set col $side [plan_strip $what [lmap r $roles {dict get $devs $r}] $roles $widths [dict get $col gates]]
    }
    return $col
}

# The strip of one side (see plan_column); errors when a run leaves its slot.
proc lasso::plan_strip {what devs roles widths gates} {
    set o [expr {[lindex $widths 0] - [dict get [lindex $devs 0] nf]}]
    set f $o
    set slot 0
    foreach dev $devs role $roles w $widths {
        if {$f < $slot || $f + [dict get $dev nf] > $slot + $w} {
            error "$what: $role cannot share a diffusion with [join $roles /] within its slot"
        }
        incr f [dict get $dev nf]
        incr slot $w
    }
    set n [expr {$f - $o}]
    set dx [expr {[lindex $gates $o] - [lindex [gate_offsets $n] 0]}]
    return [dict create roles $roles o $o n $n nets [strip_nets $what $devs $roles] \
                xs [lmap x [stripe_offsets $n] {expr {$x + $dx}}]]
}

# Stripe nets of devices sharing one diffusion, left to right: each run
# alternates its device's two nets, starting on the net it shares with the
# run before; the first starts on its source, or on its drain when only that
# lets the next run follow (an even run ends where it started).
proc lasso::strip_nets {what devs roles} {
    set fingers [tcl::mathop::+ {*}[lmap dev $devs {dict get $dev nf}]]
    foreach start [list [dict get [lindex $devs 0] s] [dict get [lindex $devs 0] d]] {
        set nets [list $start]
        foreach dev $devs {
            set pair [list [dict get $dev s] [dict get $dev d]]
            set i [lsearch -exact $pair [lindex $nets end]]
            if {$i < 0} break
            for {set f 1} {$f <= [dict get $dev nf]} {incr f} {lappend nets [lindex $pair [expr {($i + $f) % 2}]]}
        }
        if {[llength $nets] == $fingers + 1} {return $nets}
    }
    error "$what: [join $roles /] cannot share one diffusion: each run must start on the net the run before ends on, and a run of even fingers ends where it starts"
}

# The sides a column holds.
proc lasso::col_sides {col} {
    return [lmap s {top bot} {expr {[dict exists $col $s] ? $s : [continue]}}]
}

# Runs of one gate net along a column: {net f0 f1} (first and last finger).
proc lasso::col_runs {col} {
    set runs {}
    set f 0
    foreach g [dict get $col gnets] {
        if {$f && $g eq [lindex $runs end 0]} {
            lset runs end 2 $f
        } else {
            lappend runs [list $g $f $f]
        }
        incr f
    }
    return $runs
}

# Nets on both sides of a stack (not rails): the net it crosses.
proc lasso::crossing_nets {col} {
    if {[dict get $col kind] ne "stack"} {return {}}
    set bot [dict get $col bot nets]
    return [lsort -unique [lmap n [dict get $col top nets] {expr {$n in $bot && ![is_rail $n] ? $n : [continue]}}]]
}

# x of the first stripe of a side holding the net the stack crosses ("" if none).
proc lasso::first_crossing {col side} {
    set cross [crossing_nets $col]
    foreach n [dict get $col $side nets] x [dict get $col $side xs] {
        if {$n in $cross} {return $x}
    }
    return ""
}

proc lasso::is_rail {net} {
    return [expr {$net in {VPWR VGND}}]
}

# Bar band of a column: mid, or outside the device for "bars outer".
proc lasso::column_band {cell col} {
    if {[spec_get [dict get $cell spec] bars mid] eq "mid"} {return mid}
    if {[dict get $col kind] eq "stack"} {
        error "plan: [dict get $cell name] puts a stack under outer bars"
    }
    return [expr {[dict get $col kind] eq "top" ? "high" : "low"}]
}

# ---- strapped stacks ---------------------------------------------------------------
# A bar fed from one end charges its far fingers through the whole bar (poly,
# 48 ohm/sq).  A stack instead lays li1 over each run's bar (bands mid and
# ms) with a poly contact every licon.1 + licon.2 along it, so every gate
# sits beside a contact.  The bars' band must then be free of the net the
# stack crosses: its nfet stripes join on li1 one track below the straps
# (jn), its pfet stripes one track above them (jp), and the two joiners meet
# just past the column's last stripe (the link), where the last strap stops
# li.3 short.  Diffusion contacts are cut back clear of those rows, the
# other nets' (rails crossing the joiners' rows) li.3 short of the joiners,
# as the kit's large cells do.

# y where a strapped stack's diffusion contact on a side must stop (bot: its
# top, top: its bottom): a drain (the crossing net) inside its joiner by
# li.5; another net under a joiner (right of the side's first drain) li.3
# clear of the joiner, left of it li.3 clear of the strap.
proc lasso::contact_limit {side drain under} {
    set hl [expr {[rule li.1] / 2.0}]
    if {$side eq "bot"} {
        if {$drain} {return [expr {[band_y jn] + $hl - [rule li.5]}]}
        return [expr {[band_y [expr {$under ? "jn" : "mid"}]] - $hl - [rule li.3]}]
    }
    if {$drain} {return [expr {[band_y jp] - $hl + [rule li.5]}]}
    return [expr {[band_y [expr {$under ? "jp" : "ms"}]] + $hl + [rule li.3]}]
}

# Whether a device's diffusion contacts keep at least licon.1 once cut back.
proc lasso::strap_room {dev} {
    lassign [device_y $dev] d0 d1
    set e [rule licon.5c]
    foreach drain {0 1} {
        set lim [contact_limit [dict get $dev side] $drain 1]
        set left [expr {[dict get $dev side] eq "bot" ? $lim - ($d0 + $e) : ($d1 - $e) - $lim}]
        if {$left < [rule licon.1] - 1e-6} {return 0}
    }
    return 1
}

# Strap of a stack, relative to its anchor: the link x and per run its
# contact x's, licon.1 + licon.2 apart across the run's share of the
# column (strap_shares), the strap enclosing the end ones by li.5.
proc lasso::strap_of {col} {
    lassign [strap_shares $col] shares link
    set pitch [expr {[rule licon.1] + [rule licon.2]}]
    set contacts {}
    foreach share $shares run [col_runs $col] {
        lassign $share a b
        if {$a > $b + 1e-6} {error "place: no room for a contact of [lindex $run 0] between its neighbours' on one strap"}
        set n [expr {int(floor(($b - $a) / $pitch + 1e-6)) + 1}]
        set d [expr {$n > 1 ? floor(($b - $a) / ($n - 1) / [t grid] + 1e-6) * [t grid] : 0}]
        set cs {}
        for {set i 0} {$i < $n} {incr i} {lappend cs [expr {$a + $i * $d}]}
        lappend contacts $cs
    }
    return [dict create contacts $contacts link $link]
}

# Where each run's contacts may lie, {{a b} ...}, and the link x: the link
# as far past the last stripe as the column's diffusion margin (diff.2/2)
# reaches; the first run from the first stripe, the last to li.3 short of
# the link.  Runs share the stretch between their gates at its middle, each
# pad poly.2/2 short of it; a run with one gate between two others takes its
# contact on that gate, its neighbours' pads poly.2 from it.  The first run
# reaches left for at least two contacts (nothing lies left of it); the link
# moves right until the last run holds one.
proc lasso::strap_shares {col} {
    set gates [dict get $col gates]
    set runs [col_runs $col]
    set sides [col_sides $col]
    set first [tcl::mathfunc::min {*}[lmap s $sides {lindex [dict get $col $s xs] 0}]]
    set last [tcl::mathfunc::max {*}[lmap s $sides {lindex [dict get $col $s xs] end}]]
    set link [expr {$last + [t stripe_ext] + ([rule diff.2] - [rule li.1] - [rule li.3]) / 2.0}]
    set sep [expr {[rule licon.1] / 2.0 + [rule licon.8a] + [rule poly.2] / 2.0}]
    set m [llength $runs]
    set shares {}
    for {set k 0} {$k < $m} {incr k} {
        lassign [lindex $runs $k] net f0 f1
        set a [expr {$k ? ([lindex $gates $f0-1] + [lindex $gates $f0]) / 2.0 + $sep : $first}]
        set b [expr {$k < $m - 1 ? ([lindex $gates $f1] + [lindex $gates $f1+1]) / 2.0 - $sep : [strap_end $link]}]
        lappend shares [list $a $b]
    }
    for {set k 1} {$k < $m - 1} {incr k} {
        lassign [lindex $shares $k] a b
        if {$a <= $b + 1e-6} continue
        set g [lindex $gates [lindex $runs $k 1]]
        lset shares $k [list $g $g]
        lset shares $k-1 1 [expr {min([lindex $shares $k-1 1], $g - 2 * $sep)}]
        lset shares $k+1 0 [expr {max([lindex $shares $k+1 0], $g + 2 * $sep)}]
    }
    set pitch [expr {[rule licon.1] + [rule licon.2]}]
    lset shares 0 0 [expr {min([lindex $shares 0 0], [lindex $shares 0 1] - $pitch)}]
    lassign [lindex $shares end] a b
    if {$a > $b} {
        set link [expr {$link + $a - $b}]
        lset shares end 1 $a
    }
    return [list $shares $link]
}

# The last contact x a strap may hold before a link at x (li.3 between them).
proc lasso::strap_end {link} {
    return [expr {$link - [rule li.1] / 2.0 - [rule li.3] - [rule li.5] - [rule licon.1] / 2.0}]
}

# Groups whose bars are strapped: the runs of one stack column with room on
# all its devices, one net crossing it and leaving to the right (the link is
# past the column's last stripe), no group going on right of the column (the
# link lies there; a group from the left runs its bar on to the gates there,
# as the damage twin of dls_nor2 with MNT on A has it).  Sets
# col strap 0/1; a column of several runs must be strapped (its inner runs
# have no end to take a contact).
proc lasso::mark_straps {cell cols groups} {
    set out {}
    set idx 0
    foreach col $cols {
        set strap 0
        if {[groups_within $groups $idx]} {set strap [strappable $cell $col]}
        if {!$strap && [llength [col_runs $col]] > 1} {
            error "plan: [dict get $cell name]'s column [join [dict get $col roles] /] has gates of several nets but no room for their straps"
        }
        if {$strap} {check_link $cell $cols $idx}
        dict set col strap $strap
        lappend out $col
        incr idx
    }
    return $out
}

# Whether a group reaches a strapped column.
proc lasso::group_strapped {g cols} {
    foreach col [lrange $cols [dict get $g first] [dict get $g last]] {
        if {[dict get $col strap]} {return 1}
    }
    return 0
}

# Whether every group reaching column idx ends there.
proc lasso::groups_within {groups idx} {
    foreach g $groups {
        lassign [list [dict get $g first] [dict get $g last]] f l
        if {$f <= $idx && $l > $idx} {return 0}
    }
    return 1
}

proc lasso::strappable {cell col} {
    if {[llength [crossing_nets $col]] != 1} {return 0}
    foreach role [dict get $col roles] {
        if {![strap_room [dict get $cell devices $role]]} {return 0}
    }
    return 1
}

# The link joins the crossing net at the right end: nothing left of the
# column may use it.
proc lasso::check_link {cell cols idx} {
    set net [strap_drain $cell [lindex $cols $idx]]
    for {set i 0} {$i < $idx} {incr i} {
        foreach role [dict get [lindex $cols $i] roles] {
            set dev [dict get $cell devices $role]
            if {$net in [list [dict get $dev d] [dict get $dev g] [dict get $dev s]]} {
                error "plan: [dict get $cell name] uses $net left of the strapped stack that drives it"
            }
        }
    }
}

# Routes: net -> {band layer}.  Gate nets route on li1 at their bar; the net
# a stack crosses on li1 in the middle band (jn, the lower joiner, for a
# strapped stack); other nets with more than one terminal on met1 on the
# side of the stack whose stripes they leave from, beside it (high, low).
# A side with two such nets (a DLS gate's series stack at two fingers:
# s1 |A| n2 |A| s1 |B| Y |B| s1) routes the one that stays within the
# column over its diffusion (dp, dn), the other beside it.
proc lasso::plan_routes {cell cols groups} {
    set routes [dict create]
    foreach g $groups {
        dict set routes [dict get $g net] [list [dict get $g band] li]
    }
    set terms {}
    foreach col $cols {
        lappend terms {*}[dict get $col gnets]
        foreach side [col_sides $col] {lappend terms {*}[dict get $col $side nets]}
    }
    foreach col $cols {
        if {[dict get $col kind] ne "stack"} continue
        foreach net [crossing_nets $col] {
            if {![dict exists $routes $net]} {
                dict set routes $net [list [expr {[dict get $col strap] ? "jn" : "mid"}] li]
            }
        }
        set own [dict get $col gnets]
        foreach side [col_sides $col] {lappend own {*}[dict get $col $side nets]}
        foreach side {top bot} bands {{high dp} {low dn}} {
            set leaving {}
            set staying {}
            foreach net [lsort -unique [dict get $col $side nets]] {
                set n [llength [lsearch -all $terms $net]]
                if {[is_rail $net] || [dict exists $routes $net] || $n < 2} continue
                if {$n > [llength [lsearch -all $own $net]]} {lappend leaving $net} else {lappend staying $net}
            }
            set nets [concat $leaving $staying]
            if {[llength $nets] > [llength $bands]} {
                error "plan: [dict get $cell name]'s column [join [dict get $col roles] /] has more inner nets on one side than met1 rows ([join $nets {, }])"
            }
            foreach net $nets band $bands {
                if {$net ne ""} {dict set routes $net [list $band m1]}
            }
        }
    }
    return $routes
}

# Bar groups: runs of one gate net and band, adjacent along the row (across
# columns).  The contact sits at the end facing the net's stripes (left when
# there are none: inputs).  A net's gates on one band form one group: a bar
# reaching gates further on would cross others.
proc lasso::plan_groups {cell cols} {
    set devs [dict get $cell devices]
    set groups {}
    set prev {}
    set idx 0
    foreach col $cols {
        set band [column_band $cell $col]
        foreach run [col_runs $col] {
            set key [list [lindex $run 0] $band]
            if {$key eq $prev} {
                set g [lindex $groups end]
                dict set g last $idx
                lset groups end $g
            } else {
                if {$key in [lmap g $groups {list [dict get $g net] [dict get $g band]}]} {
                    error "plan: [dict get $cell name] has gates of [lindex $key 0] apart, its bar would cross other gates"
                }
                lappend groups [dict create net [lindex $key 0] band $band first $idx last $idx]
            }
            set prev $key
        }
        incr idx
    }
    set out {}
    foreach g $groups {
        set net [dict get $g net]
        set side left
        set idx 0
        foreach col $cols {
            foreach role [dict get $col roles] {
                set dev [dict get $devs $role]
                if {$net in [list [dict get $dev d] [dict get $dev s]] && $idx > [dict get $g last]} {
                    set side right
                }
                if {$net in [list [dict get $dev d] [dict get $dev s]] && $idx < [dict get $g first]} {
                    set side left
                }
            }
            incr idx
        }
        dict set g side $side
        lappend out $g
    }
    return $out
}

# The li1 of each diffusion stripe of a column, and where it lands: a list
# of {x net y0 y1 mcon_band side} (x from the anchor, mcon_band "" if none),
# each side's stripes left to right, top first.
proc lasso::column_stripes {cell col routes} {
    set half [expr {[rule li.1] / 2.0}]
    set cross [crossing_nets $col]
    set strap [dict get $col strap]
    set out {}
    foreach side [col_sides $col] {
        set other [dict get {top bot bot top} $side]
        set dev [dict get $cell devices [lindex [dict get $col $side roles] 0]]
        lassign [device_y $dev] d0 d1
        set first [first_crossing $col $side]
        foreach x [dict get $col $side xs] net [dict get $col $side nets] {
            set y0 [expr {$d0 - 0.02}]
            set y1 [expr {$d1 + 0.02}]
            set mcon ""
            if {$net eq "VPWR"} {
                set y1 [t cell_h]
            } elseif {$net eq "VGND"} {
                set y0 0.0
            } elseif {$net in $cross} {
                # li1 runs through the middle band to the other device's
                # stripe below or above it, or (strapped) to the joiner on its side
                if {!$strap && [stripe_at $col $other $x] ne $net} {
                    error "plan: [dict get $cell name] crosses its stack on $net between stripes apart, which takes a strap"
                }
                if {$side eq "top"} {
                    set y0 [expr {[band_y [expr {$strap ? "jp" : "mid"}]] - $half}]
                } else {
                    set y1 [expr {[band_y [expr {$strap ? "jn" : "mid"}]] + $half}]
                }
            } elseif {[dict exists $routes $net]} {
                lassign [dict get $routes $net] band layer
                set ry [band_y $band]
                set y0 [expr {min($y0, $ry - $half)}]
                set y1 [expr {max($y1, $ry + $half)}]
                if {$layer eq "m1"} {set mcon $band}
            }
            if {$strap && $net ni $cross} {
                # another net stops short of the joiner (or strap) on its side
                set lim [contact_limit $side 0 [expr {$x > $first}]]
                if {$side eq "top"} {set y0 [expr {max($y0, $lim)}]} else {set y1 [expr {min($y1, $lim)}]}
            }
            lappend out [list $x $net $y0 $y1 $mcon $side]
        }
    }
    return $out
}

# The net of a side's stripe at x ("" if none there).
proc lasso::stripe_at {col side x} {
    foreach n [dict get $col $side nets] sx [dict get $col $side xs] {
        if {abs($sx - $x) < 1e-6} {return $n}
    }
    return ""
}

# The net a strapped stack crosses.
proc lasso::strap_drain {cell col} {
    return [lindex [crossing_nets $col] 0]
}

proc lasso::crosses {y0 y1 band} {
    set y [band_y $band]
    set h [expr {[rule li.1] / 2.0 + [rule li.3]}]
    return [expr {$y0 < $y + $h - 1e-6 && $y1 > $y - $h + 1e-6}]
}

# Profile of an item: list of {key x0 x1 net} relative to its anchor.
# Keys: diff_top diff_bot li_<band> poly_<band> m1_<band>.
proc lasso::column_profile {cell col routes band} {
    set gs [dict get $col gates]
    set ext [t stripe_ext]
    set hl [expr {[rule li.1] / 2.0}]
    set hm [expr {[rule mcon.1] / 2.0 + [rule m1.5]}]
    set hp [expr {[rule poly.1a] / 2.0}]
    set prof {}
    foreach side [col_sides $col] {
        set xs [dict get $col $side xs]
        lappend prof [list diff_$side [expr {[lindex $xs 0] - $ext}] [expr {[lindex $xs end] + $ext}] {}]
    }
    foreach s [column_stripes $cell $col $routes] {
        lassign $s x net y0 y1 mcon
        foreach b [dict keys [t bands]] {
            if {[crosses $y0 $y1 $b]} {
                lappend prof [list li_$b [expr {$x - $hl}] [expr {$x + $hl}] $net]
            }
        }
        if {$mcon ne ""} {
            lappend prof [list m1_$mcon [expr {$x - $hm}] [expr {$x + $hm}] $net]
        }
    }
    foreach run [col_runs $col] {
        lassign $run net f0 f1
        lappend prof [list poly_$band [expr {[lindex $gs $f0] - $hp}] [expr {[lindex $gs $f1] + $hp}] $net]
    }
    if {[dict get $col strap]} {lappend prof {*}[strap_profile $cell $col]}
    return $prof
}

# A strapped stack's straps (li1 over mid and ms, a poly pad per contact,
# per run) and its joiners (li1 on jn and jp, from each side's first
# stripe of the crossing net to the link).
proc lasso::strap_profile {cell col} {
    set s [strap_of $col]
    set hc [expr {[rule licon.1] / 2.0}]
    set hs [expr {$hc + [rule li.5]}]
    set hp [expr {$hc + [rule licon.8a]}]
    set hl [expr {[rule li.1] / 2.0}]
    set drain [strap_drain $cell $col]
    set link [dict get $s link]
    set out {}
    foreach run [col_runs $col] cs [dict get $s contacts] {
        set gate [lindex $run 0]
        foreach b {mid ms} {
            lappend out [list li_$b [expr {[lindex $cs 0] - $hs}] [expr {[lindex $cs end] + $hs}] $gate]
        }
        foreach c $cs {lappend out [list poly_mid [expr {$c - $hp}] [expr {$c + $hp}] $gate]}
    }
    foreach side [col_sides $col] b {jp jn} {
        lappend out [list li_$b [expr {[first_crossing $col $side] - $hl}] [expr {$link + $hl}] $drain]
    }
    # the link: the joiners meet through mid and ms
    foreach b {mid ms} {
        lappend out [list li_$b [expr {$link - $hl}] [expr {$link + $hl}] $drain]
    }
    foreach w [source_pads $cell $col] {
        lassign $w net x0 y0 x1 y1
        foreach b [dict keys [t bands]] {
            if {[crosses $y0 $y1 $b]} {lappend out [list li_$b $x0 $x1 $net]}
        }
    }
    return $out
}

# Diffusion contacts of a strapped stack, cut back where they would reach
# the strap's rows (contact_limit).  A cut contact of another net than the
# drain takes a pad of li1 widened by li.5 (source_pads), unless a stripe
# beside it is another such contact: two pads would come closer than li.3,
# so both are cut li.5 further and their li1 encloses their ends instead.
# Returns {x side net y0 y1 cut pad} per stripe and device: the contact's
# extent, whether it was cut and whether it takes a pad (x relative to the
# anchor).
proc lasso::strap_contacts {cell col} {
    set drain [strap_drain $cell $col]
    set e [rule licon.5c]
    set out {}
    foreach side [col_sides $col] {
        set dev [dict get $cell devices [lindex [dict get $col $side roles] 0]]
        lassign [device_y $dev] d0 d1
        set first [first_crossing $col $side]
        set row {}
        foreach x [dict get $col $side xs] net [dict get $col $side nets] {
            set lim [contact_limit $side [expr {$net eq $drain}] [expr {$x > $first}]]
            if {$side eq "bot"} {
                set c [list [expr {$d0 + $e}] [expr {min($d1 - $e, $lim)}]]
            } else {
                set c [list [expr {max($d0 + $e, $lim)}] [expr {$d1 - $e}]]
            }
            set cut [expr {[lindex $c 1] - [lindex $c 0] < $d1 - $d0 - 2 * $e - 1e-6}]
            lappend row [list $x $side $net {*}$c [expr {$cut && $net ne $drain}]]
        }
        set i 0
        foreach r $row {
            lassign $r x side net c0 c1 pad
            set beside [lmap j [list [expr {$i - 1}] [expr {$i + 1}]] {lindex $row $j 5}]
            if {$pad && 1 in $beside} {
                set pad 0
                if {$side eq "bot"} {set c1 [expr {$c1 - [rule li.5]}]} else {set c0 [expr {$c0 + [rule li.5]}]}
            }
            if {$c1 - $c0 < [rule licon.1] - 1e-6} {
                error "place: [join [dict get $col $side roles] /] is too narrow for its strapped stack: a contact of $net is cut below licon.1"
            }
            lappend out [list $x $side $net $c0 $c1 [expr {$c1 - $c0 < $d1 - $d0 - 2 * $e - 1e-6}] $pad]
            incr i
        }
    }
    return $out
}

# li1 over each cut contact that takes a pad, widened by li.5 each side: the
# cut end of the contact has no li.5 of li1 beyond it.  {net x0 y0 x1 y1},
# relative.
proc lasso::source_pads {cell col} {
    set h [expr {[rule licon.1] / 2.0 + [rule li.5]}]
    set out {}
    foreach c [strap_contacts $cell $col] {
        lassign $c x side net y0 y1 cut pad
        if {$pad} {lappend out [list $net [expr {$x - $h}] $y0 [expr {$x + $h}] $y1]}
    }
    return $out
}

proc lasso::contact_profile {net band} {
    set h [expr {[rule licon.1] / 2.0 + [rule li.5]}]
    return [list [list li_$band -$h $h $net] [list poly_$band -$h $h $net]]
}

proc lasso::spacing_of {key} {
    switch -glob $key {
        diff_* {return [rule diff.2]}
        li_*   {return [rule li.3]}
        poly_* {return [rule poly.2]}
        m1_*   {return [rule m1.2]}
    }
}

proc lasso::margin_of {key} {
    return [expr {[spacing_of $key] / 2.0}]
}

# Smallest anchor at or after $min so that the item keeps its spacing to
# everything placed so far (placed: list of {key x0 x1 net} in cell coordinates).
proc lasso::fit_anchor {prof placed min} {
    set x $min
    foreach e $prof {
        lassign $e key a b net
        set need [expr {[margin_of $key] - $a}]
        if {$need > $x} {set x $need}
        foreach p $placed {
            lassign $p pkey pa pb pnet
            if {$pkey ne $key || ($net ne "" && $net eq $pnet)} continue
            set need [expr {$pb + [spacing_of $key] - $a}]
            if {$need > $x} {set x $need}
        }
    }
    return [snap_up $x]
}

proc lasso::snap_up {x} {
    set g [t grid]
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

proc lasso::shift_profile {prof dx} {
    return [lmap e $prof {lassign $e k a b n; list $k [expr {$a + $dx}] [expr {$b + $dx}] $n}]
}

# Smallest track x whose 0.17 landing fits within [a, b]; "" if none.
proc lasso::track_in {a b} {
    set h [expr {[rule mcon.1] / 2.0}]
    set p [t track_pitch_x]
    set x0 [t track_x0]
    set k [expr {int(ceil(($a + $h - $x0) / $p - 1e-6))}]
    set t [expr {$x0 + $k * $p}]
    if {$t + $h <= $b + 1e-6} {return $t}
    return ""
}

# Largest track x whose 0.17 landing fits within [a, b]; "" if none.
proc lasso::track_last {a b} {
    set h [expr {[rule mcon.1] / 2.0}]
    set p [t track_pitch_x]
    set x0 [t track_x0]
    set t [expr {$x0 + int(floor(($b - $h - $x0) / $p + 1e-6)) * $p}]
    if {$t - $h >= $a - 1e-6} {return $t}
    return ""
}


# Place every item and return the geometry model.
proc lasso::place_cell {cell} {
    set cols [plan_columns $cell]
    set groups [plan_groups $cell $cols]
    set cols [mark_straps $cell $cols $groups]
    set routes [plan_routes $cell $cols $groups]
    set pins [dict get $cell spec pins]
    # items in order: {contact group} or {column idx}; a strapped bar has its
    # contacts along it, not at an end, and so has a group reaching it
    set ends [lmap g $groups {expr {[group_strapped $g $cols] ? [continue] : $g}}]
    set items {}
    set idx 0
    foreach col $cols {
        foreach g $ends {
            if {[dict get $g first] == $idx && [dict get $g side] eq "left"} {lappend items [list contact $g]}
        }
        lappend items [list column $idx]
        foreach g $ends {
            if {[dict get $g last] == $idx && [dict get $g side] eq "right"} {lappend items [list contact $g]}
        }
        incr idx
    }
    # the last item holding a terminal of each output pin's route
    set last_item [dict create]
    set n 0
    foreach item $items {
        foreach net [item_nets $cell $cols $item] {dict set last_item $net $n}
        incr n
    }
    set placed {}
    set anchor 0.0
    set model [dict create columns {} contacts {} pins {} routes $routes]
    set n 0
    foreach item $items {
        lassign $item kind what
        if {$kind eq "column"} {
            set col [lindex $cols $what]
            set band [column_band $cell $col]
            set prof [column_profile $cell $col $routes $band]
            set anchor [fit_anchor $prof $placed $anchor]
            if {[dict get $col strap]} {
                lassign [strap_anchor $cell $col $anchor $pins] anchor landed
                dict set model pins [dict merge [dict get $model pins] $landed]
            }
            dict set col x $anchor
            dict set col band $band
            dict lappend model columns $col
            if {[dict get $col strap]} {
                set model [place_strap $model $col]
            }
        } else {
            set net [dict get $what net]
            set band [dict get $what band]
            set prof [contact_profile $net $band]
            set anchor [fit_anchor $prof $placed $anchor]
            if {[dict exists $pins $net] && [dict get $pins $net] eq "input"} {
                # the pad must hold a track landing
                set h [lindex $prof 0 2]
                set t [track_in [expr {$anchor - $h}] [expr {$anchor + $h + [t track_pitch_x]}]]
                set anchor [snap_up [expr {max($anchor, $t - $h + [rule mcon.1] / 2.0)}]]
                dict set model pins $net [list $t [band_y $band]]
            }
            dict lappend model contacts [dict create net $net band $band x $anchor pad 1]
        }
        lappend placed {*}[shift_profile $prof $anchor]
        # an output route ending here gets a track landing, extending it if need be
        foreach net [dict keys $last_item] {
            if {[dict get $last_item $net] != $n || ![dict exists $pins $net]} continue
            if {[dict get $pins $net] ne "output"} continue
            lassign [dict get $routes $net] band layer
            lassign [route_span $placed $net $band] a b
            # a strapped stack's drain lands nearest its link, where both joiners meet
            set t [expr {$band eq "jn" ? [track_last $a $b] : [track_in $a $b]}]
            if {$t eq ""} {
                set t [track_in $a [expr {$b + [t track_pitch_x]}]]
                set h [expr {[rule mcon.1] / 2.0}]
                lappend placed [list li_$band [expr {$t - $h}] [expr {$t + $h}] $net]
            }
            dict set model pins $net [list $t [band_y $band]]
        }
        incr n
    }
    dict set model placed $placed
    dict set model width [cell_width $placed]
    return $model
}

# A placed strapped column's contacts into the model (their li1 is the
# strap, no pad of their own).
proc lasso::place_strap {model col} {
    set x [dict get $col x]
    foreach run [col_runs $col] cs [dict get [strap_of $col] contacts] {
        foreach c $cs {
            dict lappend model contacts [dict create net [lindex $run 0] band mid x [expr {$x + $c}] pad 0]
        }
    }
    return $model
}

# The anchor of a strapped column at or right of x, on the grid, at which
# each input on its straps has a track crossing (strap_pins), and those
# pins: {anchor {net {x y} ...}}.
proc lasso::strap_anchor {cell col x pins} {
    for {set k 0} {$k * [t grid] < [t track_pitch_x]} {incr k} {
        set a [snap_up [expr {$x + $k * [t grid]}]]
        set landed [strap_pins $col $a $pins]
        if {"" ni [dict values $landed]} {return [list $a $landed]}
    }
    error "place: [dict get $cell name] has no anchor for [join [dict get $col roles] /] at which every input of its straps lands on a track"
}

# Each input's pin on its strap at anchor x: the track crossing nearest the
# strap's middle, the landing (mcon.1 square) within the strap, li.5 beyond
# the end contacts; {} for an input with no track there.
proc lasso::strap_pins {col x pins} {
    set e [expr {[rule li.5] + ([rule licon.1] - [rule mcon.1]) / 2.0}]
    set out {}
    foreach run [col_runs $col] cs [dict get [strap_of $col] contacts] {
        set net [lindex $run 0]
        if {![dict exists $pins $net] || [dict get $pins $net] ne "input"} continue
        set t [track_near [expr {$x + [lindex $cs 0] - $e}] [expr {$x + [lindex $cs end] + $e}]]
        dict set out $net [expr {$t eq "" ? "" : [list $t [band_y mid]]}]
    }
    return $out
}

# The track x in [a, b] nearest their middle; "" if none.
proc lasso::track_near {a b} {
    set p [t track_pitch_x]
    set x0 [t track_x0]
    set k [expr {round((($a + $b) / 2.0 - $x0) / $p)}]
    foreach d {0 -1 1} {
        set t [expr {$x0 + ($k + $d) * $p}]
        if {$t >= $a - 1e-6 && $t <= $b + 1e-6} {return $t}
    }
    return ""
}
# Nets an item has terminals of (stripes or contact).
proc lasso::item_nets {cell cols item} {
    lassign $item kind what
    if {$kind eq "contact"} {return [list [dict get $what net]]}
    set nets {}
    foreach role [dict get [lindex $cols $what] roles] {
        set dev [dict get $cell devices $role]
        lappend nets [dict get $dev d] [dict get $dev s]
    }
    return [lsort -unique $nets]
}

proc lasso::route_span {placed net band} {
    set a 1e9
    set b -1e9
    foreach p $placed {
        lassign $p key x0 x1 pnet
        if {$pnet ne $net || ![string match *_$band $key] || [string match poly_* $key]} continue
        set a [expr {min($a, $x0)}]
        set b [expr {max($b, $x1)}]
    }
    return [list $a $b]
}

proc lasso::cell_width {placed} {
    set right 0.0
    foreach p $placed {
        lassign $p key x0 x1
        set right [expr {max($right, $x1 + [margin_of $key])}]
    }
    set s [t site_w]
    return [expr {int(ceil($right / $s - 1e-6)) * $s}]
}

# Rectangle helper: {layer x0 y0 x1 y1} in um.
proc lasso::rect {layer x0 y0 x1 y1} {
    return [list $layer $x0 $y0 $x1 $y1]
}

proc lasso::rect_c {layer x y hx hy} {
    return [rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}


# Devices of a placed model, one per side of a column (a gencell holding its
# devices' fingers): list of dicts role (the roles, joined) type w l nf side
# x y (centre).  Devices sharing a diffusion share type and w (check_diffusions).
proc lasso::model_devices {cell model} {
    set out {}
    foreach col [dict get $model columns] {
        foreach side [col_sides $col] {
            set s [dict get $col $side]
            set dev [dict get $cell devices [lindex [dict get $s roles] 0]]
            lassign [device_y $dev] y0 y1
            set xs [dict get $s xs]
            dict set dev role [join [dict get $s roles] /]
            dict set dev nf [dict get $s n]
            dict set dev x [expr {[dict get $col x] + ([lindex $xs 0] + [lindex $xs end]) / 2.0}]
            dict set dev y [expr {($y0 + $y1) / 2.0}]
            lappend out $dev
        }
    }
    return $out
}

# Every drawn rectangle of a placed model except the devices themselves.
proc lasso::model_shapes {cell model} {
    set hl [expr {[rule li.1] / 2.0}]
    set hc [expr {[rule licon.1] / 2.0}]
    set hp [expr {[rule poly.1a] / 2.0}]
    set hr [expr {[t route_w] / 2.0}]
    set out {}
    set routes [dict get $model routes]
    set bars [dict create]
    # cut-back contacts first: erasing a contact takes the li1 over it
    foreach col [dict get $model columns] {
        if {[dict get $col strap]} {lappend out {*}[contact_cuts $cell $col]}
    }
    foreach col [dict get $model columns] {
        set x0 [dict get $col x]
        set band [dict get $col band]
        set by [band_y $band]
        if {[dict get $col strap]} {lappend out {*}[strap_shapes $cell $col]}
        foreach s [column_stripes $cell $col $routes] {
            lassign $s x net y0 y1 mcon
            set x [expr {$x0 + $x}]
            lappend out [rect locali [expr {$x - $hl}] $y0 [expr {$x + $hl}] $y1]
            if {$mcon ne ""} {lappend out [rect_c viali $x [band_y $mcon] $hc $hc]}
        }
        # each gate from the diffusions over it to its bar
        set f 0
        foreach g [dict get $col gates] net [dict get $col gnets] {
            set g [expr {$x0 + $g}]
            foreach side [col_sides $col] {
                set s [dict get $col $side]
                if {$f < [dict get $s o] || $f >= [dict get $s o] + [dict get $s n]} continue
                lassign [device_y [dict get $cell devices [lindex [dict get $s roles] 0]]] d0 d1
                if {$by > $d1} {
                    lappend out [rect poly [expr {$g - $hp}] $d1 [expr {$g + $hp}] [expr {$by + $hp}]]
                } else {
                    lappend out [rect poly [expr {$g - $hp}] [expr {$by - $hp}] [expr {$g + $hp}] $d0]
                }
            }
            dict lappend bars [list $net $band] $g
            incr f
        }
    }
    foreach c [dict get $model contacts] {
        set x [dict get $c x]
        set y [band_y [dict get $c band]]
        lappend out [rect_c polycont $x $y $hc $hc]
        lappend out [rect_c poly $x $y [expr {$hc + [rule licon.8a]}] [expr {$hc + [rule licon.8]}]]
        if {[dict get $c pad]} {lappend out [rect_c locali $x $y [expr {$hc + [rule li.5]}] $hl]}
        dict lappend bars [list [dict get $c net] [dict get $c band]] $x
    }
    dict for {key xs} $bars {
        lassign [bar_span [lindex $key 1]] y0 y1
        set xs [lsort -real $xs]
        lappend out [rect poly [expr {[lindex $xs 0] - $hp}] $y0 [expr {[lindex $xs end] + $hp}] $y1]
    }
    dict for {net route} $routes {
        lassign $route band layer
        set y [band_y $band]
        lassign [route_span [dict get $model placed] $net $band] a b
        if {$layer eq "li"} {
            # a strapped net's route is as tall as its strap, so route, strap and link leave no notch
            set top [expr {$band eq "mid" && [is_strapped $model $net] ? [band_y ms] : $y}]
            lappend out [rect locali $a [expr {$y - $hl}] $b [expr {$top + $hl}]]
        } else {
            lappend out [rect metal1 $a [expr {$y - $hr}] $b [expr {$y + $hr}]]
        }
    }
    return $out
}

proc lasso::is_strapped {model net} {
    foreach col [dict get $model columns] {
        if {[dict get $col strap] && $net in [dict get $col gnets]} {return 1}
    }
    return 0
}

# Vertical extent of a bar: in the middle band as tall as poly.4 from the
# diffusion rows allows (a third of the poly's resistance along it of a bar
# only as tall as the contact pad); elsewhere as tall as the contact pad, so
# pad, bar and gates leave no notch.
proc lasso::bar_span {band} {
    if {$band eq "mid"} {
        return [list [expr {[t ndiff_top] + [rule poly.4]}] [expr {[t pdiff_bot] - [rule poly.4]}]]
    }
    set y [band_y $band]
    set hb [expr {[rule licon.1] / 2.0 + [rule licon.8]}]
    return [list [expr {$y - $hb}] [expr {$y + $hb}]]
}

# A strapped column's straps, joiners, link and widened source pads.
proc lasso::strap_shapes {cell col} {
    set x0 [dict get $col x]
    set hl [expr {[rule li.1] / 2.0}]
    set out {}
    foreach e [strap_profile $cell $col] {
        lassign $e key a b
        switch $key {
            li_mid {lappend out [rect locali [expr {$x0 + $a}] [expr {[band_y mid] - $hl}] [expr {$x0 + $b}] [expr {[band_y ms] + $hl}]]}
            li_jn - li_jp {
                set y [band_y [string range $key 3 end]]
                lappend out [rect locali [expr {$x0 + $a}] [expr {$y - $hl}] [expr {$x0 + $b}] [expr {$y + $hl}]]
            }
        }
    }
    set link [expr {$x0 + [dict get [strap_of $col] link]}]
    lappend out [rect locali [expr {$link - $hl}] [expr {[band_y jn] - $hl}] [expr {$link + $hl}] [expr {[band_y jp] + $hl}]]
    foreach w [source_pads $cell $col] {
        lassign $w net a y0 b y1
        lappend out [rect locali [expr {$x0 + $a}] $y0 [expr {$x0 + $b}] $y1]
    }
    return $out
}

# The cut part of each cut contact: contact and the li1 gencell lays over
# it (li.5 beyond its end) erased, diffusion painted back.
proc lasso::contact_cuts {cell col} {
    set hc [expr {[rule licon.1] / 2.0}]
    set e [expr {[rule li.5] - [rule licon.5c]}]
    set out {}
    foreach c [strap_contacts $cell $col] {
        lassign $c x side net y0 y1 cut
        if {!$cut} continue
        set x [expr {[dict get $col x] + $x}]
        lassign [device_y [dict get $cell devices [lindex [dict get $col $side roles] 0]]] d0 d1
        set diff [expr {$side eq "bot" ? "ndiff" : "pdiff"}]
        if {$side eq "bot"} {
            lappend out [rect [list -${diff}c -locali] [expr {$x - $hc}] $y1 [expr {$x + $hc}] [expr {$d1 + $e}]] \
                        [rect $diff [expr {$x - $hc}] $y1 [expr {$x + $hc}] $d1]
        } else {
            lappend out [rect [list -${diff}c -locali] [expr {$x - $hc}] [expr {$d0 - $e}] [expr {$x + $hc}] $y0] \
                        [rect $diff [expr {$x - $hc}] $d0 [expr {$x + $hc}] $y0]
        }
    }
    return $out
}

# A point on li1 for each inner net (not a pin, not a rail), on its first
# stripe at the device's centre, where the net is labelled so extracted
# netlists and benches can name it.
proc lasso::model_inner_points {cell model} {
    set pins [dict get $cell spec pins]
    set out [dict create]
    foreach dev [model_devices $cell $model] col [model_strips $model] {
        lassign $col x s
        foreach net [dict get $s nets] sx [dict get $s xs] {
            if {[is_rail $net] || [dict exists $pins $net] || [dict exists $out $net]} continue
            dict set out $net [list [expr {$x + $sx}] [dict get $dev y]]
        }
    }
    return $out
}

# {anchor strip} of each column side, in model_devices' order.
proc lasso::model_strips {model} {
    set out {}
    foreach col [dict get $model columns] {
        foreach side [col_sides $col] {lappend out [list [dict get $col x] [dict get $col $side]]}
    }
    return $out
}
