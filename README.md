# lasso-leak

A standard-cell library for SkyWater SKY130 (sky130A) and the Magic-Tcl
generator that draws it: dynamic leakage-suppression (DLS) logic for 0.40 V
operation (refs: ISSCC 2015 paper 8.2) and a CMOS reference family at 1.80 V,
on one 12-track template of our own.

## Two commands

On a machine with magic, netgen, klayout, ngspice, openroad, sta, yosys,
iverilog, tclsh and python3 on PATH, `PDK_ROOT` pointing at the open_pdks
install holding sky130A (default `/opt/pdk`) and `FLOW_HOME` at
OpenROAD-flow-scripts' `flow` folder (default `/opt/orfs/flow`; the block
flow reads its sky130hd technology LEF):

    make          # build every cell into build/cells, each checked as it is made
    make test     # run every check; prints one line per check and "N passed, N failed"

`CELLS="lasso__inv_1 lasso__tap_1"` narrows either command: per-cell stages,
characterization (a library of those cells alone, under build/lib_cells) and
the arrays run for those cells; the stages that need the whole library
(Liberty currency and STA, LEF currency and OpenROAD, the clock comparison
unless every clock buffer is named, the Yosys mapping, the blocks) are left
out, said in one line.  `make -jN test` runs N jobs; without `-j` it takes
every core.  Long stages print a line per cell.  `make bench` prints the
seconds to generate and check one cell and the whole set.

## Generator

    bin/lasso dls_inv 2                       # -> build/cells/lasso__dls_inv_2.{mag,gds,lef,cdl,v,check}
    bin/lasso -o DIR inv 4 flavour MP=pfet_01v8_hvt w MN=0.55
    bin/lasso dls_inv 3                       # any drive: lasso__dls_inv_3_v<crc>
    bin/lasso dls_buf 4 balance=0.10 name=my_buf
    bin/lasso -h

or, inside Magic (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):

    source gen/lasso.tcl
    dls_inv 2
    inv 4 flavour {MP pfet_01v8_hvt} w {MN 0.55}
    dls_buf 4 balance 0.10
    lasso::cell fill 2        ;# `fill` is a Magic command of its own

The inputs are the cell type, the drive (fingers of the output stage: any
whole number from 1 for logic cells; widths come from the table row of the
nearest listed drive, and fingers as many per drive as that row has, so a
nor2's series pull-ups keep their row's fingers per drive (tables/cmos.tcl); a buffer's first stage takes the
drive over its stage ratio, at least its minimum), device flavours and widths per role (a flavour
swap keeps the table's width, at most that flavour's widest: an hvt pfet in
place of a 1.61 um pfet_01v8 is drawn 1.52 um), and a balance target.

- **Checked request.**  An unknown cell type, drive, role, flavour or option,
  a W outside the rule or not a plain decimal, a role or option given twice,
  `flavour` or `w` with nothing after it, a bad name or a library cell's name
  for a variant, an hvt pfet over an lvt nfet in one column (hvtp within
  lvtn.9 of lvtn), two widths or flavours among devices sharing one
  diffusion (one gencell: `nand2 1 w MPA=1.00`), a kit other than sky130A in `PDK` (the test passes the
  made-up name `nokit`) or a `PDK_ROOT` without it: one line naming the
  parameter and the allowed values, a non-zero exit, no file written.
- **Variants are named.**  A call with any override (flavour, w, balance, a
  drive the library does not list) makes `lasso__TYPE_DRIVE_v<crc of the
  overrides>`, or the `name` given, never a library cell's name; its CDL
  header states the overrides and the call that makes it again.
