# Placement: turns a resolved cell into a geometry model (pure Tcl, no Magic).
#
# A cell is a row of columns (plan).  A column holds a top device (pfet, in the
# nwell), a bottom device (nfet) or a stack of both sharing gates.  Each diffusion
# stripe runs li1 vertically to a rail, to its net's horizontal route, or (shared
# drain of a stack) through the middle band.  Gates meet a horizontal poly bar
# with one poly contact at the end facing the rest of the net.  Items (columns,
# contacts) are placed left to right as close as the per-band spacing allows.

namespace eval lasso {}

proc lasso::band_y {band} {
    return [t bar_${band}_y]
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

# Vertical extent of a device's diffusion.
proc lasso::device_y {dev} {
    set w [dict get $dev w]
    if {[dict get $dev side] eq "bot"} {
        return [list [expr {[t ndiff_top] - $w}] [t ndiff_top]]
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

# Routes: net -> {band layer}.  Gate nets route on li1 at their bar; shared
# drains of stacks on li1 in the middle band; other nets on met1 on the side
# of the stack whose stripes they leave from.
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
                if {![dict exists $routes $nt]} {dict set routes $nt {mid li}}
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
                # shared drain: li1 runs through the middle band to the other device
                if {$side eq "top"} {set y0 [expr {[band_y mid] - $half}]} else {set y1 [expr {[band_y mid] + $half}]}
            } elseif {[dict exists $routes $net]} {
                lassign [dict get $routes $net] band layer
                set ry [band_y $band]
                set y0 [expr {min($y0, $ry - $half)}]
                set y1 [expr {max($y1, $ry + $half)}]
                if {$layer eq "m1"} {set mcon $band}
            }
            lappend spans [list $net $y0 $y1 $mcon $side]
        }
        lappend out $spans
    }
    return $out
}

proc lasso::crosses {y0 y1 band} {
    set y [band_y $band]
    set h [expr {[rule li.1] / 2.0}]
    return [expr {$y0 < $y + $h + [rule li.3] && $y1 > $y - $h - [rule li.3]}]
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
            foreach b {low mid high} {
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
    return $prof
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

# Place every item and return the geometry model.
proc lasso::place_cell {cell} {
    set devs [dict get $cell devices]
    set cols [plan_columns $cell]
    set groups [plan_groups $cell $cols]
    set routes [plan_routes $cell $cols $groups]
    set pins [dict get $cell spec pins]
    # items in order: {contact group} or {column idx}
    set items {}
    set idx 0
    foreach col $cols {
        foreach g $groups {
            if {[dict get $g first] == $idx && [dict get $g side] eq "left"} {lappend items [list contact $g]}
        }
        lappend items [list column $idx]
        foreach g $groups {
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
            dict lappend model contacts [dict create net $net band $band x $anchor group $what]
        }
        lappend placed {*}[shift_profile $prof $anchor]
        # an output route ending here gets a track landing, extending it if need be
        foreach net [dict keys $last_item] {
            if {[dict get $last_item $net] != $n || ![dict exists $pins $net]} continue
            if {[dict get $pins $net] ne "output"} continue
            lassign [dict get $routes $net] band layer
            lassign [route_span $placed $net $band] a b
            set t [track_in $a $b]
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
    foreach col [dict get $model columns] {
        set x0 [dict get $col x]
        set band [dict get $col band]
        set by [band_y $band]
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
        lappend out [rect_c locali $x $y [expr {$hc + [rule li.5]}] $hl]
        dict lappend bars [list [dict get $c net] [dict get $c band]] $x
    }
    # bars as tall as the contact pad, so pad, bar and gates leave no notch
    set hb [expr {$hc + [rule licon.8]}]
    dict for {key xs} $bars {
        set y [band_y [lindex $key 1]]
        set xs [lsort -real $xs]
        lappend out [rect poly [expr {[lindex $xs 0] - $hp}] [expr {$y - $hb}] [expr {[lindex $xs end] + $hp}] [expr {$y + $hb}]]
    }
    dict for {net route} $routes {
        lassign $route band layer
        set y [band_y $band]
        set key [expr {$layer eq "li" ? "li_$band" : "m1_$band"}]
        lassign [route_span [dict get $model placed] $net $band] a b
        if {$layer eq "li"} {
            lappend out [rect locali $a [expr {$y - $hl}] $b [expr {$y + $hl}]]
        } else {
            lappend out [rect metal1 $a [expr {$y - $hr}] $b [expr {$y + $hr}]]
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
