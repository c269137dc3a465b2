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