- **Balance target.**  `balance=T` sizes the output stage, each step
  redrawn, re-extracted and simulated (FO4 at tt, the family driver), until
  rise and fall differ by at most T.  Levers in turn: DLS first the feedback
  pair (MNT against MPB), then, when that pair can go no further the way
  that helps, the input pair (MPT against MNB); CMOS the pfet against the
  nfet.  A lever sets the ratio of its two widths (widening one, narrowing
  the other once the first is at its widest: the lvt MNT stops at 0.84 um,
  the template's widest elsewhere), by a secant search on ln(rise/fall)
  that finds the slope's sign itself.  A buffer's first stage keeps its
  widths (its fall is the output's rise).  One progress line per iteration;
  after 8 simulations, or once no lever can move on the 0.01 um grid, it
  stops with an error naming the closest point and writes nothing.  The CDL
  records the widths found.  `dls_buf 4 balance=0.10` takes 1 iteration,
  about 15 s on one core.  `make balance` runs the same call (T half the
  family limit) for every library logic cell and writes the widths into the
  tables.
- **Self-check on every call.**  The views (.mag, .gds, .lef, .cdl from the
  table, .v from the table with specify delays from the library's tt Liberty
  when it holds the cell) are written to a scratch folder; Magic full DRC of
  tap | cell | tap, the kit KLayout deck and netgen LVS against the CDL
  (with the CDL's port order against the .v and .lef) run
  there (gen/check.tcl, the same procs the tests use) and print one RESULT
  line each into `NAME.check`; only when all pass do the views move into the
  output folder.  A dls_inv_1 takes about 5 s on one core.
- **A custom cell, finished.**  `make cell TYPE=dls_inv DRIVE=3
  ARGS="flavour MPT=pfet_01v8_hvt MNB=nfet_01v8" [CORNER=tt_025C]` makes the call into
  build/custom: its views, its extraction, its Liberty at CORNER (the cell
  alone, in the family's library file name) with the Verilog's specify
  delays from it, its benches at tt (and the skew tolerance at tt for DLS) and its
  datasheet, a progress line per step.

| file | what it holds |
| --- | --- |
| `tech/template.tcl` | every number: grid, site `lasso12t` (0.46 x 4.08 um), 12 tracks of 0.34 um, rails, nwell edge, bands, and each design rule used, with its rule name |
| `tables/dls.tcl`, `tables/cmos.tcl`, `tables/support.tcl` | topology tables, the single source: devices (role, type, d g s b), sizes per drive (w, nf), the column plan (each side of a column a list of devices in one diffusion) |
| `gen/tables.tcl` | loading the tables and validating a request |
| `gen/files.tcl` | reading and writing a whole file (written beside it and renamed), the one pair every script sources |
| `gen/place.tcl` | placement: columns, bars, routes and the geometry model (pure Tcl) |
| `gen/draw.tcl` | Magic: gencell devices, rectangles, labels, mask hints |
| `gen/support.tcl` | tap, antenna diode and fill cells |
| `gen/cdl.tcl` | CDL from the table, never from the layout |
| `gen/verilog.tcl` | Verilog model from the table, specify delays from a Liberty |
| `gen/check.tcl`, `gen/drc_klayout.sh`, `gen/lvs.sh`, `gen/ports.tcl` | the self-check: Magic DRC between taps and extraction, the kit KLayout deck, netgen LVS and the CDL's port order against the Verilog model and LEF macro |
| `gen/balance.tcl` | the balance target's loop |
| `gen/lasso.tcl` | the entry: `lasso::build`, one command per cell type |

### Template

Cells are 4.08 um high (12 tracks of 0.34 um) and a whole number of 0.46 um
sites wide.  met1 rails of 0.48 um are centred on the top (VPWR) and bottom
(VGND) edges, so rows abut and flip; li1 rails with mcons at every x track lie
under them.  The nwell starts at y = 1.95 um in every cell and overhangs the
sides by 0.18 um.  Pins are li1 at crossings of the 0.46 um x tracks (from
0.23) and 0.34 um y tracks (from 0.17), with no met1 over the landing.  Every
cell carries areaid.standardc (81/4) equal to its boundary.  Implants (nsdm,
psdm) and NPC run across the whole width in fixed bands: NPC covers each band
that holds a poly contact (licon.15 around it), so two cells' NPC merge at a
joint in any orientation instead of facing each other closer than npc.2.

**Tap rule.**  Cells carry no taps; a flow places `lasso__tap_1` as OpenROAD's
`tapcell -distance 27.6 -tapcell_master lasso__tap_1 -endcap_master
lasso__tap_1` (`lib/lasso.tapcell`, from the template's `tap_distance`): a tap
at both ends of every row, every 27.6 um (60 sites) in the rows at the block's
edge and every 55.2 um in the inner rows, staggered against the neighbours
whose wells they share.  Every diffusion then lies within 13.8 um of a tap in
its own well, inside LU.2/LU.3 (15 um), and every row cell (the widest,
dls_clkbuf_8, is 20.70 um) fits between two taps.

### Layout scheme

A cell is a row of columns: a stack (pfets over nfets sharing gates), lone
pfets or lone nfets.  Each side of a column is a list of devices in one
diffusion, drawn as one gencell whose fingers are theirs (drive strength is
fingers), so they share one width and flavour.  Each diffusion stripe runs
li1 vertically to its rail, to its net's horizontal route, or, for the net
a stack crosses, through the middle band.  Gates meet a horizontal poly
bar, in the middle band as tall as poly.4 from the diffusion rows allows,
with one poly contact at the end facing the rest of the net.  Gate nets route on li1 at their bar;
other nets (the DLS inner nodes n1, n2) on met1 on the side of the stack
they leave.  Columns and contacts are packed left to right as close as
the per-band spacing rules allow.  The DLS inverter is
`{stack MPT MNB} {top MPB} {bot MNT}`: the feedback pair sits in its own
columns so the VGND strap of the pull-down pfet and the VPWR strap of the
pull-up nfet cross the nwell edge without crossing each other.  The DLS
two-input gates split the inverter's input pair into a stack of several
devices (below) and keep its feedback columns:
`{stack {MPTA MPTB} {MNBA MNBB}} {top MPB} {bot MNT}`.

**Stacks of several devices.**  The table states the topology: a plan
column `{stack {MPA MPB} {MNA MNB}}` lists each side's devices left to
right, the k-th pfet and k-th nfet (slot k) sharing one gate net, and the
devices' d and s say whether they are in series or parallel.  Each device's
fingers lie side by side (its run), alternating its two nets from the net it
shares with the run before it (the first run from its source, or its drain
when only that lets the next run follow).  So nand2 is VPWR |A| Y |B| VPWR
over VGND |A| s1 |B| Y at drive 1, and at drive 2 VPWR |A| Y |A| VPWR |B| Y
|B| VPWR over s1 |A| VGND |A| s1 |B| Y |B| s1, each input's fingers
together as the kit's nand2_2 has them: an input's gates in one run need
one bar and one strap (mirrored, A B B A, the outer A gates would need a
route across B's strap and over its pin's landing).  A slot is as wide as its longer run;
the shorter side starts flush with the end of slot 0 and its runs follow
side by side, so its gates line up with the other side's (nor2_1: pull-ups
of three fingers each, VPWR |A| s1 |A| VPWR |A| s1 |B| Y |B| s1 |B| Y with the pull-downs
VGND |A| Y |B| VGND under the middle two).  A run of even fingers ends on
the net it started on, so three devices in series take odd fingers (nand3 3,
not nand3 2: the generator says so).  Such a stack is always strapped (below):
each run has its own strap over its own bar, with contacts on the stretch
between its gates and its neighbours' split halfway, each pad poly.2/2
short of the split; a run of one gate between two others (nand3's B) takes
its contact on its gate and pushes its neighbours' pads poly.2 away; the
first run reaches left for two contacts, and the link moves right until the
last run holds one.  Input pins land on the strap's track crossing nearest
its middle, the column moving right on the grid until every input has one.
An inner net on one stripe (nand2_1's s1) keeps its contact and nothing
else; on several (nand2_2's s1) it joins on met1 beside its stack (low band
for nfets, high for pfets), as the DLS n1 and n2 do.  A side with two such
nets (dls_nand2_2's nfets s1 |A| n2 |A| s1 |B| Y |B| s1, where n2 goes on
to MPB; dls_nor2_2's pfets s1 |A| n1 |A| s1 |B| Y |B| s1, n1 going on to
MNT) keeps the one leaving the column beside the stack and joins the other
on met1 over its own diffusion (bands dn 1.19 and dp 2.89: the middle of
the last licon.1 of contact the narrowest device keeps clear of its joiner,
each on a y track).  A pfet sharing its diffusion with other devices sits
as much above pdiff_bot as its drain contact needs above the pfet joiner,
as a narrow nfet sits below ndiff_top (the DLS gates' 0.42 um input pfets
at 2.615-3.035 um); a pfet alone in its diffusion stays at pdiff_bot, so
the DLS inverters and buffers are drawn as before.  Two cut contacts side
by side (nor2's VPWR and s1 under the A strap) cannot both take a widened
pad (li.3): both are cut li.5 further and their li1 encloses their ends.

**Strapped gate bars.**  A stack whose devices leave room for it (every
CMOS stack of the library) straps its bar (each run's bar) instead of
feeding it from one end: li1 over the bar (tracks 1.87 and 2.21) with a
poly contact every licon.1 + licon.2 from its first stripe to its end, at
least two, and the
input pin on the strap's track crossing nearest its middle.  The net the
stack crosses (its shared drain) leaves the bar's band free: its nfet
stripes join on li1 one track below the strap (1.53), from the first of
them, its pfet stripes one track above it, and the two joiners meet just
past the last stripe, where an output pin lands.  Diffusion
contacts stop clear of those rows (a source under a joiner li.3 short of it,
on li1 widened by li.5; a drain inside its joiner by li.5), as the kit's
large cells do.  The DLS inverters' and buffers' stacks (one 0.42 um pfet
at pdiff_bot) have no room for a drain contact beside a joiner, and a lone
column's stripes all cross its bar, so those bars keep one contact at their
end (with the taller bar); the DLS gates' stacks, their pfets lifted, are
strapped.  A bar group may come into a strapped stack from the left (its
bar runs on to those gates, the strap's contacts feeding them all, as the
damage twin of dls_nor2_1 with MNT on A has it), never go on to its right,
where the link lies.  inv_16's
input sees 0.28/0.41 kohm mean/max to its 32 gates, against 0.78/1.24 fed
from one end (`damage_gate_r`'s cell: `tclsh sim/gate_r.tcl report` on its
netlist in build/test/damage/gate_r/ext) and the kit's 0.30/0.54 (`gate_r`, below).

## Cells

| cell | what |
| --- | --- |
| `lasso__dls_inv_1, _2, _4, _8` | DLS inverters |
| `lasso__dls_buf_1, _2, _4, _8` | DLS buffers: two DLS stages, each with its own feedback pair, stage ratio 4 |
| `lasso__dls_clkbuf_2, _4, _8` | DLS clock buffers: stage ratio 2 and a first stage of at least 2 fingers (sharper edges on slow clock nets), balanced rise/fall |
| `lasso__dls_nand2_1, _2` | DLS NAND2, `Y !(A&B)`: VPWR - MNT(Y) - n1 - MPTA(A) \|\| MPTB(B) - Y - MNBB(B) - s1 - MNBA(A) - n2 - MPB(Y) - VGND, input devices at 0.42 um, MNT and MPB sized by the feedback-pair sweep (below) (8 and 12 sites) |
| `lasso__dls_nor2_1, _2` | DLS NOR2, `Y !(A\|B)`: VPWR - MNT(Y) - n1 - MPTA(A) - s1 - MPTB(B) - Y - MNBA(A) \|\| MNBB(B) - n2 - MPB(Y) - VGND, sized as the NAND2 (8 and 12 sites) |
| `lasso__inv_1, _2, _4, _8, _16` | CMOS inverters, pull-ups `pfet_01v8`: an hvt pull-up at the template's widest against the narrowest nfet leaves inv_2 to inv_16 17% to 40% apart, past the family's 15%, and inv_1 12% (`make cell TYPE=inv DRIVE=N ARGS="flavour MP=pfet_01v8_hvt w MN=0.42"`, its `balance_tt`); their leakage stays in FIGURES.md |
| `lasso__buf_2, _8, _16` | CMOS buffers, stage ratio 4, pull-ups `pfet_01v8_hvt` as in the kit's hd cells; the first stage is the balanced hvt inverter (nfet 0.42 um) |
| `lasso__clkbuf_4, _16` | CMOS clock buffers, stage ratio 4 as the kit's (a ratio of 2 cost input capacitance and energy), balanced rise/fall |
| `lasso__nand2_1, _2` | CMOS NAND2, `Y !(A&B)`: hvt pull-ups in parallel, nfets in series with A next to VGND (4 and 6 sites against the kit's 3 and 5) |
| `lasso__nor2_1, _2` | CMOS NOR2, `Y !(A\|B)`: hvt pull-ups in series with A next to VPWR, more fingers per drive than the nfets (tables/cmos.tcl) (8 and 14 sites against the kit's 3 and 5) |
| `nand3` (on request) | `Y !(A&B&C)`, a table row outside the library (`library no`): `bin/lasso nand3 1` makes `lasso__nand3_1` (5 sites) |
| `lasso__tap_1` | n+ tap to VPWR, p+ tap to VGND; row cells carry no taps |
| `lasso__tie_1` | HI and LO outputs (cross-coupled pfet/nfet) |
| `lasso__diode_2` | antenna diode: 0.4355 um2 of n+ diffusion in the p-well on pin DIODE (LEF `CORE ANTENNACELL`), for `repair_antennas` |
| `lasso__decap_4` | the tie's cross-coupled form with 4 fingers per device, its nfet `nfet_01v8_lvt` so the gate is inverted at 0.40 V: gate capacitance held across the rails |
| `lasso__fill_1, _2, _4` | rails, wells and implant only |

## Checks (`make test`)

A check's command runs through `tests/run_check CELL CHECK LOG [WANT...]
-- COMMAND` (every check but the damage twins whose verdict a script of
their own reads from a check's log), which prints its `RESULT` lines and fails what the
command could not judge, whatever it printed before: a command that exits
non-zero (a script that raised part way: an unparsable line, a missing
file, a truncated table) adds a FAIL line for the check; each cell the
caller gave it (WANT: the cells a multi-cell check is given, `liberty_function`'s
benched cells with an output, the support limit rows, the planted CDLs, the
`char_accuracy` plants) that got no line gets a FAIL line of its own; and a
`RESULT` line that is not `PASS|FAIL CELL CHECK ...` is a FAIL.  The scripts
raise on an input they cannot read rather than printing a verdict, and
Magic, which reports an error in a script it loads and exits 0, runs each
script through `gen/magic_run.tcl`, which exits 1.  The case
tests/fixtures/c-crash-midway (`damage_midway_*`, below) holds it to that.

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| (every multi-cell check) | a check that stops part way through the cells it is given fails from there on; the cells before it still pass | `damage_midway_*` (tests/cases/crash_midway.plants, mk/crash_midway.mk: one input garbled in a copy by tests/midway_plant.tcl, the check run on it through run_check as make runs it; PASS when every line before the garbled cell passes and its line and every line after fail, tests/midway_verdict.sh): the case's rows, `damage_midway_function_paren` (liberty_function_tt_025C on the committed CMOS tt library with nor2_1's function `!(A\|B`: 12 cells pass, nor2_1, nor2_2 and tie_1 fail), `_function_committed_and` (liberty_function_committed_ss_025C, the DLS ss library with dls_nand2_2's `!(A&&B)`), `_support_limits_cell` (the support limits with the fourth row's cell `lasso__nocell_4`: rows 1 to 3 pass, 4 to 8 fail); and `_support_limits_factor` (the sixth row's factor `0.9g`), `_function_bench_missing` (nand2_1's ss bench missing), `_function_bench_cut` (dls_buf_2's tt bench cut in half), `_nor2_settled_tolerance` (a row's tolerance `max(5%,0.002`), `_kitcmp_drive_cut` (inv_8's tt comparison cut in half), `_lvs_cdl_edit` (the fifth planted CDL's edit `reset`: four plants pass, five fail), `_entries_resim_missing` (`damage_entries_unchanged_cmos_tt` reading a folder of measurements without nand2_1's: it judged the 13 cells it found and passed before) |
| `drc_magic` | the build's self-check (`NAME.check`): Magic full-style DRC of tap, cell, tap (flattened; errors counted from `drc listall why`) is 0 | `damage_li_spacing_past` (li1 0.165 um, li.3 less one 5 nm grid step, below the foot of pin Y's li1 in inv_1: fails on li.3 alone), `damage_poly_spacing_past` (poly 0.205 um, poly.2 less a grid step, below the end of the nfet's gate: poly.2 alone); their twins `damage_li_spacing_inside`, `damage_poly_spacing_inside` (the same plant at li.3, 0.170 um, and poly.2, 0.210 um: 0 errors in both decks, must pass); the gaps are read from `tech/template.tcl` |
| `drc_klayout` | the kit deck `sky130A_mr.drc` with feol, beol and offgrid on reports 0 on the same array | the same four plants |
| `abut_orient1..4 drc_magic`, `drc_klayout` | every ordered pair of cells (taps, fill and diode included) in all four left/right flips, R0\|R0, R0\|MY, MY\|R0, MY\|MY: an Eulerian circuit of the complete directed graph on {cell, flip}, cut into segments between taps that overlap by one cell, in three rows sharing rails (the outer two in MX/MXY, taps at most 27.6 um apart; the middle one takes the pairs too wide for that, its neighbours' taps reaching it), dealt over four parts; clean in both decks | `damage_npc_edge_orient` (inv_1 with an NPC box 0.085 um from its left edge, the contact's own NPC before NPC bands: npc.2 in the kit deck) |
| `abut_random1..2 drc_magic`, `drc_klayout` | six rows of random cells and flips (seeds 1 and 2) with taps where `tapcell` puts them under the tap rule: clean in both decks | `damage_npc_edge_random` (the same inv_1 in random rows) |
| `abut_tapped drc_magic`, `drc_klayout` | every row cell in both flips, centred between two taps 27.6 um apart in a row of its own (no neighbour row's taps), with the widest cells, decap and tie beside it: LU-clean in Magic, and no cell wider than the gap | `damage_tap_rule` (two dls_clkbuf_8 as one 41.4 um cell between two taps: LU.2/LU.3) |
| `abut_random1..2 drc_klayout` (hvtp) | rows mirrored about VPWR face each other's HVTP: an hvt pfet is at most 1.52 um wide (`lasso::w_max`: its HVTP, the gate grown by hvtp.3, keeps half of hvtp.2 below the top edge) | `damage_hvtp_rows` (inv 1 drawn with an hvt pfet 1.61 um wide, the rule removed: hvtp.2 in random rows); `badinput_w_hvtp` (`inv 1 flavour MP=pfet_01v8_hvt w MP=1.61` refused) |
| `lvs` | the self-check's netgen run with the kit setup (w and l held to 1%): the extracted cell matches its table CDL uniquely with no property errors in any circuit (cells without devices: pin lists equivalent); and the CDL's `.subckt` line lists the ports in the order of the cell's Verilog module and LEF macro, both written beside it (gen/ports.tcl; netgen matches a top circuit's pins by name, so LVS alone passed a subckt line out of order, and a netlister reading the CDL by position would join B's net to A).  The line names the ports and the views compared; the same check (gen/check.tcl `run_lvs`) runs on every library cell, every variant a call makes and, in `block_lvs`, on the block's CDL | `damage_contact_removed` (A's poly contacts), `damage_n2_cut` (n2 of dls_inv_2), `damage_gate_y_to_a` (pull-up nfet's gate on A), `damage_x_cut` (X between the stages of dls_buf_2), `damage_inputs_swapped` (nand2_1 drawn with MNA's and MNB's gates exchanged, B next to VGND: the CDL's series order is the reference; the copy's .mag, .gds and .cdl stay in build/test/damage/inputs_swapped), `damage_dls_nor2_gate_y_to_a` (dls_nor2_1's pull-up nfet's gate on A), `damage_dls_nand2_n2_cut` (n2 of dls_nand2_1 cut between its stack and MPB), `damage_dls_nand2_inputs_swapped` (dls_nand2_1 drawn with MNBA's and MNBB's gates exchanged, B next to n2); `damage_lvs_*` (the case tests/fixtures/c-lvs-cdl, a copy of shared/cases/c-lvs-cdl: copies of nand2_1's CDL, each edit a line of tests/cases/lvs_cdl.plants applied by tests/cdl_plant.tcl, run through `run_lvs` against the unchanged layout (tests/lvs_cdl.tcl), one line each, PASS when lvs gave the case's verdict): `damage_lvs_ports_a_b`, `damage_lvs_ports_b_y` (A and B, B and Y swapped on the subckt line, devices unchanged: port order), `damage_lvs_w_past_up`, `damage_lvs_w_past_down` (MNA's w 0.586 and 0.574 against 0.580, +-1.03%: property error), `damage_lvs_l_past_up` (MNA's l 0.1516, +1.07%), and just inside, which must pass: `damage_lvs_w_inside_up`, `damage_lvs_w_inside_down` (0.585, 0.575: +-0.86%), `damage_lvs_l_inside_up` (0.1514, +0.93%), `damage_lvs_unchanged` (a line a plant as it is run: a plant that cannot be run fails with those after it, `damage_midway_lvs_cdl_edit`); the device is found by name, and a case value that no longer sits at its stated offset from the CDL's (MNA redrawn) fails its line as stale; `damage_gen_cdl_ports` (the issue's input: the generator's CDL writer swapping the first two ports on the .subckt line; `nand2 1` must fail its self-check on lvs and leave nothing) |
| `height`, `width`, `rails`, `nwell`, `areaid_sc`, `pins` | template invariants read back from each cell's GDS; `rails` names each rail off | `damage_pin_off_track`, `damage_nwell_moved`, `damage_rail_vgnd_narrow`, `damage_rail_vpwr_narrow` (inv_1's VGND rail, then its VPWR rail, one grid step narrower at its inner edge, the other untouched: `rails` must fail naming it) |
| `xor_kit` | XOR of diff, poly, li1 and met1 against every `sky130_fd_sc_hd` cell, lower-left aligned, four orientations: the nearest kit cell and the XOR area as a fraction of ours; no pair may XOR to nothing | `damage_kit_copy` (a kit buffer mirrored and renamed `lasso__kitcopy_1`) |
| `gate_r` | for each CMOS cell with a kit twin (`gen/list.tcl kit`): the effective resistance from each input pin (matched to the twin's pin of the same name), and from the drivers of a buffer's X, to every transistor gate, the extracted RC netlist's resistors solved as a DC network (`sim/gate_r.tcl`; `tclsh sim/gate_r.tcl report NETLIST...` prints mean and max per gate net), beside the twin's, extracted from the kit's .mag the same way (mk/kit.mk): every net measured in both; each mean or max above the twin's is a row of FIGURES.md | `damage_gate_r` (inv_16 drawn with its bar unstrapped, one contact at its end: its A-to-gate rows enter the figures list), `damage_gate_r_missing` (inv_1's comparison without the kit's figures) |
| `badinput_*`, `help` | bad requests (each fault listed under Generator, `-o` with no folder) end in one line naming the parameter and allowed values, exit non-zero, change no file; `-h` prints the usage and exits 0 | `badinput_twin` (a valid request must be reported as not rejected), `badinput_name_clash` (a variant named as a library cell is refused) |
| `generator_call` | every flavour combination of dls_inv 1 (16) and inv 1 (4) and drives the library does not list (dls_inv 3, dls_buf 3, dls_clkbuf 5, inv 6, buf 12, clkbuf 6, nand2 4, nor2 3, dls_nand2 4, dls_nor2 3), `nand3 1` (a row outside the library) and `dls_buf 4 w MNB2=0.70` (tests/calls.tcl) either build every view with a passing self-check or are refused in one line by the flavour rule; one call into a folder with spaces, dots and a trailing slash (`call_path`) | `damage_gen_implant` (the flavour rule removed: the hvt-over-lvt call must fail its self-check on lvtn.9 and leave nothing), `damage_call_judge` (a call refused by the w rule is judged FAIL), `damage_gen_gencell_hash` (each device left in the cell gencell names by a hash of its parameters: MNB2 of `dls_buf 4 w MNB2=0.70` shares MNT1's and is drawn into it; the call must fail its self-check) |
| `balance_call` | `inv 2 w MN=0.60 balance=0.12` (its first point already 0.8% apart: 1 iteration, the line says) builds, and its CDL records the widths and the rise and fall it met | `damage_gen_balance` (`inv 1 balance=0.0001`, finer than the width grid allows: the stated error, nothing written) |

Electrical checks run ngspice (models: the `.lib` section of the corner in
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, its `.param` and
`.include` lines written into the deck by `sim::model_lines`: ngspice reads
every section's includes for a `.lib` line, 7 s a process against 0.1-0.3 s;
25 C) on Magic-extracted netlists (`sim/extract.tcl`: flat, parasitic C, junction
geometry ad/as/pd/ps, and resistance from extresist where it works; the first line
of each netlist says which).  Each extraction writes two netlists: the RC
netlist, for everything a cell under test does (timing, energy, pin
capacitance, levels, switch points: benches, Liberty, balance, skew tolerance,
kit and clock comparisons, gate resistance), and the C-only netlist, for
leakage and for the drivers and loads beside a cell under test.  Both hold
their capacitors in one order (`rccap::canonical`: each one's nodes sorted,
then the capacitors sorted): Magic writes the same capacitors in another
order from one extraction of a layout to the next, and ngspice's rounding
follows the element order (two extractions of dls_inv_4 gave an output
transition at ss, 0.55 V, of 71.28 and 71.26 ms), so every bench figure
repeats from one extraction to the next, as `report_current` and
`datasheet_current` ask.  A cell under test is driven by the family inverter
sized to its input stage and loaded by four copies of itself (their first
input on the output); the inputs walk every edge of the input cube in both
directions from all low and back (for one input 0, 1, 0; for two 00, 10,
00, 01, 11, 10, 11, 01, 00, A first), so every input vector is held and
every input switches from every state of the others; each vector is held
until settled, its outputs compared with the Verilog model's (run in
Icarus), and levels are read at the end of each hold, after the first
edge.  Where an input controls an output depends on the others: the
benches, the characterizer and `arc_resim` take each input's other inputs
at the first of their vectors at which it does, found from the table's
function (`sim::arcs`: nand2's A with B high, nor2's A with B low), and
refuse a function that is not unate in an input.  Leakage everywhere (reports,
figures, Liberty, datasheets) is taken on the C-only netlist, one
copy of the cell per input vector on its own supply with its inputs on the
rails (a femtoamp current needs no wiring resistance and converges
more surely without it), free of the solver's gmin (sim/lib.tcl): ngspice
puts gmin across every junction, and at the frame's gmin (1e-16 S DLS,
1e-15 S CMOS) that current, 0.2 to 3 fA in a DLS cell, made the Liberty's
DLS leakage 4-18% high (dls_buf_8 at ss, A=0: 7.02 fW against 5.94 fW) and
CMOS off states up to 76% (inv_16 at ss, A=0: 120 fW against 68.2 fW).
The Liberty (and the datasheets, which read it) takes each state's supply
current settled by a 60 s transient from all nodes at 0 with gmin a
hundredth of the frame's and Newton's tolerance at 1e-5 (`sim::settle_lines`,
a deck of its own per cell and corner; its mean over the last second,
which must lie within 1% of the second before's); the benches (reports,
figures, and `leakage_when`'s reference) an operating point solved with gmin
a hundredth and then a thousandth of the frame's (`sim::leak_op_lines`, the
two within 3%), as the kit comparison does.  Neither two operating points
extrapolated to gmin 0 (up to 8.6% off: at the frame's gmin the excess is
neither linear nor smooth) nor an operating point at a lower gmin beside
the characterizer's RC copy (no Newton solution; ngspice's transient op
ended 6% high) would do.  Beside each copy of a DLS cell of one or two
inputs, its two-stack hvt reference (`sim::two_stack_subckt`, built from the
table: the cell without its feedback pairs, an nfet on VPWR or a pfet on
VGND being a wire in plain CMOS, each other device two in series,
pfet_01v8_hvt or nfet_01v8 at minimum L, as many 0.42 um fingers as ours,
junction geometry as ours: the two-stack inverter, NAND2, NOR2 or buffer),
on a supply of its own.  Each operating point's outputs are checked against
the model (part of `function_<V><corner>`).  The family frame (supply,
corners, supply range, VOH/VOL limits, balance limit) is `tables/families.tcl`.

**The RC netlist's capacitance** (`sim/rccap.tcl`).  Magic's `extresist`
adds every coupling capacitor to both of its nodes' capacitance to
substrate, and `ext2spice` keeps the coupling capacitor too where a subnode
keeps the net's name (Magic issue #550, open): in every RC netlist each
net's capacitance to substrate was the C-only value plus that net's whole
coupling, to four digits (`make ext-report`, reports/extraction.md:
lasso__inv_1 3.01 fF in all against 1.86 fF, dls_inv_1 8.69 against 4.53,
dls_clkbuf_8 63.5 against 29.9).  Where
`extresist` kills a net's node instead (an unlabelled inner net of a kit
cell: `killnode` in its .res.ext), that net's coupling is lost
(sky130_fd_sc_hd__clkbuf_4's a_27_47#: 1.04 fF against 1.44 fF, tests/ext_caps.tcl
on that report's extresist netlist, build/ext_raw/kit).  So the
RC netlist keeps extresist's devices and resistors and takes its
capacitors from the C-only netlist of the same extraction: each net's
capacitance to substrate spread over its subnodes in the shares extresist
gave them, its coupling capacitors on the node that bears the net's name
(a killed net: its subnode with the largest share).  Resistors below 1 ohm
(met1 rail segments of 0.06 and 0.12 ohm) are shorted: each bounds a
supply current's precision to about its conductance times 2e-16 times VDD,
too coarse for a DLS cell's femtoamp supply current, while at 1.8 V they
drop under a millivolt.
`EXTRESIST_CAPS=raw` keeps extresist's own netlist, for the damage twin
only.

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| `function_<V><corner>` | every settled output, after every input change of the walk above (each edge of the input cube, both directions), equals the Verilog model's and clears VOH/VOL (DLS 0.80/0.10 VDD, CMOS 0.90/0.10), so do the leakage operating points' at the family supply (and those of a DLS cell's two-stack reference, below), and each switch happens within a fifth of the hold: DLS at 0.40 V and over the supply range 0.35 and 0.55 V, CMOS at 1.80 V, tt and ss; tie outputs at the rails | `damage_func_n2_cut` (n2 of dls_inv_2 cut), `damage_func_dls_nand2_n2_cut` (n2 of dls_nand2_1 cut), `damage_tie_open` (tie's pfet removed); at the limits (below, Gates at their limits): dls_inv_1's settled high held at 0.79 VDD at one corner and supply only, each of the six in turn (`damage_dls_voh_past_<corner>_<V>`), and its low at 0.11 VDD (`damage_dls_vol_past_<corner>_<V>`): that line must fail naming only the planted level, the other five pass; at 0.81 and 0.09 VDD everywhere (`damage_dls_voh_inside`, `damage_dls_vol_inside`): all six pass, reporting the planted level; the levels are judged over every vector of the walk, so dls_nand2_1's high level is planted in the first of its six high vectors alone, then the last, and its low level in the first of its two, then the last (`damage_dls_voh_past_first`, `_last`, `damage_dls_vol_past_first`, `_last`: tt, 0.40 V; the line must fail on that vector alone), and nand2_1's the same at 1.80 V (`damage_cmos_voh_past_first` ...); the operating points' levels the same way, in one input state alone, the first at that level, then the last: nand2_1's high (A=0,B=0, then A=0,B=1) and nor2_1's low (A=1,B=0, then A=1,B=1) at tt (`damage_cmos_voh_past_op_first`, `_op_last`, `damage_cmos_vol_past_op_first`, `_op_last`).  CMOS is judged the same way against its own VOH, so inv_1 has its own: 0.89 and 0.11 VDD at tt, then at ss (`damage_cmos_voh_past_<corner>`, `damage_cmos_vol_past_<corner>`), 0.91 and 0.09 everywhere (`damage_cmos_voh_inside`, `damage_cmos_vol_inside`); the switching time (a fifth of the hold, `sim::switch_within`): the output's slowest switch delayed to 1.05 times the limit (`damage_dls_switch_past`, dls_inv_1 at tt, `damage_cmos_switch_past`, inv_1 at ss: a function line must fail, on late switches alone) and to 0.95 times (`_inside`: every line passes) |
| `hysteresis_tt` | a quasi-static ramp up and down on each input in turn, the others at their non-controlling values (`sim::arcs`: nand2's other input high, nor2's low), one deck per input, gives switch points at least 50 mV apart on every input of every DLS cell at 0.40 V; the line names each input's (a cell of several inputs) and fails on any that misses | `damage_hyst_gate_y_to_a` (the pull-up nfet's gate on A), `damage_hyst_dls_nor2_gate_y_to_a` (the same on dls_nor2_1), at the limit (below, Gates at their limits; the case tests/fixtures/c-hyst-order), one input's gates fed a share of the way to Y by ideal sources in series with them in the cell's netlists, the share searched on that input's own ramp deck until its hysteresis is 46 mV (past) or 54 mV (inside), within 1 mV, the other input untouched: `damage_hyst_a_near_limit`, `damage_hyst_b_near_limit` (dls_nand2_1's A, then B, at 0.31 of Y: 46 mV, the other 116 mV; must fail, every other input at 50 mV or more), `damage_hyst_a_inside`, `damage_hyst_b_inside` (0.28 of Y: 54 mV; must pass), `damage_hyst_dls_nor2_a_near_limit`, `damage_hyst_dls_nor2_b_near_limit` (dls_nor2_1's A, then B, at 0.35: 46 mV, the other 123 mV): the least is taken over the inputs, so a verdict kept from one input alone (the first or the last) passes one of each pair |
| `ext_caps` | each cell's RC netlist, and each kit twin's (mk/kit.mk), holds every net's total capacitance of the C-only netlist within 1% (tests/ext_caps.tcl) | `damage_rccap_raw` (dls_buf_2 extracted with extresist's own capacitors: ext_caps fails on the nets it names, and a Liberty characterized from it fails `arc_resim`), `damage_rccap_killed` (sky130_fd_sc_hd__clkbuf_4's inner net a_27_47# without its capacitance), `damage_rccap_over_past`, `damage_rccap_under_past` (inv_1's Y, its capacitors scaled so that its total is 1.0101 and 0.9899 times the C-only netlist's, `tests/plant_caps.tcl` sizing the scale from both netlists: must fail naming Y), `damage_rccap_over_inside`, `damage_rccap_under_inside` (1.0099 and 0.9901 times: must pass) |
| `inner_<corner>` | every inner net of a DLS cell's table (n1, n2, a series stack's midpoint s1, a buffer's X ...) read at the end of each static input's hold at 0.40 V, tt and ss, and reported; each measured and within the rails | `damage_inner_lost` (dls_inv_2's n1 renamed in its netlists: nothing to read); at the limit, more than 5% of VDD beyond a rail (`sim::inner_beyond`; below, Gates at their limits): dls_inv_1's n1 held at 1.06 VDD at tt only (`damage_dls_inner_high_past`: inner_tt must fail naming n1 alone, inner_ss pass) and at 1.04 VDD (`_inside`: must pass, reporting it), its n2 at -0.06 and -0.04 VDD at ss only (`damage_dls_inner_low_past`, `_inside`) |
| `balance_tt` | extracted rise and fall delays at tt, fanout 4, differ by at most 25% (DLS, 0.40 V) or 15% (CMOS, 1.80 V): the committed sizes still meet the limit.  Per input, the first edges its change makes the output rise and fall; the line names each input's rise and fall and is judged on the worst input (the one whose rise and fall differ most), whose delays the balance loop and the skew sweep read | `damage_unbalanced` (dls_inv_2 drawn with MNT 0.84, MPB 0.42), `damage_unbalanced_b` (nand2_1's pfets gated by B at 0.42 um in its netlists: must fail with B the worst input); at the limits (below, Gates at their limits), one input's edge slowed until its rise and fall differ by the limit and one point: dls_nand2_1's A rise 26.0% (its pfets' gates about 71 mV above A) must fail with A the worst and B at 5%, 24.0% (69 mV) pass, the same through B (`damage_dls_bal_a_rise_past`, `_inside`, `damage_dls_bal_b_rise_past`, `_inside`); dls_inv_1's fall, its nfets' gates 15.7 and 14.0 mV below A (`damage_dls_bal_fall_past`, `_inside`); CMOS nand2_1's A and B rise at 16% and 14% (137/127 and 132/121 mV) and inv_1's fall (178/165 mV) (`damage_cmos_bal_...`) |
| `skew_<corner>` | the threshold-skew tolerance of each DLS logic cell at tt and ss (`sim/skew.tcl`, one ngspice process per cell and corner): sources in series with the gates of the output stage's feedback pair (the pull-up nfets and pull-down pfets whose gates are the output, found in the extracted netlist) lower the nfets' gates for the rise and raise the pfets' for the fall, through each input (`sim::arcs`: the others where it controls the output), each transition tried with no offset, then in 25 mV steps to the first offset at which the output no longer crosses VDD/2 within 100 times its nominal delay (the bench's, that input and edge), then bisected 4 times (1.56 mV); the coarse tries are counted, 400 mV the last.  The line names each input's rise and fall fail point in mV and in sigma-VTH of the devices swept (the kit's `sw_mm_vth0_<model>` in models_global.spice over sqrt(W L), W their total width) and fails when a transition fails with no offset (no margin) or still passes at 400 mV (the offset does not reach it).  The goal, 4 sigma in both transitions through every input at tt and ss, is a row of FIGURES.md where missed | `damage_skew_limit` (dls_inv_1's pull-up nfets given a fixed gate offset 2 search steps past the rise's fail point at tt: must fail, the rise failing with no offset; 2 steps short of it: must pass, its fail point moved by the offset planted, within a step); the search's 400 mV ceiling: dls_inv_1's first input's rise (its pull-up feedback nfets) and fall (the pull-down pfets) made to see a fraction of the sweep's offset (a source taking the rest back off; a fixed offset of over 300 mV stops the cell switching) so that the fail point lies 10 mV past the ceiling (`damage_skew_ceiling_rise_past`, `_fall_past`: must fail, that edge still passing at 400 mV and nothing else) and 10 mV short of it (`_inside`: must pass, the fail point where the fraction puts the healthy one, within a step); one input of two at one corner: dls_nand2_1's pull-up feedback nfets lowered only while B is low (an ideal source following B), 2 steps past B's rise fail point at ss (`damage_skew_b_rise_past_ss`: skew_ss must fail on B's rise alone, every other input and edge within a step of the healthy cell's, and the cell's own skew_tt passes) and 2 steps short of it (`damage_skew_b_rise_inside_ss`: must pass) |
| `fbsweep` | each cell the feedback-pair sweep sizes (`make sweep`, below: the DLS NAND2 and NOR2) holds the sweep's choice: the chosen widths in its committed `reports/sweep_<cell>.md` are the table's, and this run's `skew_tt`/`skew_ss` fail points at those sizes are the report's within a search step (`tests/fbsweep.tcl`; the sweep itself does not run in CI) | `damage_fbsweep_moved` (a copy of the first swept cell's report with the chosen point moved one grid step) |
| `decap_<V><corner>` | the decap holds at least 0.64 fF per site between the rails (twice a fill cell's); the line names its total and per site | `damage_decap_open` (its devices removed: 2.89 fF, 0.241 per site); `damage_limit_decap_0v40ss`, `damage_limit_decap_1v80tt` (devices removed and an ideal capacitor across the rails sized from those 2.89 fF: 0.630 fF per site must fail, 0.650 must pass) |
| `rails_<V><corner>` | fill and tap cells pass no more than 1 fA between the rails | `damage_fill_short` (1 Gohm across the rails: 400 pA); `damage_limit_rails_0v40tt` (fill_1), `damage_limit_rails_1v80ss` (tap_1): a resistor across the rails sized from the healthy cell's current (0 A) for 1.05 fA must fail, for 0.95 fA must pass |
| `diode_<V><corner>` | the antenna diode conducts at least 10 nA with its pin at -0.6 V and leaks at most 0.1 pA with it at VDD | `damage_diode_open` (its junction removed); `damage_limit_diode_fwd_0v40tt`, `damage_limit_diode_fwd_1v80ss` (the junction replaced by an ideal diode sized for 9.9 nA forward: must fail; 10.1 nA: must pass; its reverse current under 2 fA, so the line fails on the forward figure alone); `damage_limit_diode_rev_0v40ss`, `damage_limit_diode_rev_1v80tt` (the junction kept, a resistor beside it sized from its own reverse current, 1.51 fA at 0.40 V, 3.27 fA at 1.80 V, for 0.11 pA: must fail; 0.09 pA: must pass; forward stays 103 nA) |

The `damage_limit_` plants (one result, `simdamage_support_limits`, a line a
row as it is run; a row that cannot be run fails with the rows after it) are rows
of `tests/cases/support_limits.tcl` run by `tests/damage_support.tcl`: each
edits a copy of the cell's C-only netlist and runs sim/bench.tcl on it; the
gate's check, side and limit are the bench's own (`sim::support_gates`), the
rows give the plants as multiples of the limit.  Each figure is affine in the
element planted (conductance, capacitance, saturation current), so a run
without it and one with a probe value size it; each plant must land within a
tenth of its distance from the limit, and past the limit the check's other
figure must stay within its own (the diode's line fails for the side planted
alone).  The limits are the same at every family and corner; each gate is
planted at one corner of each family (8 rows, 32 bench runs, about 9
core-seconds).

**Gates at their limits** (issue 46).  Each row of
`tests/cases/logic_limits.tcl` is one damage line (`tests/limits.tcl
plant`, mk/limits.mk): a planted copy of the cell's two netlists run
through the real bench beside the healthy driver and loads.  A level row
adds an ideal clamp on each output, a current of 1 A/V of the output beyond
the limit less (past) or more (inside) 0.01 VDD, switched on only at the
supply planted; the bench reads the corner planted on the copy and the
other corner on the cell's own netlist, and the line must report that
level to three places (it holds the level within 0.1 mV, 0.0001 VDD, at
1.8 V).  A level row of one element switches its clamp on in one vector of
the walk alone (the second half of its hold, where the bench reads it: a
`time` window) or in one input state's operating point alone (at time 0,
with the cell's inputs in that state), the first at that level, then the
last: the line must fail on that element and nothing else.  A hysteresis
row feeds each gate of one input a share of the way to the output (an ideal
source in series with it: (1 - k) of its net plus k of Y) and searches k on
that input's own ramp deck (sim::ramp_deck, the bench's) as the balance
rows search their offset (from 0 and 0.25, by inverse interpolation, 4
ramp runs), until its hysteresis is 46 mV (past) or 54 mV (inside), within
1 mV; the full bench must then fail (pass) with that input's figure the one
searched and every other input at 50 mV or more.  A balance row puts an ideal source in series with each gate of
the pfets (rise) or nfets (fall) an input drives, which moves the other
input's edges by under 0.5% (a NAND2's pull-ups are parallel: A's pfets
are off, only further off, while B switches), and searches the offset: reduced runs of the bench's deck (the
input walk up to that input's edges, the family supply, tt), on the log of
the ratio of its edges, from no offset and a tenth of VDD by inverse
quadratic interpolation kept within the bracket, to within a tenth of the
margin (3 to 6 runs); the full bench must then fail (pass) with that input
the worst and its figure between the limit and two margins past (inside)
it.  The bench resolves the one-point margin: `make balance_steps` runs
each balance cell's deck at the bench's step (hold/1500, 0.4 ms on a 13-21
ms DLS delay, 1.3 ps on 67-120 ps at 1.8 V) and at 3000, 6000 and 15000
points per hold; a DLS figure moves by at most 0.17 points on the healthy
cells and 0.26 on the planted copies (`tclsh tests/limits.tcl steps CELL
build/ext build/verilog DIR build/test/limits/ROW/planted`; 26.00% at the
bench's step is 26.10-26.19% at 15000), a CMOS figure by 0.02; the
capacitors in reverse order move it 0.035 points.  The same deck gives the
same figure to the last digit.  The 32 rows of issue 46 take about 4.5
core-minutes (255 and 276 core-seconds in two runs with `make -j2`: each DLS
level row two benches of dls_inv_1, 5-6 s; a DLS NAND2 balance row 22-28
s); the 18 rows of issue 54 (the hysteresis rows and the one-element level
rows, a one-element row benched at its own corner only) 151 core-seconds
in a run of all 50 with `make -j2` on a shared machine (399 core-seconds
in all): a hysteresis row 12-16 s, a DLS NAND2 level row 9-10 s, a CMOS
one 3-6 s.

**Gates at their limits, the rest** (issue 55, the case
`tests/fixtures/c-gate-limits-2`, a row of `tests/cases/issue_cases.tcl`
per row of it).  Each gate planted only far past its limit, or on one side,
now has a plant just past (must fail) and just inside (must pass), each a
damage line (the check tables above name them): `ext_caps` at 1.0101 and
0.9899 against 1.0099 and 0.9901 times the C-only total; `skew_<corner>`'s
400 mV ceiling, a fail point 10 mV past and short of it, rise and fall, and
one input of dls_nand2_1 failing at ss alone; `inner_<corner>` at 1.06 and
1.04 VDD above the rail, -0.06 and -0.04 VDD below it, at one corner; the
function check's switching time at 1.05 and 0.95 times a fifth of the hold,
DLS and CMOS (rows `inner` and `switching` of `tests/cases/logic_limits.tcl`);
`lef_layout`, a pin rect touching its li1 shape's edge and one 5 nm past it;
`flow_spec`, the period, setup uncertainty and late derate 1.0002 and
1.00005 times the spec's at tt and ss.  The plants take the limits as this
README states them (the rows' `limit` lines, `tests/damage_skew.tcl`'s
400 mV), not from the checks, so a limit moved in a check fails them.  The ceiling's
inside plant found the skew search stopping at 375 mV: it summed 25 mV
steps and compared with 400 mV plus 1e-9 written `%.6g`, and the sum of 16
steps exceeds 0.4, so a transition failing between 375 and 400 mV was
reported as passing 400 mV; the search now counts its steps.  The 34 lines
take 55 core-seconds (`make -j2`, 30 s: the eight limit rows 33 s, the six
skew plants 13 s, the LEF four 8.5 s, the twelve STA runs 1 s).

`make balance` calls the generator with a balance target of half the family's
limit for each logic cell (the loop under Generator; gen/balance_cell.sh, log
in build/balance/log) and writes the widths found into the tables.  A cell whose
levers reach the template's bounds first takes the closest point the generator
names, if that is within the family's limit: buf_2, its hvt pfet at its widest
(1.52 um) and its output nfet at the narrowest (0.42 um), ends 7.7% apart.  The
cells `make sweep` sizes (below) are left to it.  `make reports`
regenerates `reports/dls.md` and `reports/cmos.md` (delays, transitions, levels
and leakage per corner and supply, a cell of several inputs with a row of
delays per input; for DLS switch points and hysteresis per input, inner
nodes per input vector, threshold-skew tolerance per input and corner and
the two-stack leakage comparison per input vector) from the same benches and
the `skew_<corner>` runs.

**The feedback-pair sweep.**  `make sweep CELLS=...` sizes each DLS logic
cell named (without CELLS: the cells it sizes, `SWEPT` in mk/sweep.mk, the
DLS NAND2 and NOR2 of the brief's next release) by its output stage's
feedback pair (`sim/sweep.tcl`; the pair is the balance loop's first lever,
MNT against MPB, a buffer's MNT2 against MPB2): each width from 0.42 um to
1.27 um in 6 steps of 0.17 um, 36 points.  MNT, the lvt pull-up nfet, runs up
to the template's widest nfet (1.29 um on the table's grid), past the 1.2 um
where the schematic study found the stage bistable (the benches' function
check marks the points that are); MPB over the same range.  Each point has
a run folder of its own (build/sweep/CELL/MNT_MPB, `make -j` runs points side
by side, one progress line each): drawn by the generator with those widths
(`bin/lasso dls_inv 1 w MNT=0.76 MPB=0.59 name=...`, its self-check
included), extracted (sim/extract.tcl), benched (sim/bench.tcl) and its skew
tolerance measured (sim/skew.tcl), at tt and ss.  A point is valid when
every check of its benches and skew runs passes but `balance_tt`, balanced
when that passes too (rise and fall at tt within 25%, the family's limit,
worst input).  Its margins: dLH, the least rise fail point over every input
and corner, and dHL, the least fall fail point, in sigma-VTH; the chosen
point is the balanced one maximizing sqrt(dLH dHL) (a tie within 0.01 sigma
to the narrower pair), or, when none is balanced, the valid one (said so).
Its widths are written into the table's `lasso::size` row (sim/write_sizes.tcl,
as `make balance` does); `reports/sweep_<cell>.md` (sim/sweep_report.tcl)
lists every point, the chosen one's fail points per input and corner and,
for comparison, the point whose worse margin min(dLH, dHL) is largest;
`reports/sweep_<cell>.svg` (SVG text written by the same script) draws the
score over the grid with its contours at whole sigma, the 4-sigma goal's in
bold, and frames the points outside the balance limit.  A point is redone
when the generator, the template, the benches or the table's other devices
of its cell change (build/sweep/CELL/base.txt), not when the sweep writes
its own widths.

On dls_inv_1 (`reports/sweep_lasso__dls_inv_1.md`, a demonstration: its
table row keeps `make balance`'s widths, MNT 0.78 um and MPB 0.52 um, 4.02
and 7.08 sigma at tt): no point of the grid is bistable (MNT up to 1.27 um
passes the function benches at 0.35 to 0.55 V, tt and ss); the rise's margin
grows with MNT (2.2 sigma at 0.42 um to 8.0 at 1.27 um), the fall's with
MPB, and rise and fall stay within 25% only for MNT 0.59 to 0.93 um.  The
rule takes MNT 0.76 um, MPB 1.27 um: dLH 4.54 sigma (tt), dHL 10.36 sigma
(ss), score 6.86, rise and fall 9% apart; at the grid's MPB edge, since the
fall's margin in sigma keeps growing with MPB's width (its sigma-VTH falls
as 1/sqrt(W)) while its fail point in mV barely moves.  The point whose
worse margin is largest is MNT 0.93 um, MPB 0.59 um (4.81 sigma, 24%
apart).  36 points took 2945 s (the report's sum of their times), 24.7 minutes at `make -j2` on two
cores (about 82 s a point).

The DLS gates are sized by it (`make sweep`, the four reports
`reports/sweep_lasso__dls_{nand2,nor2}_{1,2}.md`): nand2_1 and nand2_2 take
MNT 0.76 um, MPB 1.27 um (dLH 4.54 and 6.43 sigma, dHL 9.67 and 13.67 sigma,
rise and fall 5% and 3% apart), nor2_1 and nor2_2 MNT 0.93 um, MPB 1.27 um
(dLH 4.49 and 6.35, dHL 9.78 and 13.83 sigma, 12% and 11% apart); every
gate's worse margin is the rise through A at tt.  In place of the inverter's
0.78/0.52 um they had first, nor2_1's rise margin goes from 3.04 (`make cell
TYPE=dls_nor2 DRIVE=1 ARGS="w MNT=0.78 MPB=0.52"`, its `skew_tt`) to 4.49
sigma.  No point is bistable; the nor2s with MNT at 0.42 um and MPB 0.59 to
0.93 um miss the function check at ss (0.35 V, and 0.40 V at MPB 0.59 um): the narrow pull-up
in series with two pfets does not switch within the hold.  As on dls_inv_1,
every cell's choice lies at the grid's MPB edge, and the point maximizing
the worse margin is named beside it in each report.  The rule weighs no
leakage: against the 0.78/0.52 um widths the Liberty's mean leakage rises 3%
(nand2_2) to 19% (nor2_1) at tt and 9% to 24% at ss (each gate's `make cell`
with those widths and `CORNER=tt_025C` or `ss_025C`, against lib/).  A gate's point takes
112 to 143 s on average (each report's time over its 36 points: two-input benches and searches); the four sweeps' 144 points
sum to 18506 s (5.1 hours), about 2.6 hours at `make -j2` on two cores.

## Views

Every cell call (`bin/lasso`) writes, next to its .mag, .gds and .cdl, a Magic
LEF macro and a Verilog model.  The library-wide views are committed under
`lib/` and checked to equal what the sources regenerate.

**Port order.**  The CDL's `.subckt` line, the Verilog module (its supplies
under `USE_POWER_PINS`) and the LEF macro's PINs list a cell's ports in one
order: its signal pins as the table lists them, then `VGND VNB VPB VPWR`
(the tap: `VGND VPWR`; `lasso::cell_ports`, which gen/cdl.tcl and
gen/verilog.tcl both write from; Magic's LEF follows the labels' order in
gen/draw.tcl).  A netlister that reads a CDL by position (OpenROAD's
`write_cdl`) joins nets in that order, and netgen matches a top circuit's
pins by name, so the `lvs` check compares the orders itself (gen/ports.tcl).
The kit's own views disagree (its CDL and LEF: `A B VGND VNB VPB VPWR Y`, its
Verilog `Y A B VPWR VGND VPB VNB`); ours followed the kit's Verilog supplies
order (`VPWR VGND VPB VNB`) until the check came.  The Liberty lists its
`pg_pin`s first (`VPWR VGND VPB VNB`), then the signal pins in the table's
order: Liberty is read by pin name, is not among a cell's views when its
self-check runs (the library's characterization comes later), and is not
compared.

| command | writes |
| --- | --- |
| `make lef`, `make update-lef` | `build/lef/lasso.lef` (SITE `lasso12t`, every macro), `lasso.tracks` (OpenROAD `make_tracks` for li1..met5 from the template) and `lasso.tapcell` (the tap rule as a `tapcell` command); `update-lef` copies them to `lib/` |
| `make liberty`, `make liberty-update` | characterizes every logic cell (sim/char.tcl: two ngspice processes per cell and corner, the runs and the leakage; one arc per input, its other inputs held where it controls the output and its timing_sense from the function; per arc 6 slews x 6 loads, each point a transient per input edge, each from the operating point of the input state before it (the state a block holds when that input has been still: a node that settles through devices in series or off creeps after an edge, CMOS nor2's s1 for microseconds, a DLS cell's inner nodes at ss for seconds, and an edge run after another came out fast: nor2_2's rise through A by up to 12%, and after a hold from all nodes at 0, dls_nand2_1's fall through B at ss by 4%; each DLS cell's operating point, each input and state, tt and ss, lies within 0.3 mV on every node of where a transient settles 30 s after an edge: `tclsh sim/settle.tcl CELL CORNER PIN LEVEL DIR`), on the trapezoidal rule (the benches' gear ran these steps near first order, an output lagging by about half a step: that fall came out 4% fast), each edge's part running past the end of the input ramp (a part that ended with the output's window left the rest of a slow ramp out: inv_4's energy at ss, 1.5 ns, 5% low, its input charge 9%), the energy and input charge taken until five output transitions past the output's 50% or the ramp's end, whichever is later, less each state's supply current at its operating point (at the runs' own gmin, whose junction current the edge's supply charge holds too), and the input's capacitance; leakage in every input state, settled apart (`sim::settle_lines`, above, one more ngspice process per cell and corner), each a `when` state of the Liberty with their mean as cell_leakage_power, each state's settled output within 5% of VDD of the level a transient run settled to in it: the arcs' static runs hold most states, a settling run (an edge from the state one input away, then the family's hold) each of the others, nand2's !A&!B, nor2's A&B; where a settled level misses VOH or VOL the cell has no tables at that corner and the library leaves it out, naming it and the level in its header) and writes `lasso_dls__<corner>_0v40.lib` and `lasso__<corner>_1v80.lib` per `CORNERS` (default `tt_025C ss_025C`; DLS times in ms, CMOS in ns); `liberty-update` copies them to `lib/` |
| `make corners` | the same at tt, ss and ff at -5, 25 and 65 C (tags `*_n05C`, `*_025C`, `*_065C`: `tclsh gen/list.tcl corners`, from tables/families.tcl) into `build/lib`; not committed, and in CI only one cell at four of its corners (`char_<tag>`, below).  Measured, `make -k -j4 corners` after a `make test` build, 4 cores, 18 min (1108 s): 17 of the 18 libraries.  `lasso_dls__ss_n05C_0v40.lib` is not made: at ss, -5 C the characterizer stops on lasso__dls_nand2_1, whose output with A low and B high settles at 0.396 V in its leakage run (gmin 1e-18 S, free of the solver's floor) but at 0.374 V in its static run at the family's gmin (1e-16 S), 22 mV apart where the two must agree within 5% of VDD (20 mV).  There the family's solver floor moves a DLS cell's levels themselves (nand2_1's switch points 0.274 and 0.125 V at gmin 1e-16, 0.297 and 0.109 V at 1e-17) and its leakage falls under the family's abstol (1e-16 A, written 0); a floor ten times lower (gmin and abstol 1e-17) characterizes nand2_1 but leaves the leakage of dls_buf_2, dls_clkbuf_2 and dls_nand2_2 unsettled after 60 s: not done, so the DLS libraries at -5 C, and the CI probe `char_ss_n05C`, carry that floor.  The CMOS one at ss, -5 C is made (its buf_8 run once stopped on the C-only copy's input source ringing; that copy now settles in a deck of its own).  `lasso_dls__ss_065C_0v40.lib` leaves out lasso__dls_buf_2 and says so in its header: at ss, 65 C its output settles high at 0.304 V (0.76 VDD, under VOH 0.80 VDD; a transient held 100 s gives the same), so it does not work there.  dls_nand2_1 and _2 hold Y at 0.359 V (0.90 VDD) there with both inputs low, as a transient does: a real level, once judged against the rail |
| `make char-bench`, `make char-accuracy` | minutes to characterize the library at one corner; a few cells (`ACC_CELLS`) against the fine-step reference run (`CHAR_REFERENCE=1`: breakpoints five times denser over the whole run, three times the tail), each entry within its stated error (`sim/char_compare.tcl`; CI checks dls_inv_1, `char_accuracy`) |
| `make datasheets` | `datasheets/<cell>.md`: one page per cell from the topology table, `lib/*.lib` and the tt benches (and a DLS cell's skew tolerance per input, tt and ss): pins and their capacitance, the arcs' delays, transitions and energies at three loads per corner (a cell of several inputs: a table per input, the timing and internal_power groups of that `related_pin`, with the pin's capacitance at each corner), leakage per `when` state, and for a DLS cell its switch points per input and its inner nodes per input vector from the tt bench (each page made under build/datasheets and copied; `datasheet_liberty` checks its Liberty figures, `datasheet_current` the whole page); and its figures beside it, all committed: `datasheets/img/<cell>.svg`, the layout drawn from the cell's GDS (`gen/layout_svg.py`: each layer merged, on the 5 nm grid), and for logic cells `<cell>.vtc.svg`, the transfer curve of the tt ramp bench on the first input, up and down (`gen/datasheet.tcl vtc`; the netlist's capacitors in their canonical order, so the curve is the same from one extraction to the next); `CELLS=` narrows |
| `make reports` | `reports/dls.md`, `reports/cmos.md` (above; each made under build/reports and copied, `report_current` compares them) and `reports/clkbuf_kit.md`: our clock buffers against the kit's `clkbuf`/`clkinv` of the same drive in one ngspice deck per frame and corner, at fanout 4 and on a 37.2 fF leaf net (sim/clkcmp.tcl; ideal 10 us edges at 0.40 V, so DLS figures there are not those behind a DLS driver); `reports/kit_cmos.md` (`make kitcmp`, below) |
| `make blocks` | a routed block per family (below) under `build/block` |

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| `lef_layout` | each macro's pin rectangles lie on the cell's li1 pin shapes, pins+OBS equal the GDS li1/met1 (XOR 0), SIZE equals the boundary, CLASS and SITE right | `damage_lef_pin_moved` (a rect of pin A moved one site); at the limit (`tests/lef_plant.py pin_edge`): dls_inv_2's pin A with a second rect, a copy of its rect's left (bottom) half moved right (up) until it touches the shape's edge (`damage_lef_pin_edge_right_inside`, `damage_lef_pin_edge_top_inside`: must pass) and one 5 nm grid step further (`damage_lef_pin_edge_right_past`, `_top_past`: must fail naming the rect off its li1 shape) |
| `lef_current` | `lib/lasso.lef`, `lib/lasso.tracks` and `lib/lasso.tapcell` equal `make lef`'s byte for byte | `damage_lef_stale` (a pin rect moved 5 nm) |
| `lef_openroad` | OpenROAD reads the LEF, makes rows of `lasso12t` and the tracks; every li1/met1 pin of a placed grid of all cells lands on a track crossing; taps by the tap rule and fillers fill the core | `damage_lef_site` (a macro on the kit's SITE), `damage_lef_tracks` (met1 tracks moved half a pitch) |
| `readme_sites` | each width the Cells table above states in sites ("(N and M sites", the row's cells in order; "against the kit's P and Q", their kit twins) equals its macro's SIZE over the 0.46 um site: in `lib/lasso.lef`, in a generator call's LEF for a cell outside the library (`lasso__nand3_1`), in the kit's `sky130_fd_sc_hd.lef` for a twin; the line names each cell that differs, and fails when the table states none (tests/readme_sites.tcl) | `damage_readme_sites` (a copy of README.md with the table's first count one higher: must fail naming that cell) |
| `liberty_current` | each committed `lib/*.lib` equals the regenerated one | `damage_liberty_stale` (one area figure changed in a copy) |
| `char_accuracy_tt_025C` | dls_inv_1's Liberty tables (the characterizer's step control) against the fine-step reference: delays within 1.5% of the reference entry, transitions 3%, internal energy 3% of its table's largest entry, the input charge the pin capacitance is read from 3% | `damage_char_steps_cut` (a copy of sim/char.tcl with a third of the breakpoints per edge: delay and transition entries off by up to 2.0% and 5.2%; with half of them, 0.9% and 1.7%, inside the stated errors), `damage_char_accuracy_<quantity>_<edge>_over`/`_under` (one entry, the table's first point, 1.02 times the stated error above or below the reference, per quantity and edge; a copy at 0.98 times passes), and the same at its last point (`..._over_last`/`_under_last`; the input charge is judged at one point) |
| `char_<tag>` | a part of `make corners` in CI (the case tests/fixtures/c-corners): `char_tt_n05C` lasso__inv_1, `char_ff_n05C` lasso__dls_inv_1, `char_ss_065C` lasso__dls_nand2_1, `char_ss_n05C` lasso__dls_inv_4, each characterized through the rule `make corners` uses, its record holding every arc's tables at that corner (the line gives the first point's delays and the output levels).  These checks and their damage (`make corner-results`, from no characterization) took 37 s on 2 jobs, 58 s of CPU | `damage_char_corner_parser` (the issue's input: a copy of gen/tables.tcl whose tag reader wants three digits after the n: char_tt_n05C must fail), `damage_char_source_stepping` (a copy of sim/char.tcl leaving ngspice its default operating point, source stepping on and a 10 us transient op: char_ss_n05C must fail), `damage_char_corner_unusable` (nothing planted: dls_buf_2 at ss_065C, whose output settles at 0.76 VDD: char_ss_065C must fail naming VOH) |
| (the characterizer's gates) | every input state's settled level clears VOH and VOL, else the cell has no tables at that corner; every state's output in the leakage run (settled apart, issue 50) lies within 5% of VDD of its state's settled level in the runs (tests/char_corner.tcl `levels`, on dls_nand2_1's run at ss_065C) | `damage_char_voh_past`, `damage_char_voh_inside` (the level at !A&!B, a settling run's, planted at 0.79 and 0.81 VDD), `damage_char_vol_past`, `damage_char_vol_inside` (at A&B, 0.11 and 0.09 VDD), `damage_char_op_past_above`, `_past_below`, `_inside_above`, `_inside_below` (the leakage run's output at !A&!B 1.02 and 0.98 times 5% of VDD above and below its settled level) |
| `badinput_corner_*` | a corner tag other than the form make corners writes (`tt_25C`, `tt_n5C`, `tt_n005C`, `xx_025C`, `tt_025`, `TT_025C`) ends sim/char.tcl in one line naming `corner` and the allowed form (a process of the kit's fet corners and three characters of whole degrees C, n for minus), non-zero, nothing written; tags are written and read in one place (gen/tables.tcl `lasso::corner_tag`, `lasso::parse_corner_tag`), the sweep's list from tables/families.tcl | `badinput_corner_twin` (`tt_n05C` must not be refused as a corner) |
| `datasheet_figures_current` | each cell's committed figures in `datasheets/img` equal those drawn from this build's GDS and tt ramp bench, byte for byte, each under 30 KB; a missing one fails | `damage_datasheet_figure_stale` (one byte of dls_inv_1's transfer curve changed in a copy) |
| `datasheet_liberty` | every figure each committed page `datasheets/<cell>.md` takes from the committed Liberty equals it (tests/datasheet_check.tcl, read apart from the writer, gen/datasheet.tcl: each entry found by the page's own words, its corner, load, the input transition it states and the column's heading, rise the output's `cell_rise`, fall `cell_fall`, `rise tr`/`fall tr` the transitions, `E rise`/`E fall` the `internal_power` group's `rise_power`/`fall_power` of that input's arc, looked up by value in the index its template names; and the units against the library's): the area, each pin's capacitance (the pins table's tt column of each family, a cell of several inputs each corner's too), every arc's delays, transitions and energies at every corner of its family and three loads, the leakage of every `when` state (or the `cell_leakage_power` of a cell without states) of every library holding the cell, each once, and a DLS cell's VOH and VOL (`lasso_voh`, `lasso_vol` at tt).  The tolerance is the page's rounding: half a unit of the last digit it states, three significant digits for delays, transitions and energies (0.05% to 0.5%), the Liberty's own four for capacitances and leakages, 0.01 um2 for the area, 0.1 mV for the levels; a swapped edge, a factor of 2, min for max, another corner, load or input transition lies far outside.  Measured: all 36 pages pass, 1649 figures (5 on a fill cell's page to 89 on a DLS NAND2's or NOR2's); delays, transitions and energies at most exactly half a unit off (a four-digit Liberty figure ending in 5), capacitances, leakages and levels equal (the page copies the Liberty's digits), areas within 0.8 of their tolerance.  The bench figures of a page (switch points, inner nodes, skew tolerance, a support cell's bench line) are `datasheet_current`'s | `damage_datasheet_<kind>_<side>_<past\|inside>` (one result, `damage_datasheet_limits`): for each kind (delay, transition, energy, capacitance, leakage, area, level), a copy of dls_inv_1's page with its first figure of that kind 1.05 times its tolerance above and below the Liberty's (must fail naming that figure alone) and 0.95 times (must pass); `damage_datasheet_swapped_liberty` (below) |
| `datasheet_current` | each committed page equals the one this build makes (`make datasheets` makes it under build/datasheets, beside the figures it links to, and copies it; tests/text_current.sh, the line counting the lines that differ and naming the first), so a page not regenerated after its Liberty, benches or skew results changed fails | `damage_datasheet_stale` (a copy of dls_inv_1's page with the last digit of its first table figure one up); `damage_datasheet_swapped_current` (below) |
| `case_datasheet_figures_<row>` | the case tests/fixtures/c-datasheet-figures (cases.tsv, a copy of shared/cases/c-datasheet-figures): each row's figure (page, corner, load, column) on the committed page within the row's tolerance (3%) of the value simulated outside the project (dls_inv_1 and inv_1, tt: delays and transitions at 0.5, 15 and 100 fF); one line per row, the row's number in the check's name.  Measured: 16 rows within 0.4% (dls_inv_1's fall transition at 0.5 fF, 5.25 against 5.23 ms) | the issue's input, `damage_datasheet_swapped_case`, `_liberty`, `_current` (tests/damage_datasheet.sh, one result `damage_datasheet_rise_fall_swapped`): a copy of the writer taking `cell_fall` for the rise column and `cell_rise` for the fall column (one word swapped in its list of Liberty groups), the case's pages regenerated by it from lib/ and this build's benches: the case must fail (its rise and fall rows), `datasheet_liberty` must fail on every page, and `datasheet_current` on every page |
| `report_current` | `reports/dls.md` and `reports/cmos.md` equal what this build's benches and skew runs make (`make reports` makes them under build/reports and copies them); needs the whole library | `damage_report_stale` (a copy of reports/dls.md with the last digit of its first table figure one up) |
| `arc_resim_<corner>` | every Liberty entry of every arc of every logic cell against a simulation built apart from the characterizer and its writer (tests/arc_resim.tcl): each arc (one per input, a copy of the cell on a supply of its own, the other inputs on the rails where that input controls the output) at six points of the library's index (its four corners, its middle and the point its header states the pin capacitance at), each input edge a transient of its own from the operating point before it, at fixed steps of 1/200 of the shorter of the output's transition and its delay (from a coarse run first), on a netlist assembled apart (the RC netlist's devices and resistors, the C-only netlist's capacitors lumped on each net's named node); which input edge makes the output rise is what the simulation shows.  Checked: cell_rise, cell_fall, rise_transition, fall_transition within 2% and 3% of the simulation, rise_power and fall_power within 5% of the arc's largest energy plus 1% of the edge's supply energy (the internal energy is that, less the load's and the leakage's: a DLS buffer's rise at ss into 100 fF is 2.9 fJ of 34 fJ), rise_capacitance, fall_capacitance and capacitance within 2%; the measurement reads from the library only its conditions (units, thresholds, supply, index, the capacitance's point), and is judged in a step of its own, so a copy of a library is judged against the same measurement.  Measured (every logic cell, tt and ss): delays within 0.94% (dls_nand2_1 at ss), transitions 0.70%, capacitances 0.46%, energies at most 0.89 of their limit (dls_clkbuf_4's rise at ss, 500 ms slew into 100 fF: 5.062 against 4.418 fJ, limit 0.72 fJ) | `damage_liberty_delay_halved` (cell_rise of dls_inv_2 halved), `damage_liberty_delay_halved_b` (cell_rise of nand2_1's B arc halved, its A arc left alone), `damage_rccap_raw` (above), `damage_inputs_swapped_arc` (the nand2_1 of `damage_inputs_swapped`, A and B exchanged on its series stack, extracted: its arcs against the library's); `damage_entries_*` (tests/cases/liberty_entries.plants, tests/damage_entries.tcl, in copies of the committed libraries): the case tests/fixtures/c-liberty-entries (nand2_1's B capacitances halved, dls_inv_4's A capacitances doubled, inv_4's rise and fall transitions exchanged, clkbuf_4's cell_rise and cell_fall exchanged at ss, dls_inv_2's rise and fall power exchanged, buf_8's rise_power halved: each must fail naming the cell and the entry; dls_buf_2's cell_leakage_power doubled: `leakage_when`), each committed library unchanged (every logic cell of its family must pass both checks; a measurement or bench missing fails the line), and per table (cell_rise, cell_fall, both transitions, both powers, both capacitances), nand2_1's B arc at tt and dls_nand2_1's at ss, one entry set 1.05 times its allowed difference above and below the simulation (must fail naming the input and the table) and 0.95 times (must pass), and the same on their A arcs (`damage_entries_limit_a_*`: the last arc, then the first, the other left alone) |
| `leakage_when_<corner>` | each `when` state's leakage_power of every logic cell equals the benches' operating point in that input vector, and its cell_leakage_power their mean, (sim/bench.tcl's op deck: a run apart from the characterizer's), within 5% plus VDD times the family's abstol (the solver's current resolution, below which the characterizer writes 0: 18 fW for CMOS, 0.04 fW for DLS), tt and ss; every input state named once.  The two share no solver floor: the Liberty's figure is a transient settled at gmin a hundredth of the frame's, the bench's an operating point at a thousandth (above; when both were operating points at the frame's gmin they agreed while both were 4-18% high).  Measured: CMOS within 0.5% (inv_16, A=0 at ss: 68.2 fW against 67.86 fW), the DLS cells within 1.3% (dls_inv_2, A=0, and dls_buf_2, A=1, at ss) | `damage_liberty_when_swapped` (nand2_1's most and least leaking states' `when` swapped in a copy of the CMOS tt library), `damage_liberty_leak_over`, `damage_liberty_leak_under` (nand2_1's first state at tt 1.02 times the tolerance above and below the bench's; a copy 0.98 times off must pass), `damage_liberty_leak_over_last`, `damage_liberty_leak_under_last` (its last state's), `damage_liberty_leak_over_dls`, `damage_liberty_leak_under_dls` (the same on dls_nand2_1 in the DLS ss library); `damage_leak_settle_*`, `damage_leak_gmin_*` (tests/damage_leak_limits.tcl: the measurement's own limits, a settled span 1.02 times `settle_agree` plus the floor off the span before, and a gmin step 1.02 times `leak_agree` off the one before, above and below, must be refused, 0.98 times taken; a settling transient one step short refused) |
| `case_nor2_settled` | the case tests/fixtures/c-nor2-settled (cases.tsv): each committed library's entry it names (CMOS NOR2's rise through A with B low, and control entries) within max(5%, 2 ps) of the value simulated outside the project from the settled start; one line per row | its first fifteen rows failed on the libraries characterized before every edge started from its operating point (nor2_2's cell_rise at the first point 10.8% fast) |
| `case_dls_leak_gmin_<process>_<state>` | the case tests/fixtures/c-dls-leak-gmin (cases.tsv, issue 50): each row's `when` state of a DLS cell in the committed library it names (dls_inv_1, dls_inv_8, dls_buf_1, dls_nand2_1, tt and ss) within its tolerance (3%) of the supply current settled outside the project by a 60 s transient at gmin 1e-18 (tests/leak_cases.tcl; one line per row, the state in the name as `nA_B` for `!A&B`).  Measured: every row within 0.8% (dls_inv_8, A at ss: 4.150 fW against 4.184 fW) | its fourteen rows failed on the libraries characterized at the frame's gmin (+4.2% to +16.2%) |
| `liberty_function_<corner>`, `liberty_function_committed_<corner>` | what each library states of a cell's logic is what the cell does in simulation (tests/liberty_function.tcl, one line per cell with an output and library, tt and ss, both families; `_committed` reads `lib/*.lib`, the other the library this run writes): each output's `function`, evaluated in every input state by a parser of the Liberty boolean syntax (`!` `'` `^` `&` `*` juxtaposition `\|` `+`, parentheses, 0 and 1, OpenSTA's precedence), equals the level the cell's bench settled to in that state (sim/bench.tcl's transient at the library's supply, each step's settled `s<k>_<out>` judged against the family's VOH/VOL as the benches judge it; the tie's operating point), and each input the simulated output depends on has a timing arc whose `timing_sense` (unstated: the one the function implies, as OpenSTA reads it) is that input's unateness in the simulated table, positive, negative or non-unate; no arc from an input the output ignores, and every cell of the library with an output is benched; a cell given whose function or bench cannot be read stops the check, and it and every cell after it fail (run_check: a line expected for each benched cell with an output).  The truth is the simulation of the extracted cell, never the table's function the Liberty writer and the Verilog model both come from; no table value is read.  Measured: 124 lines, 31 cells (29 logic cells and the tie in each family) per library, all pass | the case `tests/fixtures/c-liberty-function` (copied from `shared/cases`), its plants a table (`plants.txt`: library, cell, pin or arc, attribute, from, to) each planted in a copy of a committed library by `tests/damage_liberty_function.sh`, which passes when the planted cell's line fails on the planted attribute and every other cell's passes: `damage_liberty_function_nor2_as_nand2` (nor2_1 stated `!(A&B)`, tt CMOS), `_dls_nand2_as_nor2` (dls_nand2_2 stated `!(A\|B)`, ss DLS), `_buf_inverting` (buf_8 stated `!A`, ss CMOS), `_inv_positive` (inv_1's arc positive_unate, tt CMOS), `_dls_nor2_b_positive` (dls_nor2_1's B arc positive_unate, tt DLS); beside the case, `_dls_nor2_a_positive` (its A arc: tests/cases/liberty_function.plants); an arc's plant must fail naming its input |
| `sta_read` | OpenSTA reads each library with no warning and times a chain of its cells (tests/cases/*_chain.v, its SDC written from the flow spec in that library's units, below), and a path through every input pin of the chain (the nand2_1's and nor2_1's A and B of each family) | `damage_liberty_arc_removed` (A->Y of one cell removed: the path breaks) |
| `verilog` | Icarus and Yosys read each model; ports equal the table's; its specify arcs are the tt Liberty's timing arcs, one per input, each with the Liberty's delays at the middle of its table | `damage_verilog_delay_halved` (dls_inv_2's A arc), `damage_verilog_delay_halved_a`, `damage_verilog_delay_halved_b` (nand2_1's A arc, then its B arc, the other left alone) |
| `synth_map` | Yosys synthesizes `tests/cases/nandnor.v` (a few NANDs, NORs, an AOI and an OAI, and a two-bit adder written with `&`, `\|` and `~`) and maps it with `abc -liberty` onto a committed tt Liberty: the CMOS one (result `synth_map`, `SYNTH_LIB=` names another, mk/synth.mk; ABC reads its times in ns, that Liberty's unit) and the DLS one (result `synth_map_dls`, `SYNTH_LIB_DLS=`; ABC reads no `1ms` and its mapper counts whole picoseconds, so it reads a copy stating `1ns`: one scale for every time, a 13 ms delay 13094 ps rather than an overflowing 1.3e10; the CMOS library read at 100ps and at 1ps maps to the same netlist): no generic `$_` cell is left, every cell is one of the library's, and the mapped netlist, with the cells' Liberty functions, is equivalent to the design (`sat` proves a miter); the line counts the cells of each type (tests/synth_map.tcl) | `damage_synth_no_nand_nor`, `damage_synth_dls_no_nand_nor` (each Liberty without its nand2 and nor2 cells: ABC cannot map, synth_map fails) |
| `clkcmp_<frame>_<corner>` | each clock-buffer comparison run gave every figure for every cell | `damage_clkcmp` (clkbuf_4's output pull-up pfets removed in its netlist) |

## Blocks

`tests/cases/block_dls.v` and `block_cmos.v` are a small critical-path replica
(a clock tree of our clock buffers driving inverter and buffer chains,
each block's nand2 and nor2 cells in them, each side input B held
by a tie where A controls the output; taps, decap and fill are placed by
the flow) with a config each;
block_dls also carries four paths across the die (inputs pinned left,
outputs right) whose long input nets reach one minimum gate each.
`flow/block.tcl` runs OpenROAD on our LEF and Liberty only, placing as
ORFS does: floorplan on `lasso12t` rows, taps by the tap rule
(`lib/lasso.tapcell`), PDN on the met1 rails, a placement without the
ports, the ports placed beside the cells they meet and the placement again
with them, CTS (with no flip-flops in the library, buffer inputs are the
sinks), detailed placement and `optimize_mirroring` (cells flipped
left-right), global routing, `repair_antennas` with `lasso__diode_2`
(its legalization puts every cell back in its row's orientation, so
`optimize_mirroring` runs again after it), detailed routing (antennas
checked and repaired again, mirrored again), fill and decap, one SPEF per
RC corner; `flow/merge_gds.py` merges our cells' GDS into the routed DEF.
`flow.rpt` counts the row cells (taps aside) flipped left-right in the
final DEF: block_dls 12, block_cmos 6 (each `block_route` line gives it).

**The flow spec.**  `flow/constraints.tcl` holds every constraint of the
flow, in SI, one `flow::` call per entry, each number with its reason;
`flow/spec.tcl` loads it (with the family frame of tables/families.tcl)
and answers make, `flow/block.tcl` and the checks:

- corners, each with its process, temperature, supply (a fraction of the
  family's VDD, the one the libraries are characterized at) and RC corner:
  tt with nom, ss with max, ff with min, the RC rules the kit's OpenRCX
  decks (`$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre`);
  the first is the one placement and CTS see;
- per family: input transition, output load, timing derates early and
  late, max transition, max capacitance, max fanout;
- per design (the blocks and the sta_read chains): clock (port or
  virtual) and period, setup uncertainty, input and output delays.

| | DLS (block_dls) | CMOS (block_cmos) | why |
| --- | --- | --- | --- |
| period | 6 s | 4 ns | an output launched by the falling edge is captured at the next rising one, half a period later; ss sets it |
| setup uncertainty | 150 ms | 0.1 ns | 2.5% of the period (OpenLane's 0.25 ns on a 10 ns clock); none for hold (an edge against itself, skew computed) |
| input, output delay | 0 | 0 | the ports stand for registers of the same clock at the block's edge |
| input transition | 30 ms | 0.08 ns | the edges our clock buffers give at tt |
| output load | 5 fF | 14 fF | four minimum-gate inputs (dls_inv_1 1.19 fF, inv_1 3.31 fF) |
| derate early / late | 0.95 / 1.05 | 0.95 / 1.05 | on-chip variation, as OpenLane derates sky130 |
| max transition | 475 ms | 0.75 ns | inside the tables (500 ms, 1.5 ns): CMOS at half, as the kit's flows hold sky130_fd_sc_hd; DLS at the end over the late derate (at ss a dls_buf_2 driving a port 38 um away reaches 0.44 s) |
| max capacitance | 50 fF | 50 fF | half the tables' largest load (100 fF), the margin of CMOS's slews (block_cmos's inv_16 into inv_16: 46-48 fF) |
| max fanout | 10 | 10 | as the kit's flows hold sky130_fd_sc_hd |

The SDCs are written, never typed: `tclsh flow/spec.tcl sdc DESIGN LIB
OUT.sdc` converts the spec to LIB's units (its `time_unit` and
`capacitive_load_unit`: DLS ms, CMOS ns, fF), which OpenROAD and OpenSTA
apply to every SDC number when LIB is the first library they read: make
writes `build/block/BLOCK.sdc` from the block's tt Liberty, and sta_read
writes each chain's beside its log.  `flow/block.tcl` extracts one SPEF per
RC corner the spec names (`build/block/BLOCK/route.{nom,max,min}.spef`);
each corner's checks read that corner's Liberty and the SPEF of its RC
corner.  make times a block at each corner of the spec whose Liberty this
run has (`CORNERS`, default `tt_025C ss_025C`); ff with its Liberty built
(`make build/lib/lasso__ff_025C_1v80.lib build/lib/lasso_dls__ff_025C_0v40.lib`,
both among `make corners`' libraries):
`make block-results LIBDIR=build/lib CORNERS="tt_025C ss_025C ff_025C"`.

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| `block_cells` | the routed DEF holds every logic cell of the block's family, tap, tie, decap and the three fills, and in block_dls the antenna diode (its four paths across the die make the nets that need one); the line counts each | `damage_block_cells` (block_dls's dls_inv_4 made dls_inv_2 in a copy of its DEF) |
| `block_route` | detailed routing ends with 0 violations and every net routed; some row cells are flipped left-right in the final DEF (flow.rpt, after antenna repair and fill); `check_antennas` finds no net on the final db (the line gives the antenna nets after global routing and the diodes inserted) | `damage_block_moved` (an instance moved two sites off its routed pins) |
| `block_drc_magic`, `block_drc_klayout` | the merged GDS is clean in Magic full DRC and the kit deck | `damage_block_spacing_magic`, `damage_block_spacing_klayout` (met1 planted too close beside a routed net) |
| `block_lvs` | the extracted merged GDS matches the routed Verilog (our CDL per cell) uniquely, with no property error in any subcircuit; every cell's subckt in the reference lists its ports in the order of its macro in lib/lasso.lef, the LEF the block was placed with (the lvs check's port comparison; the block's own top, which OpenROAD's write_cdl lists sorted, is matched by name) | `damage_block_net_cut` (a routed net cut), `damage_block_width` (a pfet of dls_inv_1 widened by 0.1 um in the merged GDS), `damage_block_lvs_ports` (dls_nand2_1's A and B swapped on its subckt line in block_dls's reference, and its instance's nets with them, as write_cdl writes from that line: netgen matches, the port order fails) |
| `block_sta_<corner>` | OpenSTA on the routed netlist with the corner's Liberty and the SPEF of its RC corner meets the SDC (derates and uncertainty in) with no unconstrained endpoint, every endpoint the design holds is timed, and no pin passes the max transition, capacitance or fanout OpenSTA holds it to (`report_check_types`: the spec's, or the pin's own in the Liberty); the line gives the worst pin of each against its limit.  The endpoints expected are read from the routed netlist, not typed in: every output port whose fan-in (through every instance, input pins to outputs, whatever its Liberty function) reaches an input port; each must have a constrained path (`find_timing_paths -to` the port), and the line counts those timed against those expected (block_dls 8 of 8, `held` fed by a tie alone; block_cmos 4 of 4).  A Liberty function that holds a gate with a tied side input constant makes OpenSTA drop its paths without listing them unconstrained (check_setup, `report_checks -unconstrained` say nothing of them) | `damage_<block>_sta_<corner>_past` and `_inside`, each block at each corner (`tests/damage_sta_slack.tcl`, `mk/block_slack.mk`): a copy of the SDC whose clock period gives a worst slack of -1% of the period (must fail on negative slack) and +1% (must pass), the period found from the slope of slack against period, measured by two runs of the check (0.500 per unit of period in block_dls, 0.499 and 0.501 in block_cmos: the worst path is launched by the falling edge), and the plant counted only where the slack it gave is within half the margin of the one planted (block_dls tt: period 875.561 ms, slack -8.756 ms, fails; 911.298 ms, +9.113 ms, passes; block_cmos ss: 2.718 ns, -0.026 ns; 2.828 ns, +0.029 ns); `damage_block_sta_unconstrained` (no output delay on q0), `damage_liberty_function_block_dls_nor2_as_nand2` (block_dls at tt with a copy of its Liberty stating dls_nor2_2, side input B tied low, as `!(A&B)`: fails naming q2, 7 of 8 timed) |
| `flow_spec_<corner>` | what OpenSTA read equals the spec (each within a relative 1e-4, above OpenSTA's single precision), each read back from the tool: the clock's period and source (`get_property`) and its setup uncertainty (the worst setup path's report), the limits it holds the worst pin to, the library it holds (its own name) and that library's voltage and temperature, the derates as applied (the worst late and early arrival over the same with the derates unset), and the RC corner of the parasitics it holds (every net's wire capacitance that of the corner's SPEF, each RC corner's read apart) | `damage_block_spec_<item>_past_<corner>` (a copy of block_dls's SDC with its clock period, setup uncertainty or late derate 1.0002 times the spec's, at tt and at ss: must fail on that item) and `damage_block_spec_<item>_inside_<corner>` (1.00005 times: must pass), `damage_block_spec_spef` (the ss checks given tt's SPEF, nom: fails on the RC corner), `damage_block_spec_derate` (the SDC's late derate dropped: fails on the derate) |

## CMOS cells against the kit

`make kitcmp` writes `reports/kit_cmos.md` (with CELLS narrowed,
`build/kitcmp/kit_cmos.md`): each CMOS cell beside the kit's hd cell of the
same function and drive (`gen/list.tcl kit`), both extracted from their
layout by `sim/extract.tcl` (the kit's .mag read from the PDK at run time,
mk/kit.mk), at tt and ss, 1.80 V, 25 C: FO4 delay, slew and energy per
transition, input capacitance, leakage in each input state (`op` on the
C-only netlists), area (LEF SIZE), and delay, slew and energy on 10 fF and
50 fF behind an ideal 50 ps ramp; each with its ratio ours/kit.  A cell of
several inputs (nand2, nor2) has each figure from every input, the other
inputs (of the cell, its FO4 driver and loads) held at the first values that
let that input alone move the output, found from the table's function
(`kit::sensitize`: nand2's other input at 1, nor2's at 0), and its leakage in
all four states; a one-input cell's bench deck is the one it always had.
The leakage `op` runs in a deck of its own, solved to abstol 1e-17 A (the
frame's 1e-14 A, kept for the benches, lies above two off nfets' leakage at
ss: nand2_1, a few fA) with gmin stepped down as the benches do
(`sim::leak_op_lines`).
One ngspice run per pair and corner (`sim/kitcmp.tcl`, under build/kitcmp;
`make -j` runs pairs side by side); the report's Method section says how
each figure is taken.

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| `kitcmp_<corner>` | each pair's run gave every figure of both cells, from every input and in every input state (positive, but for one edge's signed energy; leakage above the op's abstol) and full-swing outputs after every hold | `damage_kitcmp_output_open` (buf_2's output port cut from the cell in its netlist), `damage_kitcmp_pullup_lvt` (buf_2's pull-ups back on pfet_01v8: its leakage must enter the figures list at tt and ss), `damage_kitcmp_input_open` (nand2_1's input B cut from the cell in its netlist: kitcmp_tt fails on the figures from B) |
| `kitcmp_drive_<corner>` | within each CMOS cell type the delay at 50 fF falls with drive (inv 1 to 16, buf 2 to 16, clkbuf 4 to 16, nand2 and nor2 1 to 2 from each input): a large cell whose gates are fed through kilohms of poly is not faster | `damage_kitcmp_drive` (inv_16's run replaced by inv_8's figures), `damage_kitcmp_drive_first` (inv_2's by inv_1's: the first inverter compared) |

### Energy in the Liberty

`internal_power` holds the energy per output edge that the cell itself
takes: VDD times the supply's charge over the edge, less the settled
leakage over that time, and on a rising output less the charge put on the
load (C VDD^2, which OpenSTA counts as switching power).  An inverter's
`fall_power` is negative, and the method is right: the input edge that makes
the output fall also turns the pull-up off, and the charge it puts on the
pull-up's gate (overlap and channel towards VPWR and the well) leaves the cell
through VPWR, back into the supply.  That energy was paid by the input's
driver (its rise energy, our pin capacitance).  `tclsh sim/fall_energy.tcl
CELL CORNER DIR` measures it on the RC netlist the Liberty reads: with the output held at
VDD by a source, so no current can flow through the pull-up, lasso__inv_16's
rising input (100 ps ramp, tt) pushes 38.1 fC into the supply; with the output
free on 0.5 fF the net is 30.5 fC into the supply, -54.9 fJ, beside the
Liberty's -54.37 fJ at the nearest point (0.1 ns 20-80% slew, 0.5 fF); for
inv_1 2.10 fC and 1.33 fC (-2.39 fJ; the Liberty's -2.438 fJ).  Buffers' falls are positive: their
first stage draws.  The kit's Liberty has negative `fall_power` too (it takes
half of C VDD^2 off each edge).

## Figures not yet met

`FIGURES.md` lists every goal a measurement misses: the figure, its goal,
its value and the command that measures it again.  `make figures` writes the
run's list (`sim/figures.tcl`, from the benches of that run) into
build/FIGURES.md and prints it; `make test` prints it before the closing
count, and `make figures-update` copies it over the committed one.  Goals
measured today: leakage of each DLS cell of one or two inputs against
its two-stack hvt reference of the same function and input size (above:
inverter, NAND2, NOR2, buffer), each input state (named as A=1,B=0), tt and
ss (DLS / two-stack <= 1.00); each CMOS cell against its kit twin (above), tt and ss: ours/kit
of the delay and of the energy per transition at 50 fF (means of rise and
fall) <= 1.00, of the leakage in each input state <= 1.00, of the area
<= 1.50; the threshold-skew tolerance of each DLS logic cell, each transition
through each input, tt and ss: fail point >= 4 sigma-VTH (`skew_<corner>`).
No release is tagged while the list holds a row.

**The brief in the list.**  `tests/cases/brief.tcl` is the brief as a
checklist, in the project's words: a row for each cell of both releases by
name and drive, each view, each CI corner, each check CI must run, each
must-pass figure, each planted fault the brief names, and `make mep`; each
row with its probe (a cell: its macro in the run's LEF and a PASS line of
every check a cell of its class gets, the classes and their checks listed
at the top of the file; a check: its PASS line, for one name or for every
cell of a class; a fault: its damage line PASS; a target: its make rule).
With the whole library, `make test` runs `sim/brief.tcl` after every other
result and the list gains a row, `not built` and why, for every part whose
probe fails; so the list is empty only when every part is built and every
figure met.  Today it names the next release's flip-flop and `make mep`.  `tests/cases/issue_cases.tcl`,
which the checklist sources, holds in the same form each case an issue
filed (tests/fixtures/c-*): every row with the result lines `make test`
makes for it, so a case whose row fails is listed `not built` too.

| check | what it proves | damage that proves it can fail |
| --- | --- | --- |
| `figures_current` | the committed FIGURES.md names the same rows as this run's list (values move in their last digits between runs; a figure met or newly missed, or a part built, changes the file) | `damage_figures_row_dropped` (the committed list without its first row) |
| (the brief's rows) | each part of the checklist whose probe fails in the run is a `not built` row of the list | `damage_brief_lef` (the LEF without lasso__dls_inv_8's macro: that cell's row appears), `damage_brief_probe` (a row probed by a check no run makes is listed `not built`), `damage_brief_timing` (copies of reports/ci_timing.md with the whole run at 60 min 1 s, and measured on 3 cores, are each listed `not built`; at 60 min 0 s on 2 cores the row holds) |

## CI

`.ci/run` runs `make test` on a clean clone, after it has installed the
Debian packages the run uses (`apt-get update`, then make, tcl, python3,
perl, gawk, sed, grep, coreutils, findutils, diffutils, util-linux: as root
or through sudo) and checked that each EDA tool is on PATH at the version
the library is checked with or newer (magic 8.3, netgen 1.5, klayout 0.30,
ngspice 45, openroad 26Q2, sta 3.1, yosys 0.69, iverilog 13.0) and that
`PDK_ROOT` holds sky130A and `FLOW_HOME` ORFS's sky130hd platform: each
one missing is one line and a non-zero exit before any stage starts.  It
passes with an empty HOME (`HOME=$(mktemp -d) bash .ci/run`).
`make test` runs every recipe line through `tests/timed_sh`, which logs
its target and its wall and CPU time; at the end it prints the run's
recipe time in core-minutes and the five longest stages (`tests/stages.txt`
puts every result and build file in one stage).  `tests/time_stages.sh
OUT.md` runs `make test` from an empty build/ with every ngspice process
profiled (`tests/ngspice_shim`: netlist load, analyses, transient points
from ngspice's `rusage`), then `tests/timing_report.sh OUT.md [BEFORE.md]`
writes the stage table, the ngspice time per kind of run and per logic cell
and corner, beside an earlier report when given (run it pinned, `taskset -c
0,1`, for the two cores CI may have).  `reports/ci_timing.md` is its last
run (commit ee426f7: 33.3 min and 66 core-minutes on two cores, 1621
checks), against `reports/ci_timing_before.md`, the run before (9925fbc:
31.2 min, 62 core-minutes, 1358 checks): the benches' stage grew by 3.2
core-minutes (the limit plants, ngspice kind "limits", 347 s against 198:
the plants in both orders of issue 54 and those just past and inside the
gates of issue 55), while characterization, now two ngspice processes per
cell and corner (the runs and the leakage deck, `sim::settle_lines`), took
651 s against 717.

Build output lives under `build/` (ignored by git, as are `*.spef`, `*.def`
and `*.log` anywhere; a fixture a test reads is committed all the same).
