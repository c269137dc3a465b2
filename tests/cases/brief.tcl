# The brief (../shared/brief.md) as a checklist: one row per part of it that
# must exist, each with the probe that shows it built in a run of `make test`
# (sim/brief.tcl).  FIGURES.md lists every part whose probe fails, "not
# built", beside the figures a measurement misses.
#
#   kinds CLASS {CHECK ...}   the checks every cell of a class must pass
#                             (row: every cell; dls, cmos: logic cells of a
#                             family; fill, tap, tie, decap, diode: support)
#   part TEXT PROBE...        a part and its probes, each a list; all must hold:
#     {cell NAME}             NAME's macro in the run's LEF and a PASS line of
#                             every check of its classes
#     {check CHECK WHO}       a PASS line of CHECK for WHO: a name, "-" (any),
#                             or "every CLASS" (each cell of the class in the
#                             LEF, at least one)
#     {damage NAME}           the planted fault's damage line is a PASS
#     {target NAME}           a make target NAME is defined (Makefile, mk/*.mk)
#     {timing MINUTES FILE}   the whole run a timing report (FILE, from
#                             tests/timing_report.sh) gives, on 2 cores,
#                             within MINUTES
#     {text FILE PATTERN}     the committed FILE holds PATTERN

kinds row   {drc_magic drc_klayout lvs height width rails nwell areaid_sc pins xor_kit
             ext_caps lef_layout verilog datasheet_figures_current}
kinds dls   {function_0v40tt function_0v40ss function_0v35tt function_0v35ss function_0v55tt
             function_0v55ss hysteresis_tt inner_tt inner_ss balance_tt skew_tt skew_ss arc_resim_tt_025C arc_resim_ss_025C}
kinds cmos  {function_1v80tt function_1v80ss balance_tt arc_resim_tt_025C arc_resim_ss_025C}
kinds fill  {rails_0v40tt rails_0v40ss rails_1v80tt rails_1v80ss}
kinds tap   {rails_0v40tt rails_0v40ss rails_1v80tt rails_1v80ss}
kinds tie   {function_0v40tt function_0v40ss function_1v80tt function_1v80ss}
kinds decap {decap_0v40tt decap_0v40ss decap_1v80tt decap_1v80ss}
kinds diode {diode_0v40tt diode_0v40ss diode_1v80tt diode_1v80ss}

# ---- first release: 27 cells (and the antenna diode the flow needs) ----------------------
foreach c {dls_inv_1 dls_inv_2 dls_inv_4 dls_inv_8 dls_buf_1 dls_buf_2 dls_buf_4 dls_buf_8
           dls_clkbuf_2 dls_clkbuf_4 dls_clkbuf_8} {
    part "first release, DLS: lasso__$c" [list cell lasso__$c]
}
foreach c {inv_1 inv_2 inv_4 inv_8 inv_16 buf_2 buf_8 buf_16 clkbuf_4 clkbuf_16} {
    part "first release, CMOS reference: lasso__$c" [list cell lasso__$c]
}
foreach c {tap_1 tie_1 fill_1 fill_2 fill_4 decap_4 diode_2} {
    part "first release, support: lasso__$c" [list cell lasso__$c]
}

# ---- next release -------------------------------------------------------------------------
foreach c {dls_nand2_1 dls_nand2_2 dls_nor2_1 dls_nor2_2 dls_dfrtp_1} {
    part "next release, DLS: lasso__$c" [list cell lasso__$c]
}
part "next release: NAND2 and NOR2 sized by the feedback-pair sweep" {check fbsweep lasso__dls_nand2_1} {check fbsweep lasso__dls_nor2_1}
part "next release: make mep fits leakage to aV^b on an extracted DLS ring and reports b/2" {target mep} {check mep -}

# ---- the generator ------------------------------------------------------------------------
part "one call (dls_buf 4) makes a finished, checked cell; inputs type, drive, flavour" {check generator_call -}
part "balance target: the call sizes the output stage until FO4 rise and fall meet it" {check balance_call -}
part "DLS: extracted FO4 rise and fall at 0.40 V, tt, within 25%" {check balance_tt {every dls}}
part "CMOS: the same sizing at 1.80 V within 15%" {check balance_tt {every cmos}}

# ---- views --------------------------------------------------------------------------------
part "views: CDL from the topology table, LVS against it" {check lvs {every row}}
part "views: LEF with the own SITE lasso12t and tracks, committed equals regenerated" {check lef_current lib} {check lef_openroad lib}
part "views: Verilog with specify blocks" {check verilog {every row}}
part "views: a datasheet per cell, its figures the Liberty's and current" {check datasheet_figures_current {every row}} \
    {check datasheet_liberty {every row}} {check datasheet_current {every row}}
foreach lib {lasso_dls__tt_025C_0v40 lasso_dls__ss_025C_0v40 lasso__tt_025C_1v80 lasso__ss_025C_1v80} {
    part "views and CI corners: Liberty $lib from our ngspice runs, current, read by OpenSTA" \
        [list check liberty_current $lib] [list check sta_read $lib]
}
part "corners: the -5 to 65 C sweep from make corners, a part of it run (a -5 C corner of each family, ss 65 C)" \
    {check char_tt_n05C lasso__inv_1} {check char_ff_n05C lasso__dls_inv_1} {check char_ss_065C lasso__dls_nand2_1}
# the sweep's one library not made (README, make corners): its stopping cell
# is probed at that corner, which no run of make test characterizes
part "corners: the DLS library at ss, -5 C (make corners stops on dls_nand2_1 there, its levels moved by the solver's floor)" \
    {target corners} {check char_ss_n05C lasso__dls_nand2_1}

