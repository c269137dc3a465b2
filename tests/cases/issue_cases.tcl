# The cases the issues filed (../shared/cases/c-*, copies in tests/fixtures),
# each row with the result lines `make test` makes for it, in the brief's
# checklist form (tests/cases/brief.tcl sources this file): a row whose probe
# fails is a `not built` row of FIGURES.md.

# c-gate-limits: each gate planted just past its limit (must fail) and just
# inside (must pass), each side and kind
foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_capacitance fall_capacitance} {
    part "case c-gate-limits: arc_resim, $t just past and inside, above and below, tt and ss" \
        [list damage damage_entries_limit_${t}_tt] [list damage damage_entries_limit_${t}_ss]
}
foreach f {dls cmos} {
    part "case c-gate-limits: balance_tt, $f, just past and inside, the worse input A, then B, then a fall" \
        {*}[lmap n {a_rise_past b_rise_past fall_past a_rise_inside b_rise_inside fall_inside} {list damage damage_${f}_bal_$n}]
    set where [expr {$f eq "dls" ? {tt_0v35 tt_0v40 tt_0v55 ss_0v35 ss_0v40 ss_0v55} : {tt ss}}]
    foreach l {voh vol} {
        part "case c-gate-limits: function $l, $f, just past at one corner and supply, just inside at all" \
            {*}[lmap w $where {list damage damage_${f}_${l}_past_$w}] [list damage damage_${f}_${l}_inside]
    }
}
foreach r {li poly} {
    part "case c-gate-limits: drc_magic and drc_klayout, $r spacing just past and at the rule" \
        [list damage damage_${r}_spacing_past] [list damage damage_${r}_spacing_inside]
}
part "case c-gate-limits: rails, 1.05 and 0.95 fA" {damage damage_limit_rails_0v40tt} {damage damage_limit_rails_1v80ss}
part "case c-gate-limits: decap, 0.63 and 0.65 fF per site" {damage damage_limit_decap_0v40ss} {damage damage_limit_decap_1v80tt}
part "case c-gate-limits: diode forward 9.9 and 10.1 nA, reverse 0.11 and 0.09 pA" \
    {damage damage_limit_diode_fwd_0v40tt} {damage damage_limit_diode_fwd_1v80ss} \
    {damage damage_limit_diode_rev_0v40ss} {damage damage_limit_diode_rev_1v80tt}
foreach b {block_dls block_cmos} {
    part "case c-gate-limits: block_sta of $b, slack just below and above 0, tt and ss" \
        {*}[lmap k {tt_past tt_inside ss_past ss_inside} {list damage damage_${b}_sta_$k}]
}

# c-liberty-entries: planted entries caught, the committed libraries passing
part "case c-liberty-entries: every planted entry caught, naming the cell and the entry" \
    {*}[lmap n {cap_halved cap_doubled transition_swap delay_swap power_swap power_halved leakage_doubled} {list damage damage_entries_$n}]
part "case c-liberty-entries: the committed libraries unchanged pass" \
    {*}[lmap n {cmos_tt cmos_ss dls_tt dls_ss} {list damage damage_entries_unchanged_$n}]

# c-liberty-function: planted functions and senses caught
part "case c-liberty-function: every planted statement caught, naming the cell" \
    {*}[lmap n {nor2_as_nand2 dls_nand2_as_nor2 buf_inverting inv_positive dls_nor2_b_positive block_dls_nor2_as_nand2} {
        list damage damage_liberty_function_$n}]

# c-lvs-cdl: each planted CDL gets its verdict
part "case c-lvs-cdl: each planted CDL of nand2_1 gets the expected LVS verdict" \
    {*}[lmap n {ports_a_b ports_b_y w_past_up w_inside_up w_past_down w_inside_down l_past_up l_inside_up unchanged} {
        list damage damage_lvs_$n}]

# c-nor2-settled: the committed libraries against the settled start
part "case c-nor2-settled: every row within its tolerance" {check case_nor2_settled -}

# c-hyst-order: hysteresis_tt's least over the inputs, the input just under
# the limit in each order (tests/cases/logic_limits.tcl, the share of the
# output on its gates searched)
part "case c-hyst-order: dls_nand2_1, B just under 50 mV, A untouched: fails naming B" {damage damage_hyst_b_near_limit}
part "case c-hyst-order: dls_nand2_1, A just under 50 mV, B untouched: fails naming A" {damage damage_hyst_a_near_limit}
part "case c-hyst-order: dls_nand2_1, A just over 50 mV: passes, A between 50 and 55 mV" {damage damage_hyst_a_inside}
part "case c-hyst-order: dls_nor2_1, A just under 50 mV, then B: each fails naming its input" \
    {damage damage_hyst_dls_nor2_a_near_limit} {damage damage_hyst_dls_nor2_b_near_limit}

# c-crash-midway: a check that stops part way through its cells fails from there on
part "case c-crash-midway: liberty_function_tt_025C with nor2_1's function unparsable fails nor2_1, nor2_2 and tie_1" \
    {damage damage_midway_function_paren}
part "case c-crash-midway: liberty_function_committed_ss_025C with dls_nand2_2's function !(A&&B) fails it and the cells after" \
    {damage damage_midway_function_committed_and}
part "case c-crash-midway: the support limits with the fourth row's cell one that does not exist fail that row and the rows after" \
    {damage damage_midway_support_limits_cell}
