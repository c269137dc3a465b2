# Placement: turns a resolved cell into a geometry model (pure Tcl, no Magic).
#
# A cell is a row of columns (plan).  A column holds a top device (pfet, in the
# nwell), a bottom device (nfet) or a stack of both sharing gates.  Each diffusion
# stripe runs li1 vertically to a rail, to its net's horizontal route, or (shared
# drain of a stack) through the middle band.  Gates meet a horizontal poly bar
# with one poly contact at the end facing the rest of the net; a stack with
# room for it straps its bar instead (strap_of): li1 over the bar with
# contacts along it, its drains joined beside the bar.  Items (columns, contacts) are
# placed left to right as close as the per-band spacing allows.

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
# their strap.
proc lasso::device_y {dev} {
    set w [dict get $dev w]
    if {[dict get $dev side] eq "bot"} {
        set floor [expr {[contact_limit bot 0 1] - [rule licon.1] - [rule licon.5c]}]
        set top [expr {min([t ndiff_top], round(($floor + $w) / [t grid]) * [t grid])}]
        return [list [expr {$top - $w}] $top]
    }
    return [list [t pdiff_bot] [expr {[t pdiff_bot] + $w}]]
}

# Columns of the plan, each a dict: kind roles gate side-devices nf.
proc lasso::plan_columns {cell} {
    set devs [dict get $cell devices]
    set cols {}
    foreach entry [dict get $cell spec plan] {
        set roles [lrange $entry 1 end]
        set col [dict create kind [lindex $entry 0] roles $roles]
        set gates {}
        set nfs {}
        foreach role $roles {
            set dev [dict get $devs $role]
            dict set col [dict get $dev side] $role
            lappend gates [dict get $dev g]
            lappend nfs [dict get $dev nf]
        }
        if {[llength [lsort -unique $gates]] != 1 || [llength [lsort -unique $nfs]] != 1} {
            error "plan: stack [join $roles /] of [dict get $cell name] needs one gate net and one nf"
        }
        dict set col gate [lindex $gates 0]
        dict set col nf [lindex $nfs 0]
        lappend cols $col
    }
    return $cols
}

