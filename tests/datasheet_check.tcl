# A datasheet page's figures against what they are drawn from (issue 53):
#   tclsh tests/datasheet_check.tcl liberty PAGE.md LIBDIR
#     every figure the page takes from the Liberty: area, pin capacitances,
#     the arcs' delays, transitions and energies per corner, load and edge,
#     leakage per state, a DLS cell's output levels; against LIBDIR's
#     libraries (lib/, the committed ones, themselves re-simulated by
#     arc_resim).  Read apart from the writer (gen/datasheet.tcl): each entry
#     is found by the page's own words (corner, load, input transition,
#     column heading, state), never by the writer's table positions.  One
#     RESULT line, check datasheet_liberty.
#   tclsh tests/datasheet_check.tcl case CASES.tsv ROOT
#     the case c-datasheet-figures: each row's figure, read from the page
#     ROOT/<datasheet>, within the row's tolerance of the value simulated
#     outside the project; one RESULT line per row, check
#     case_datasheet_figures_<row>.
#   tclsh tests/datasheet_check.tcl limits PAGE.md LIBDIR DIR
#     damage: per kind of figure, a copy of PAGE with its first figure of that
#     kind 1.05 times its tolerance above and below the Liberty's (must
#     fail, naming it) and 0.95 times (must pass); one line per plant.
#   tclsh tests/datasheet_check.tcl stale SRC DST NAME
#     a copy of a page or report with the last digit of its first table
#     figure one up (damage of the *_current checks); prints PLANTED.
#   tclsh tests/datasheet_check.tcl writer SRC DST ROOT
#     the issue's writer bug planted in a copy of gen/datasheet.tcl.
#   tclsh tests/datasheet_check.tcl names case CASES.tsv | names limits
#     the lines `case` and `limits` owe, CELL:CHECK (limits: :CHECK), for
#     tests/run_check.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen files.tcl]
source [file join [file dirname $here] gen libparse.tcl]

# the kinds of figure a page takes from the Liberty, each with its tolerance
namespace eval ds {
    variable kinds {delay transition energy capacitance leakage area level}
}

# ---- tolerances --------------------------------------------------------------------
# A figure matches its Liberty value within half a unit of the last digit the
# page states for its kind: delays, transitions and energies three
# significant digits (0.05% to 0.5% of the value); capacitances and
# leakages the Liberty's own four significant digits; the area to 0.01 um2;
# output levels to 0.1 mV.  A swapped edge, a factor of 2, another load,
# corner or input transition lies far outside.
proc ds::digits {kind} {
    return [dict get {delay 3 transition 3 energy 3 capacitance 4 leakage 4} $kind]
}

proc ds::tolerance {kind x} {
    switch -- $kind {
        area {return 0.005}
        level {return 0.00005}
    }
    if {$x == 0} {return 0.0}
    return [expr {0.5 * 10.0 ** (floor(log10(abs($x))) - ([digits $kind] - 1))}]
}

# ---- the page ----------------------------------------------------------------------
proc ds::cells_of {line} {
    return [lmap c [split [string trim [string trim $line] |] |] {string trim $c}]
}