part "case c-crash-midway: each multi-cell gate garbled part way (a bench missing or cut, a factor, a tolerance, a CDL edit, a measurement missing)" \
    {*}[lmap n {support_limits_factor function_bench_missing function_bench_cut nor2_settled_tolerance kitcmp_drive_cut lvs_cdl_edit
                entries_resim_missing} {
        list damage damage_midway_$n}]

# c-gate-limits-2: the gates c-gate-limits left planted far past their limit
# or on one side only, each just past (must fail) and just inside (must pass)
foreach s {over under} {
    part "case c-gate-limits-2: ext_caps, a net $s the C-only total by 1.01 and 0.99 times the 1% limit" \
        [list damage damage_rccap_${s}_past] [list damage damage_rccap_${s}_inside]
}
part "case c-gate-limits-2: skew, a transition failing 10 mV past and short of the 400 mV ceiling, rise and fall" \
    {*}[lmap n {rise_past rise_inside fall_past fall_inside} {list damage damage_skew_ceiling_$n}]
part "case c-gate-limits-2: skew, dls_nand2_1's B rise failing with no offset and A passing, at ss only" \
    {damage damage_skew_b_rise_past_ss} {damage damage_skew_b_rise_inside_ss}
foreach r {high low} {
    part "case c-gate-limits-2: inner, a node 1.06 and 1.04 VDD beyond the $r rail at one corner" \
        [list damage damage_dls_inner_${r}_past] [list damage damage_dls_inner_${r}_inside]
}
foreach f {dls cmos} {
    part "case c-gate-limits-2: function, $f, the slowest switch at 1.05 and 0.95 times hold/5" \
        [list damage damage_${f}_switch_past] [list damage damage_${f}_switch_inside]
}
foreach s {right top} {
    part "case c-gate-limits-2: lef_layout, a pin rect 5 nm past its li1 shape's $s edge and one touching it" \
        [list damage damage_lef_pin_edge_${s}_past] [list damage damage_lef_pin_edge_${s}_inside]
}
foreach i {period uncertainty derate} {
    part "case c-gate-limits-2: flow_spec, the SDC's $i 1.0002 and 1.00005 times the spec's, tt and ss" \
        {*}[lmap k {past_tt inside_tt past_ss inside_ss} {list damage damage_block_spec_${i}_$k}]
}

# c-datasheet-figures: each row of the case on the committed pages (a line
# per row, named by its number), and the issue's writer, rise and fall
# columns swapped, caught by the case, datasheet_liberty and datasheet_current
set n 0
foreach line [split [lasso::read_file [file join $::root tests fixtures c-datasheet-figures cases.tsv]] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    incr n
    part "case c-datasheet-figures: row $n ([join [lrange [split $line \t] 0 3] {, }]) within its tolerance" \
        [list check case_datasheet_figures_$n [file rootname [file tail [lindex [split $line \t] 0]]]]
}
part "case c-datasheet-figures: the writer with rise and fall swapped fails the case and both datasheet checks" \
    {*}[lmap k {case liberty current} {list damage damage_datasheet_swapped_$k}]
part "case c-datasheet-figures: reports/dls.md and reports/cmos.md equal what the build regenerates" \
    {check report_current dls} {check report_current cmos} {damage damage_report_stale} {damage damage_datasheet_stale}
part "case c-datasheet-figures: each kind of datasheet figure planted just past (fails) and inside (passes) its tolerance" \
    {*}[concat {*}[lmap k {delay transition energy capacitance leakage area level} {
        lmap v {above_past above_inside below_past below_inside} {list damage damage_datasheet_${k}_$v}}]]

# c-dls-leak-gmin: the committed DLS libraries' leakage against its value
# settled outside the project, a part per row (each row's cell and check as
# tests/leak_cases.tcl names them)
foreach w [exec tclsh [file join $::root tests leak_cases.tcl] wants [file join $::root tests fixtures c-dls-leak-gmin cases.tsv] case_dls_leak_gmin] {
    lassign [split $w :] cell check
    part "case c-dls-leak-gmin: $cell, $check, within its tolerance of the settled value" [list check $check $cell]
}

# c-corners: one cell at a corner of each kind make corners adds writes its
# tables; the tag reader and the characterizer's gates can fail
part "case c-corners: inv_1 at tt_n05C, dls_inv_1 at ff_n05C, dls_nand2_1 at ss_065C characterized" \
    {check char_tt_n05C lasso__inv_1} {check char_ff_n05C lasso__dls_inv_1} {check char_ss_065C lasso__dls_nand2_1}
part "case c-corners: dls_inv_4 at ss_n05C, where ngspice's operating points need the characterizer's order" \
    {check char_ss_n05C lasso__dls_inv_4}
part "case c-corners: the tag reader the issue found and ngspice's default operating point caught, a cell under VOH at its corner has no tables" \
    {damage damage_char_corner_parser} {damage damage_char_source_stepping} {damage damage_char_corner_unusable}
part "case c-corners: settled levels just past and inside VOH and VOL, an operating point just past and inside its settled level" \
    {*}[lmap n {voh_past voh_inside vol_past vol_inside op_past_above op_past_below op_inside_above op_inside_below} {list damage damage_char_$n}]
part "case c-corners: a bad corner tag refused in one line" \
    {*}[lmap t {tt_25C tt_n5C tt_n005C xx_025C tt_025 TT_025C twin} {list check badinput_corner_$t -}]