# ---- template invariants ------------------------------------------------------------------
part "template: 12 tracks of 0.34 um, 4.08 um high" {check height {every row}}
part "template: a whole number of 0.46 um sites wide" {check width {every row}}
part "template: met1 rails 0.48 um wide" {check rails {every row}}
part "template: pins on li1 at track crossings" {check pins {every row}}
part "template: the nwell edge at one fixed y" {check nwell {every row}}
part "template: every row cell carries areaid.standardc" {check areaid_sc {every row}}
part "template: taps are separate cells, every cell clean between taps" {check drc_magic abut_tapped} {check drc_klayout abut_tapped}

# ---- what CI must run ----------------------------------------------------------------------
part "CI: Magic full DRC and the kit deck clean on each cell" {check drc_magic {every row}} {check drc_klayout {every row}}
foreach a {orient1 orient2 orient3 orient4 random1 random2} {
    part "CI: abutment array abut_$a clean in both decks" [list check drc_magic abut_$a] [list check drc_klayout abut_$a]
}
part "CI: ngspice on the extracted netlist matches the Verilog model at tt and ss, DLS at its stated swing" \
    {check function_0v40tt {every dls}} {check function_0v40ss {every dls}}
part "CI: CMOS cells match the Verilog model at tt and ss" {check function_1v80tt {every cmos}} {check function_1v80ss {every cmos}}
part "CI: cells with no logic get a stated DC test" {check rails_0v40tt {every fill}} {check rails_0v40tt {every tap}} \
    {check decap_0v40tt {every decap}} {check diode_0v40tt {every diode}} {check function_0v40tt {every tie}}
part "CI: one arc per cell re-simulates within 10% of its table" {check arc_resim_tt_025C {every dls}} {check arc_resim_tt_025C {every cmos}}
part "CI: the KLayout XOR finds no cell equal to a kit cell" {check xor_kit {every row}} {damage damage_kit_copy}
foreach b {block_dls block_cmos} {
    part "CI: $b placed and routed by OpenROAD, merged GDS clean in DRC and LVS" \
        [list check block_route $b] [list check block_drc_magic $b] [list check block_drc_klayout $b] [list check block_lvs $b]
    part "CI: $b read by OpenSTA with its parasitics at tt and ss" [list check block_sta_tt $b] [list check block_sta_ss $b]
    part "CI: $b, a critical-path replica, uses every row cell of its family" [list check block_cells $b]
}
part "CI: the whole run within 60 minutes on 2 cores" {timing 60 reports/ci_timing.md}

# ---- what must pass -----------------------------------------------------------------------
part "DLS: a DC sweep both ways shows separate switch points on every cell" {check hysteresis_tt {every dls}}
part "DLS: function holds at 0.35 V and 0.55 V" {check function_0v35tt {every dls}} {check function_0v55tt {every dls}} \
    {check function_0v35ss {every dls}} {check function_0v55ss {every dls}}
part "DLS: the threshold-skew sweep reports the skew at which each transition fails" {check skew_tt {every dls}} {check skew_ss {every dls}}
part "DLS: the internal node voltage at static input is reported" {check inner_tt {every dls}} {check inner_ss {every dls}}
part "DLS: leakage against a two-stack hvt inverter at 0.40 V, the 180 nm figures for comparison only" \
    {check function_0v40tt {every dls}} {text reports/dls.md {paper 8.2}}
part "clock buffers: insertion delay and rise/fall skew against the kit's clkbuf and inv" \
    {check clkcmp_cmos_tt clkcmp} {check clkcmp_dls_tt clkcmp}

# ---- planted damage -----------------------------------------------------------------------
part "damage: a spacing cut below the rule" {damage damage_li_spacing_past} {damage damage_poly_spacing_past}
part "damage: the only contact of a node removed" {damage damage_contact_removed}
part "damage: two inputs of an asymmetric cell swapped, caught by LVS and by the per-input arcs" {damage damage_inputs_swapped} {damage damage_inputs_swapped_arc}
part "damage: an inner node cut" {damage damage_n2_cut} {damage damage_x_cut}
part "damage: a LEF pin moved off its shape" {damage damage_lef_pin_moved}
part "damage: a Liberty delay halved" {damage damage_liberty_delay_halved}
part "damage: the pull-up nfet's gate moved from OUT to IN, caught by LVS and by the hysteresis check" \
    {damage damage_gate_y_to_a} {damage damage_hyst_gate_y_to_a}
part "damage: the internal node of dls_inv_2 cut" {damage damage_n2_cut} {damage damage_func_n2_cut}
part "damage: dls_nor2_1's pull-up nfet gate moved from Y to A, caught by LVS and by the hysteresis check" \
    {damage damage_dls_nor2_gate_y_to_a} {damage damage_hyst_dls_nor2_gate_y_to_a}
part "damage: the internal node n2 of dls_nand2_1 cut, caught by LVS and by the function check" \
    {damage damage_dls_nand2_n2_cut} {damage damage_func_dls_nand2_n2_cut}
part "damage: A and B swapped on dls_nand2_1's series stack, caught by LVS" {damage damage_dls_nand2_inputs_swapped}

# ---- the issues' cases ---------------------------------------------------------------------
# (from the project's root, sim/brief.tcl's `root`: the damage twins read
# copies of this file from elsewhere)
source [file join $::root tests cases issue_cases.tcl]