# A page as blocks in order: {table SECTION SUB FIRSTLINE ROWS} (ROWS: the
# header, then each row after the --- line) and {text SECTION SUB LINE TEXT};
# SECTION the ## heading, SUB the ### one.  Line numbers count from 0.
proc ds::read_page {path} {
    set blocks {}
    set sec ""
    set sub ""
    set rows {}
    set k 0
    foreach line [split [lasso::read_file $path] \n] {
        if {[string match |* $line]} {
            if {![llength $rows]} {set first $k}
            set c [cells_of $line]
            if {[lsort -unique $c] ne "---"} {lappend rows $c}
        } else {
            if {[llength $rows]} {lappend blocks [list table $sec $sub $first $rows]}
            set rows {}
            if {[regexp {^## (.*)$} $line -> sec]} {
                set sub ""
            } elseif {![regexp {^### (.*)$} $line -> sub] && $line ne ""} {
                lappend blocks [list text $sec $sub $k $line]
            }
        }
        incr k
    }
    if {[llength $rows]} {lappend blocks [list table $sec $sub $first $rows]}
    return $blocks
}

proc ds::texts {blocks re} {
    return [lmap b $blocks {expr {[lindex $b 0] eq "text" && [regexp $re [lindex $b 4]] ? $b : [continue]}}]
}

proc ds::tables {blocks sec} {
    return [lmap b $blocks {expr {[lindex $b 0] eq "table" && [string match $sec [lindex $b 1]] ? $b : [continue]}}]
}

# ---- the libraries -----------------------------------------------------------------
# Every library of LIBDIR holding the cell: {family corner} -> {lib cell},
# the family and corner from the library's name (lasso_dls__tt_025C_0v40).
proc ds::libs {libdir name} {
    set out [dict create]
    foreach path [lsort [glob -nocomplain -directory $libdir *.lib]] {
        set text [lasso::read_file $path]
        if {[string first "cell ($name)" $text] < 0} continue
        set lib [liberty::parse $text]
        set lname [lindex [dict get $lib args] 0]
        if {![regexp {^(lasso_dls|lasso)__(.+)_[0-9]+v[0-9]+$} $lname -> prefix corner]} {
            error "datasheet_check: library $lname ($path) is not named PREFIX__CORNER_VOLTAGE"
        }
        set fam [expr {$prefix eq "lasso_dls" ? "dls" : "cmos"}]
        dict set out [list $fam $corner] [list $lib [liberty::child $lib cell $name]]
    }
    if {![dict size $out]} {error "datasheet_check: no library in $libdir holds $name"}
    return $out
}

# The library of a family whose corner the page names by its process alone
# ("C dls tt"): the one such library, else "".
proc ds::lib_at {libs fam proc} {
    set keys [lmap k [dict keys $libs] {expr {[lindex $k 0] eq $fam && [string match ${proc}_* [lindex $k 1]] ? $k : [continue]}}]
    return [expr {[llength $keys] == 1 ? [lindex $keys 0] : ""}]
}

# Units the page states against the library's: time (ms, ns), capacitance
# fF, leakage fW, energy fJ (the library's voltage times its capacitance).
proc ds::lib_unit {lib what} {
    switch -- $what {
        time {return [string trimleft [liberty::attr $lib time_unit] 0123456789.]}
        leakage {return [string trimleft [liberty::attr $lib leakage_power_unit] 0123456789.]}
        capacitance {
            set c [lindex [dict get $lib calls capacitive_load_unit] 0]
            return [expr {[lindex $c 0] == 1 ? [dict get {ff fF pf pF} [string tolower [lindex $c 1]]] : "?"}]
        }
        energy {
            set c [lib_unit $lib capacitance]
            return [expr {[liberty::attr $lib voltage_unit] eq "1V" ? [string map {F J} $c] : "?"}]
        }
    }
}

# The entry of a table group of a timing or internal_power group at an input
# transition and a load, each found by value in the index its template names
# (variable_1 / variable_2), so a table of either order reads right.
proc ds::entry {lib group kind slew load} {
    set t [liberty::child $group $kind]
    set tab [liberty::table $lib $t]
    set tmpl {}
    foreach k {lu_table_template power_lut_template} {
        foreach g [liberty::children $lib $k [lindex [dict get $t args] 0]] {set tmpl $g}
    }
    set at {}
    foreach v {variable_1 variable_2} idx {index_1 index_2} {
        set var [liberty::attr $tmpl $v]
        switch -- $var {
            input_net_transition - input_transition_time {set want $slew}
            total_output_net_capacitance {set want $load}
            default {error "datasheet_check: table variable $var in [dict get $t args]"}
        }
        set pos [lsearch -exact -real [dict get $tab $idx] $want]
        if {$pos < 0} {return ""}
        lappend at $pos
    }
    return [lindex [dict get $tab values] {*}$at]
}

# The group of a kind (timing, internal_power) of the cell's output pins
# related to input p: one, else "".
proc ds::arc_group {cell kind p} {
    set out {}
    foreach pin [liberty::children $cell pin] {
        foreach g [liberty::children $pin $kind] {
            if {[dict exists $g attrs related_pin] && [liberty::attr $g related_pin] eq $p} {lappend out $g}
        }
    }
    return [expr {[llength $out] == 1 ? [lindex $out 0] : ""}]
}

proc ds::arc_pins {cell} {
    set out {}
    foreach pin [liberty::children $cell pin] {
        foreach g [liberty::children $pin timing] {lappend out [liberty::attr $g related_pin]}
    }
    return [lsort -unique $out]
}

# ---- judging -----------------------------------------------------------------------
# ds::fig records each figure judged: {kind where printed liberty tolerance
# line cell}: LINE the page's line, CELL the table cell's index or, in a text
# line, {first last} character indices.  ds::bad: what cannot be judged or is off.
proc ds::judge {kind where printed x line at} {
    variable figs
    variable bad
    if {![string is double -strict $printed]} {
        lappend bad "$where: '$printed' is no number"
        return
    }
    set tol [tolerance $kind $x]
    lappend figs [list $kind $where $printed $x $tol $line $at]
    if {abs($printed - $x) > $tol + 1e-9 * abs($x)} {
        lappend bad [format "%s: %s against the Liberty's %s (%s, tolerance %.3g)" $where $printed $x $kind $tol]
    }
}

proc ds::missing {what} {
    variable bad
    lappend bad $what
}

# The unit in a heading "rise (ms)" against the library's.
proc ds::unit_ok {head lib what} {
    if {![regexp {\(([^)]+)\)$} $head -> u]} {return 0}
    set want [lib_unit $lib $what]
    if {$u ne $want} {missing "column '$head': the library's $what unit is $want"}
    return [expr {$u eq $want}]
}

proc ds::area_figs {blocks libs} {
    set b [lindex [texts $blocks {^Area [-0-9.]+ um2}] 0]
    if {$b eq ""} {return [missing "no area line"]}
    regexp -indices {^Area ([-0-9.]+) um2} [lindex $b 4] -> at
    set areas [lsort -unique -real [lmap lc [dict values $libs] {liberty::attr [lindex $lc 1] area}]]
    if {[llength $areas] != 1} {return [missing "the libraries state areas [join $areas {, }]"]}
    judge area area [string range [lindex $b 4] {*}$at] [lindex $areas 0] [lindex $b 3] $at
}

# Pins table: "C FAMILY PROCESS (fF)" columns, each input's capacitance in
# that library; "-" where the library states none; every pin with a
# capacitance listed.
proc ds::pin_figs {blocks libs} {
    set t [lindex [tables $blocks Pins] 0]
    if {$t eq ""} {return [missing "no pins table"]}
    set rows [lindex $t 4]
    set head [lindex $rows 0]
    set listed [lmap r [lrange $rows 1 end] {lindex $r 0}]
    for {set k 2} {$k < [llength $head]} {incr k} {
        set h [lindex $head $k]
        if {![regexp {^C (\S+) (\S+) \(fF\)$} $h -> fam proc]} {missing "pins column '$h' names no library"; continue}
        set key [lib_at $libs $fam $proc]
        if {$key eq ""} {missing "pins column '$h': no single $fam $proc library"; continue}
        lassign [dict get $libs $key] lib cell
        unit_ok $h $lib capacitance
        foreach pin [liberty::children $cell pin] {
            set p [lindex [dict get $pin args] 0]
            if {[dict exists $pin attrs capacitance] && $p ni $listed} {missing "pin $p ($key) is not listed"}
        }
        set n 0
        foreach r [lrange $rows 1 end] {
            incr n
            set p [lindex $r 0]
            set v [lindex $r $k]
            set pins [liberty::children $cell pin $p]
            set has [expr {[llength $pins] == 1 && [dict exists [lindex $pins 0] attrs capacitance]}]
            if {$v eq "-"} {
                if {$has} {missing "pin $p ($key): '-' where the library states [liberty::attr [lindex $pins 0] capacitance]"}
            } elseif {!$has} {
                missing "pin $p ($key): $v where the library states no capacitance"
            } else {
                judge capacitance "pin $p capacitance ($key)" $v [liberty::attr [lindex $pins 0] capacitance] [expr {[lindex $t 3] + $n + 1}] $k
            }
        }
    }
}

# Timing and energy: the input transition the page states; per arc (a "From
# P" section, or the one arc) the capacitance line and one table: each row a
# corner and load, each column a Liberty table by its heading.
proc ds::timing_figs {blocks libs fam} {
    set columns {rise {timing cell_rise delay} fall {timing cell_fall delay}
                 {rise tr} {timing rise_transition transition} {fall tr} {timing fall_transition transition}
                 {E rise} {internal_power rise_power energy} {E fall} {internal_power fall_power energy}}
    set corners [lsort [lmap k [dict keys $libs] {expr {[lindex $k 0] eq $fam ? [lindex $k 1] : [continue]}}]]
    set arcs [arc_pins [lindex [dict get $libs [list $fam [lindex $corners 0]]] 1]]
    set tbs [tables $blocks {Timing and energy}]
    if {![llength $arcs]} {
        if {[llength $tbs]} {missing "timing tables for a cell without arcs"}
        return
    }
    set tr [lindex [texts $blocks {^Input transition [-0-9.e+]+ \S+ }] 0]
    if {$tr eq ""} {return [missing "no input transition line"]}
    regexp {^Input transition ([-0-9.e+]+) (\S+) } [lindex $tr 4] -> slew unit
    set seen {}
    foreach t $tbs {
        set sub [lindex $t 2]
        if {[regexp {^From (\S+)$} $sub -> p]} {
        } elseif {$sub eq "" && [llength $arcs] == 1} {
            set p [lindex $arcs 0]
        } else {
            missing "a timing table under '$sub' names no arc"
            continue
        }
        lappend seen $p
        arc_table $t $p $libs $fam $corners $columns $slew $unit
        if {[llength $arcs] > 1} {arc_caps $blocks $sub $p $libs $fam $corners}
    }
    foreach p $arcs {
        if {[llength [lsearch -all -exact $seen $p]] != 1} {missing "arc from $p: [llength [lsearch -all -exact $seen $p]] tables"}
    }
}

proc ds::arc_table {t p libs fam corners columns slew unit} {
    set rows [lindex $t 4]
    set head [lindex $rows 0]
    if {[lrange $head 0 1] ne {corner {load (fF)}}} {return [missing "arc from $p: table heading '[join $head {, }]'"]}
    set loads [dict create]
    set n 0
    foreach r [lrange $rows 1 end] {
        incr n
        lassign $r corner load
        set key [list $fam $corner]
        if {![dict exists $libs $key]} {missing "arc from $p: no $fam library at $corner"; continue}
        lassign [dict get $libs $key] lib cell
        if {$unit ne [lib_unit $lib time]} {missing "input transition in $unit: the library's time unit is [lib_unit $lib time]"}
        dict lappend loads $corner $load
        for {set k 2} {$k < [llength $head]} {incr k} {
            set h [lindex $head $k]
            regsub { \([^)]*\)$} $h {} name
            if {![dict exists $columns $name]} {missing "arc from $p: column '$h' is no Liberty table"; continue}
            lassign [dict get $columns $name] gkind table kind
            if {![unit_ok $h $lib [expr {$kind eq "energy" ? "energy" : "time"}]]} continue
            set g [arc_group $cell $gkind $p]
            set where "$corner $load fF from $p $name ($table)"
            set x [expr {$g eq "" ? "" : [entry $lib $g $table $slew $load]}]
            if {$x eq ""} {missing "$where: no entry at $slew $unit, $load fF"; continue}
            judge $kind $where [lindex $r $k] $x [expr {[lindex $t 3] + $n + 1}] $k
        }
    }
    foreach c $corners {
        set l [expr {[dict exists $loads $c] ? [lsort -unique -real [dict get $loads $c]] : {}}]
        if {[llength $l] != 3} {missing "arc from $p at $c: [llength $l] loads, not three"}
    }
}

# "Input capacitance of P: CORNER C fF, ..." under the arc's section: every
# corner of the family.
proc ds::arc_caps {blocks sub p libs fam corners} {
    set b [lindex [lmap b [texts $blocks "^Input capacitance of $p:"] {expr {[lindex $b 2] eq $sub ? $b : [continue]}}] 0]
    if {$b eq ""} {return [missing "no input capacitance line of $p"]}
    set text [lindex $b 4]
    set got {}
    foreach {- c v} [regexp -all -inline -indices {(\S+) ([-0-9.e+]+) fF} $text] {
        set corner [string range $text {*}$c]
        lappend got $corner
        set key [list $fam $corner]
        if {![dict exists $libs $key]} {missing "capacitance of $p: no $fam library at $corner"; continue}
        set pin [liberty::child [lindex [dict get $libs $key] 1] pin $p]
        judge capacitance "pin $p capacitance ($key)" [string range $text {*}$v] [liberty::attr $pin capacitance] [lindex $b 3] $v
    }
    foreach c $corners {
        if {$c ni $got} {missing "capacitance of $p at $c is not stated"}
    }
}

# Leakage: every state of every library holding the cell once ("all": the
# cell_leakage_power of a cell without states).
proc ds::leakage_figs {blocks libs} {
    set t [lindex [tables $blocks Leakage] 0]
    if {$t eq ""} {return [missing "no leakage table"]}
    set rows [lindex $t 4]
    set want {}
    dict for {key lc} $libs {
        lassign $lc lib cell
        set states [lmap s [liberty::children $cell leakage_power] {liberty::attr $s when}]
        foreach s [expr {[llength $states] ? $states : "all"}] {lappend want [list {*}$key $s]}
    }
    set got {}
    set n 0
    foreach r [lrange $rows 1 end] {
        incr n
        lassign $r fam corner state v
        set key [list $fam $corner]
        lappend got [list $fam $corner $state]
        if {![dict exists $libs $key]} {missing "leakage: no $fam library at $corner"; continue}
        lassign [dict get $libs $key] lib cell
        unit_ok [lindex $rows 0 3] $lib leakage
        if {$state eq "all"} {
            set x [liberty::attr $cell cell_leakage_power]
        } else {
            set s [lmap g [liberty::children $cell leakage_power] {expr {[liberty::attr $g when] eq $state ? $g : [continue]}}]
            if {[llength $s] != 1} {missing "leakage ($key) in state $state: [llength $s] in the library"; continue}
            set x [liberty::attr [lindex $s 0] value]
        }
        judge leakage "leakage ($key) $state" $v $x [expr {[lindex $t 3] + $n + 1}] 3
    }
    foreach w $want {
        if {[llength [lsearch -all -exact $got $w]] != 1} {missing "leakage [join $w { }]: listed [llength [lsearch -all -exact $got $w]] times"}
    }
}

# A DLS cell's output levels: the tt library's lasso_voh and lasso_vol.
proc ds::level_figs {blocks libs fam} {
    if {$fam ne "dls"} return
    set b [lindex [texts $blocks {^Output swing VOH}] 0]
    if {$b eq ""} {return [missing "no output swing line"]}
    set key [lib_at $libs dls tt]
    if {$key eq ""} {return [missing "output swing: no single dls tt library"]}
    set cell [lindex [dict get $libs $key] 1]
    foreach lv {VOH VOL} attr {lasso_voh lasso_vol} {
        if {![regexp -indices "$lv (\[-0-9.\]+) V" [lindex $b 4] -> at]} {missing "no $lv on the output swing line"; continue}
        judge level "$lv ($key)" [string range [lindex $b 4] {*}$at] [liberty::attr $cell $attr] [lindex $b 3] $at
    }
}

# Every Liberty figure of a page judged: {name figs bad}.
proc ds::check_page {path libdir} {
    variable figs {}
    variable bad {}
    set blocks [read_page $path]
    set title [lindex [texts $blocks {^# \S+$}] 0]
    if {$title eq ""} {error "datasheet_check: $path has no '# CELL' title"}
    set name [string range [lindex $title 4] 2 end]
    set famline [lindex [texts $blocks {^Family: [a-z]+}] 0]
    if {$famline eq ""} {error "datasheet_check: $path states no family"}
    regexp {^Family: ([a-z]+)} [lindex $famline 4] -> fam
    set libs [libs $libdir $name]
    area_figs $blocks $libs
    pin_figs $blocks $libs
    if {$fam ne "support"} {timing_figs $blocks $libs $fam}
    leakage_figs $blocks $libs
    level_figs $blocks $libs $fam
    return [list $name $figs $bad]
}

proc ds::verdict {name figs bad} {
    set kinds [lsort -unique [lmap f $figs {lindex $f 0}]]
    set worst 0.0
    set at ""
    foreach f $figs {
        lassign $f kind where printed x tol
        set r [expr {$tol > 0 ? abs($printed - $x) / $tol : 0.0}]
        if {$r > $worst} {set worst $r; set at $where}
    }
    set fig [format "%d figures (%s) equal the Liberty's within the page's rounding, worst %.2f of its tolerance%s" \
        [llength $figs] [join $kinds {, }] $worst [expr {$at eq "" ? "" : " ($at)"}]]
    if {![llength $bad]} {return "PASS $name datasheet_liberty $fig"}
    set shown [lrange $bad 0 5]
    if {[llength $bad] > 6} {lappend shown "... [expr {[llength $bad] - 6}] more"}
    return "FAIL $name datasheet_liberty [llength $bad] off: [join $shown {; }]"
}

proc ds::liberty {path libdir} {
    puts "RESULT [verdict {*}[check_page $path $libdir]]"
}

# ---- the case ----------------------------------------------------------------------
# The case's rows: {number page corner load column expected tolerance}.
proc ds::case_rows {cases} {
    set out {}
    set n 0
    foreach line [split [lasso::read_file $cases] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend out [list [incr n] {*}[split $line \t]]
    }
    return $out
}

# Rows: datasheet (relative to ROOT), corner, load (fF), column heading
# (without its unit), expected value (the page's unit), tolerance "P%".  The
# figure is read from the page's one timing table holding that column.
proc ds::case {cases root} {
    foreach row [case_rows $cases] {
        lassign $row n page corner load column want tol
        if {![regexp {^([0-9.]+)%$} $tol -> pct]} {error "datasheet_check: case row $n: tolerance '$tol' (allowed: P%)"}
        set name [file rootname [file tail $page]]
        set got [case_figure [file join $root $page] $corner $load $column]
        set where "row $n, $page $corner $load fF $column"
        if {![string is double -strict $got]} {
            puts "RESULT FAIL $name case_datasheet_figures_$n $where: $got"
            continue
        }
        set err [expr {($got - $want) / $want}]
        set st [expr {abs($got - $want) <= $pct / 100.0 * abs($want) ? "PASS" : "FAIL"}]
        puts [format "RESULT %s %s case_datasheet_figures_%d %s: %s against %s simulated (%+.1f%%, tolerance %s)" \
            $st $name $n $where $got $want [expr {100 * $err}] $tol]
    }
}

# The figure of a page's timing table at a corner, load and column, or why not.
proc ds::case_figure {path corner load column} {
    if {![file exists $path]} {return "no page"}
    set found {}
    foreach t [tables [read_page $path] {Timing and energy}] {
        set rows [lindex $t 4]
        set k [lsearch -exact [lmap h [lindex $rows 0] {regsub { \([^)]*\)$} $h {}}] $column]
        if {$k < 0} continue
        foreach r [lrange $rows 1 end] {
            if {[lindex $r 0] eq $corner && [string is double -strict [lindex $r 1]] && [lindex $r 1] == $load} {lappend found [lindex $r $k]}
        }
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : "[llength $found] figures at that corner, load and column"}]
}

# ---- damage ------------------------------------------------------------------------
# A copy of a page with one figure set to a value, its line rewritten.
proc ds::plant_copy {src dst fig value} {
    lassign $fig kind where printed x tol line at
    set lines [split [lasso::read_file $src] \n]
    set text [lindex $lines $line]
    if {[llength $at] == 2} {
        set text [string replace $text {*}$at $value]
    } else {
        set text "| [join [lreplace [cells_of $text] $at $at $value] { | }] |"
    }
    lasso::write_file $dst [join [lreplace $lines $line $line $text] \n]
}

proc ds::limit_name {kind side how} {
    return damage_datasheet_${kind}_${side}_$how
}

proc ds::names {what args} {
    variable kinds
    switch -- $what {
        case {
            foreach row [case_rows [lindex $args 0]] {
                puts "[file rootname [file tail [lindex $row 1]]]:case_datasheet_figures_[lindex $row 0]"
            }
        }
        limits {
            foreach kind $kinds {
                foreach side {above below} {foreach how {past inside} {puts ":[limit_name $kind $side $how]"}}
            }
        }
        default {error "datasheet_check: names '$what' (allowed: case, limits)"}
    }
}

# Per kind, its first figure whose tolerance is not zero, planted at 1.05
# (past) and 0.95 (inside) times the tolerance above and below the Liberty's:
# past must fail naming that figure alone, inside must pass.
proc ds::limits {path libdir dir} {
    lassign [check_page $path $libdir] name figs bad
    if {[llength $bad]} {error "datasheet_check: $path does not pass as committed: [lindex $bad 0]"}
    foreach kind $ds::kinds {
        set fig [lindex [lmap f $figs {expr {[lindex $f 0] eq $kind && [lindex $f 4] > 0 ? $f : [continue]}}] 0]
        foreach side {above below} sign {1 -1} {
            foreach how {past inside} k {1.05 0.95} {
                set tag [limit_name $kind $side $how]
                if {$fig eq ""} {
                    puts "RESULT FAIL $name $tag: no $kind figure on $path to plant"
                    continue
                }
                lassign $fig - where printed x tol
                set value [format %.8g [expr {$x + $sign * $k * $tol}]]
                set copy [file join $dir $tag.md]
                plant_copy $path $copy $fig $value
                lassign [check_page $copy $libdir] - f2 b2
                set said [verdict $name $f2 $b2]
                set failed [expr {[string match FAIL* $said]}]
                set named [expr {[llength $b2] == 1 && [string match "$where:*" [lindex $b2 0]]}]
                set ok [expr {$how eq "past" ? $failed && $named : !$failed}]
                puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name $tag planted $where $value against the Liberty's $x\
                    ([expr {$sign * $k}] times its tolerance $tol) in a copy; datasheet_liberty says $said"
            }
        }
    }
}

# The last digit of the first figure in a table row (a cell ending in a
# digit after the row's first cell), one up.
proc ds::stale {src dst name} {
    set lines [split [lasso::read_file $src] \n]
    set k 0
    foreach line $lines {
        set c [cells_of $line]
        if {[string match |* $line] && [lsort -unique $c] ne "---"} {
            for {set j 1} {$j < [llength $c]} {incr j} {
                set v [lindex $c $j]
                if {[regexp {^-?[0-9.]*[0-9]$} $v]} {
                    set w "[string range $v 0 end-1][expr {([string index $v end] + 1) % 10}]"
                    set new "| [join [lreplace $c $j $j $w] { | }] |"
                    lasso::write_file $dst [join [lreplace $lines $k $k $new] \n]
                    puts "PLANTED $name [file tail $src] line [expr {$k + 1}]: $v made $w in a copy"
                    return
                }
            }
        }
        incr k
    }
    error "datasheet_check: no table figure in $src"
}

# The issue's writer bug in a copy of the writer: cell_fall taken for the
# rise column and cell_rise for the fall column (one word swapped in its list
# of Liberty groups); the copy reads the project's tech, tables and gen from
# ROOT.  Prints PLANTED.
proc ds::writer {src dst root} {
    set text [lasso::read_file $src]
    foreach {from to} [list {$tim cell_rise $tim cell_fall} {$tim cell_fall $tim cell_rise} \
                           {set root [file dirname [file dirname [file normalize [info script]]]]} [list set root $root]] {
        set n [regexp -all ***=$from $text]
        if {$n != 1} {error "datasheet_check: '$from' is in $src $n times, not once: the plant no longer fits the writer"}
        set text [string map [list $from $to] $text]
    }
    lasso::write_file $dst $text
    puts "PLANTED - [file tail $src] taking cell_fall for the rise column and cell_rise for the fall column, in a copy"
}

set verb [lindex $argv 0]
switch -- $verb {
    liberty {ds::liberty {*}[lrange $argv 1 end]}
    case {ds::case {*}[lrange $argv 1 end]}
    limits {ds::limits {*}[lrange $argv 1 end]}
    stale {ds::stale {*}[lrange $argv 1 end]}
    writer {ds::writer {*}[lrange $argv 1 end]}
    names {ds::names {*}[lrange $argv 1 end]}
    default {error "datasheet_check: verb '$verb' (allowed: liberty, case, limits, stale, writer, names)"}
}