# Net of stripe i of a device: even stripes are the source.
proc lasso::stripe_net {dev i} {
    return [dict get $dev [expr {$i % 2 ? "d" : "s"}]]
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
# 48 ohm/sq).  A stack instead lays li1 over its bar (bands mid and ms) with
# a poly contact every licon.1 + licon.2 along it, so every gate sits beside
# a contact.  The bar's band must then be free of the shared drain: the nfet
# drains join on li1 one track below the strap (jn), the pfet drains one
# track above it (jp), and the two joiners meet just past the column's last
# stripe (the link), where the strap stops li.3 short.  Diffusion contacts
# are cut back clear of those rows, the sources' (rails crossing the
# joiners' rows) li.3 short of the joiners, as the kit's large cells do.

# y where a strapped stack's diffusion contact on a side must stop (bot: its
# top, top: its bottom): a drain inside its joiner by li.5; a source under
# a joiner (every one right of the first drain) li.3 clear of the joiner,
# the first source li.3 clear of the strap.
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

# Strap of a stack, relative to its anchor: the link x, as far past the
# last stripe as the column's diffusion margin (diff.2/2) reaches, and the
# contact x's, licon.1 + licon.2 apart, from the first stripe to li.3 short
# of the link (the strap enclosing the end ones by li.5), at least two.
proc lasso::strap_of {nf} {
    set xs [stripe_offsets $nf]
    set link [expr {[lindex $xs end] + [t stripe_ext] + ([rule diff.2] - [rule li.1] - [rule li.3]) / 2.0}]
    set last [expr {$link - [rule li.1] / 2.0 - [rule li.3] - [rule li.5] - [rule licon.1] / 2.0}]
    set pitch [expr {[rule licon.1] + [rule licon.2]}]
    set first [expr {min([lindex $xs 0], $last - $pitch)}]
    set n [expr {int(floor(($last - $first) / $pitch + 1e-6)) + 1}]
    set g [t grid]
    set d [expr {floor(($last - $first) / ($n - 1) / $g + 1e-6) * $g}]
    set cs {}
    for {set k 0} {$k < $n} {incr k} {lappend cs [expr {$first + $k * $d}]}
    return [dict create contacts $cs link $link]
}

# Groups whose bar is strapped: one stack column with room on both devices
# and a drain net that leaves to the right (the link is past the column's
# last stripe).  Sets col strap 0/1.
proc lasso::mark_straps {cell cols groups} {
    set out {}
    set idx 0
    foreach col $cols {
        set strap 0
        foreach g $groups {
            if {[dict get $g first] == $idx && [dict get $g last] == $idx} {
                set strap [strappable $cell $col]
            }
        }
        if {$strap} {check_link $cell $cols $idx}
        dict set col strap $strap
        lappend out $col
        incr idx
    }
    return $out
}

proc lasso::strappable {cell col} {
    if {[dict get $col kind] ne "stack"} {return 0}
    # odd stripes the shared drain, even ones the two sources
    set top [dict get $cell devices [dict get $col top]]
    set bot [dict get $cell devices [dict get $col bot]]
    foreach i {0 1} {
        if {([stripe_net $top $i] eq [stripe_net $bot $i]) != $i} {return 0}
    }
    foreach side {top bot} {
        if {![strap_room [dict get $cell devices [dict get $col $side]]]} {return 0}
    }
    return 1
}

# The link joins the drains at the right end: nothing left of the column may
# use its drain net.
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

# Routes: net -> {band layer}.  Gate nets route on li1 at their bar; shared
# drains of stacks on li1 in the middle band (jn, the lower joiner, for a
# strapped stack); other nets on met1 on the side of the stack whose stripes
# they leave from.
proc lasso::plan_routes {cell cols groups} {
    set devs [dict get $cell devices]
    set routes [dict create]
    foreach g $groups {
        dict set routes [dict get $g net] [list [dict get $g band] li]
    }
    foreach col $cols {
        if {[dict get $col kind] ne "stack"} continue
        set top [dict get $devs [dict get $col top]]
        set bot [dict get $devs [dict get $col bot]]
        for {set i 0} {$i <= [dict get $col nf]} {incr i} {
            set nt [stripe_net $top $i]
            set nb [stripe_net $bot $i]
            if {$nt eq $nb} {
                if {![dict exists $routes $nt]} {
                    dict set routes $nt [list [expr {[dict get $col strap] ? "jn" : "mid"}] li]
                }
                continue
            }
            foreach {net band} [list $nt high $nb low] {
                if {[is_rail $net] || [dict exists $routes $net]} continue
                dict set routes $net [list $band m1]
            }
        }
    }
    return $routes
}

# Bar groups: runs of adjacent columns with one gate net and band.  The contact
# sits at the end facing the net's stripes (left when there are none: inputs).
proc lasso::plan_groups {cell cols} {
    set devs [dict get $cell devices]
    set groups {}
    set prev {}
    set idx 0
    foreach col $cols {
        set key [list [dict get $col gate] [column_band $cell $col]]
        if {$key eq $prev} {
            set g [lindex $groups end]
            dict set g last $idx
            lset groups end $g
        } else {
            lappend groups [dict create net [lindex $key 0] band [lindex $key 1] first $idx last $idx]
        }
        set prev $key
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

# Vertical li1 span of stripe i of a column, and where it lands.
# Returns a list of {net y0 y1 mcon_band} per stripe (mcon_band "" if none).
proc lasso::column_stripes {cell col routes} {
    set devs [dict get $cell devices]
    set half [expr {[rule li.1] / 2.0}]
    set out {}
    for {set i 0} {$i <= [dict get $col nf]} {incr i} {
        set spans {}
        foreach side {top bot} {
            if {![dict exists $col $side]} continue
            set dev [dict get $devs [dict get $col $side]]
            set net [stripe_net $dev $i]
            lassign [device_y $dev] d0 d1
            set y0 [expr {$d0 - 0.02}]
            set y1 [expr {$d1 + 0.02}]
            set mcon ""
            if {$net eq "VPWR"} {
                set y1 [t cell_h]
            } elseif {$net eq "VGND"} {
                set y0 0.0
            } elseif {[dict get $col kind] eq "stack" && $net eq [stripe_net [dict get $devs [dict get $col [expr {$side eq "top" ? "bot" : "top"}]]] $i]} {
                # shared drain: li1 runs through the middle band to the other
                # device, or (strapped) to the joiner on its side
                if {$side eq "top"} {
                    set y0 [expr {[band_y [expr {[dict get $col strap] ? "jp" : "mid"}]] - $half}]
                } else {
                    set y1 [expr {[band_y [expr {[dict get $col strap] ? "jn" : "mid"}]] + $half}]
                }
            } elseif {[dict exists $routes $net]} {
                lassign [dict get $routes $net] band layer
                set ry [band_y $band]
                set y0 [expr {min($y0, $ry - $half)}]
                set y1 [expr {max($y1, $ry + $half)}]
                if {$layer eq "m1"} {set mcon $band}
            }
            if {[dict get $col strap] && $net ne [strap_drain $cell $col]} {
                # a source stops short of the joiner (or strap) on its side
                set lim [contact_limit $side 0 [expr {$i > 0}]]
                if {$side eq "top"} {set y0 [expr {max($y0, $lim)}]} else {set y1 [expr {min($y1, $lim)}]}
            }
            lappend spans [list $net $y0 $y1 $mcon $side]
        }
        lappend out $spans
    }
    return $out
}

# The shared drain net of a stack (its first odd stripe).
proc lasso::strap_drain {cell col} {
    return [stripe_net [dict get $cell devices [dict get $col top]] 1]
}

proc lasso::crosses {y0 y1 band} {
    set y [band_y $band]
    set h [expr {[rule li.1] / 2.0 + [rule li.3]}]
    return [expr {$y0 < $y + $h - 1e-6 && $y1 > $y - $h + 1e-6}]
}

# Profile of an item: list of {key x0 x1 net} relative to its anchor.
# Keys: diff_top diff_bot li_<band> poly_<band> m1_<band>.
proc lasso::column_profile {cell col routes band} {
    set devs [dict get $cell devices]
    set nf [dict get $col nf]
    set xs [stripe_offsets $nf]
    set gs [gate_offsets $nf]
    set ext [t stripe_ext]
    set hl [expr {[rule li.1] / 2.0}]
    set hm [expr {[rule mcon.1] / 2.0 + [rule m1.5]}]
    set hp [expr {[rule poly.1a] / 2.0}]
    set prof {}
    foreach side {top bot} {
        if {[dict exists $col $side]} {
            lappend prof [list diff_$side [expr {-$ext}] [expr {[lindex $xs end] + $ext}] {}]
        }
    }
    foreach x $xs spans [column_stripes $cell $col $routes] {
        foreach span $spans {
            lassign $span net y0 y1 mcon
            foreach b [dict keys [t bands]] {
                if {[crosses $y0 $y1 $b]} {
                    lappend prof [list li_$b [expr {$x - $hl}] [expr {$x + $hl}] $net]
                }
            }
            if {$mcon ne ""} {
                lappend prof [list m1_$mcon [expr {$x - $hm}] [expr {$x + $hm}] $net]
            }
        }
    }
    set gate [dict get $col gate]
    lappend prof [list poly_$band [expr {[lindex $gs 0] - $hp}] [expr {[lindex $gs end] + $hp}] $gate]
    if {[dict get $col strap]} {lappend prof {*}[strap_profile $cell $col]}
    return $prof
}

# A strapped stack's strap (li1 over mid and ms, a poly pad per contact) and
# its drain joiners (li1 on jn and jp, from the first drain to the link).
proc lasso::strap_profile {cell col} {
    set s [strap_of [dict get $col nf]]
    set cs [dict get $s contacts]
    set gate [dict get $col gate]
    set hc [expr {[rule licon.1] / 2.0}]
    set hs [expr {$hc + [rule li.5]}]
    set hp [expr {$hc + [rule licon.8a]}]
    set out {}
    foreach b {mid ms} {
        lappend out [list li_$b [expr {[lindex $cs 0] - $hs}] [expr {[lindex $cs end] + $hs}] $gate]
    }
    foreach c $cs {lappend out [list poly_mid [expr {$c - $hp}] [expr {$c + $hp}] $gate]}
    set hl [expr {[rule li.1] / 2.0}]
    set x0 [expr {[lindex [stripe_offsets [dict get $col nf]] 1] - $hl}]
    set link [dict get $s link]
    foreach b {jn jp} {
        lappend out [list li_$b $x0 [expr {$link + $hl}] [strap_drain $cell $col]]
    }
    # the link: the joiners meet through mid and ms
    foreach b {mid ms} {
        lappend out [list li_$b [expr {$link - $hl}] [expr {$link + $hl}] [strap_drain $cell $col]]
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
# the strap's rows (contact_limit).  Returns {x side net y0 y1 cut} per
# stripe and device: the contact's extent and whether it was cut (x
# relative to the anchor).
proc lasso::strap_contacts {cell col} {
    set drain [strap_drain $cell $col]
    set e [rule licon.5c]
    set out {}
    for {set i 0} {$i <= [dict get $col nf]} {incr i} {
        set x [lindex [stripe_offsets [dict get $col nf]] $i]
        foreach side {top bot} {
            set dev [dict get $cell devices [dict get $col $side]]
            set net [stripe_net $dev $i]
            lassign [device_y $dev] d0 d1
            set lim [contact_limit $side [expr {$net eq $drain}] [expr {$i > 0}]]
            if {$side eq "bot"} {
                set c1 [expr {min($d1 - $e, $lim)}]
                lappend out [list $x $side $net [expr {$d0 + $e}] $c1 [expr {$c1 < $d1 - $e - 1e-6}]]
            } else {
                set c0 [expr {max($d0 + $e, $lim)}]
                lappend out [list $x $side $net $c0 [expr {$d1 - $e}] [expr {$c0 > $d0 + $e + 1e-6}]]
            }
        }
    }
    return $out
}

# li1 over each cut source contact widened by li.5 each side: the cut end of
# the contact has no li.5 of li1 beyond it.  {net x0 y0 x1 y1}, relative.
proc lasso::source_pads {cell col} {
    set h [expr {[rule licon.1] / 2.0 + [rule li.5]}]
    set out {}
    foreach c [strap_contacts $cell $col] {
        lassign $c x side net y0 y1 cut
        if {!$cut || $net eq [strap_drain $cell $col]} continue
        lappend out [list $net [expr {$x - $h}] $y0 [expr {$x + $h}] $y1]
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
    set devs [dict get $cell devices]
    set cols [plan_columns $cell]
    set groups [plan_groups $cell $cols]
    set cols [mark_straps $cell $cols $groups]
    set routes [plan_routes $cell $cols $groups]
    set pins [dict get $cell spec pins]
    # items in order: {contact group} or {column idx}; a strapped bar has its
    # contacts along it, not at an end
    set items {}
    set idx 0
    foreach col $cols {
        set ends [expr {[dict get $col strap] ? {} : $groups}]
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
            dict set col x $anchor
            dict set col band $band
            dict lappend model columns $col
            if {[dict get $col strap]} {
                set model [place_strap $model $col $pins]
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

# A placed strapped column's contacts into the model (their li1 is the strap,
# no pad of their own), and an input pin on the strap's track crossing
# nearest its middle.
proc lasso::place_strap {model col pins} {
    set x [dict get $col x]
    set net [dict get $col gate]
    set cs [lmap c [dict get [strap_of [dict get $col nf]] contacts] {expr {$x + $c}}]
    foreach c $cs {
        dict lappend model contacts [dict create net $net band mid x $c pad 0]
    }
    if {[dict exists $pins $net] && [dict get $pins $net] eq "input"} {
        # the landing (mcon.1 square) within the strap, li.5 beyond the end contacts
        set e [expr {[rule li.5] + ([rule licon.1] - [rule mcon.1]) / 2.0}]
        set t [track_near [expr {[lindex $cs 0] - $e}] [expr {[lindex $cs end] + $e}]]
        dict set model pins $net [list $t [band_y mid]]
    }
    return $model
}

# The track x in [a, b] nearest their middle.
proc lasso::track_near {a b} {
    set p [t track_pitch_x]
    set x0 [t track_x0]
    set k [expr {round((($a + $b) / 2.0 - $x0) / $p)}]
    foreach d {0 -1 1} {
        set t [expr {$x0 + ($k + $d) * $p}]
        if {$t >= $a - 1e-6 && $t <= $b + 1e-6} {return $t}
    }
    error "place: no track between [format %.3f $a] and [format %.3f $b]"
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

# Devices of a placed model: list of dicts role type w l nf x y (centre).
proc lasso::model_devices {cell model} {
    set out {}
    foreach col [dict get $model columns] {
        set span [lindex [stripe_offsets [dict get $col nf]] end]
        foreach side {top bot} {
            if {![dict exists $col $side]} continue
            set role [dict get $col $side]
            set dev [dict get $cell devices $role]
            lassign [device_y $dev] y0 y1
            dict set dev role $role
            dict set dev x [expr {[dict get $col x] + $span / 2.0}]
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
        foreach x [stripe_offsets [dict get $col nf]] spans [column_stripes $cell $col $routes] {
            set x [expr {$x0 + $x}]
            foreach span $spans {
                lassign $span net y0 y1 mcon
                lappend out [rect locali [expr {$x - $hl}] $y0 [expr {$x + $hl}] $y1]
                if {$mcon ne ""} {lappend out [rect_c viali $x [band_y $mcon] $hc $hc]}
            }
        }
        foreach g [gate_offsets [dict get $col nf]] {
            set g [expr {$x0 + $g}]
            foreach side {top bot} {
                if {![dict exists $col $side]} continue
                lassign [device_y [dict get $cell devices [dict get $col $side]]] d0 d1
                if {$by > $d1} {
                    lappend out [rect poly [expr {$g - $hp}] $d1 [expr {$g + $hp}] [expr {$by + $hp}]]
                } else {
                    lappend out [rect poly [expr {$g - $hp}] [expr {$by - $hp}] [expr {$g + $hp}] $d0]
                }
            }
            dict lappend bars [list [dict get $col gate] $band] $g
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
        set key [expr {$layer eq "li" ? "li_$band" : "m1_$band"}]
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
        if {[dict get $col strap] && [dict get $col gate] eq $net} {return 1}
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

# A strapped column's strap, drain joiners, link and widened source pads.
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
    set link [expr {$x0 + [dict get [strap_of [dict get $col nf]] link]}]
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
        lassign [device_y [dict get $cell devices [dict get $col $side]]] d0 d1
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
    foreach dev [model_devices $cell $model] {
        set col {}
        foreach c [dict get $model columns] {
            if {[dict get $dev role] in [dict get $c roles]} {set col $c}
        }
        set xs [stripe_offsets [dict get $dev nf]]
        for {set i 0} {$i < [llength $xs]} {incr i} {
            set net [stripe_net $dev $i]
            if {[is_rail $net] || [dict exists $pins $net] || [dict exists $out $net]} continue
            dict set out $net [list [expr {[dict get $col x] + [lindex $xs $i]}] [dict get $dev y]]
        }
    }
    return $out
}
