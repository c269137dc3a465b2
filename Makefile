# lasso-leak: build the library (`make`) and check it (`make test`).
# CELLS= narrows either to some cells, e.g. make test CELLS="lasso__inv_1 lasso__tap_1".

# bash, through tests/timed_sh: with RECIPE_TIMES set (make test) each recipe
# line's target and time are logged for tests/stage_times.sh
SHELL := $(CURDIR)/tests/timed_sh
.SHELLFLAGS = $@ -c
export SHELLOPTS := pipefail
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
NPROC ?= $(shell nproc)
# Magic on a script (its last word), exiting 1 when the script raises
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc gen/magic_run.tcl

ALL_CELLS := $(shell tclsh gen/list.tcl cells)
CELLS ?= $(ALL_CELLS)
# CELLS narrower than the library: stages that need the whole library add
# their names to WHOLE and are left out, said in one line
NARROW := $(filter-out $(CELLS),$(ALL_CELLS))
WHOLE :=
# make -jN as given; without -j, one job per core
JOBS := $(if $(filter -j%,$(MAKEFLAGS)),,-j$(NPROC))
TAP := lasso__tap_1
B := build
C := $(B)/cells
T := $(B)/test
R := $(T)/res
EXT := $(B)/ext
VER := $(B)/verilog
SIMD := $(B)/sim
# the family inverters that drive bench inputs
DRIVERS = $(filter lasso__dls_inv_% lasso__inv_%,$(ALL_CELLS))
SRC := $(wildcard gen/*.tcl tech/*.tcl tables/*.tcl) bin/lasso
# the Liberty corners of this run, PROCESS_TEMP (mk/liberty.mk characterizes
# them, mk/block.mk times the blocks at the flow spec's corners among them)
CORNERS ?= tt_025C ss_025C
# the flow spec and what it reads: the SDCs and the blocks' corners come from it
FLOW_SPEC := flow/spec.tcl flow/constraints.tcl tables/families.tcl gen/libparse.tcl
CHECKS := $(wildcard tests/*)

.PHONY: all lib test results bench clean balance reports
# views and netlists are kept, not treated as intermediates
.SECONDARY:
all: lib
lib: $(CELLS:%=$(C)/%.mag)

# ---- build: one generator call per cell, checked as it is made ---------------------
# bin/lasso writes .mag .gds .lef .cdl .v and .check (its self-check: Magic full
# DRC between taps, the kit KLayout deck, LVS against the CDL) only when all pass
$(C)/lasso__%.mag $(C)/lasso__%.gds $(C)/lasso__%.cdl $(C)/lasso__%.check: $(SRC)
	@mkdir -p $(B)/log
	@n=$*; bin/lasso -o $(C) $${n%_*} $${n##*_} > $(B)/log/lasso__$*.log 2>&1 \
	  || { tail -1 $(B)/log/lasso__$*.log; exit 1; }
	@echo "built lasso__$*"

$(B)/template.txt: tech/template.tcl gen/list.tcl
	@mkdir -p $(B)
	tclsh gen/list.tcl template > $@

# ---- extraction for simulation, Verilog models -----------------------------------
$(EXT)/%.spice $(EXT)/c/%.spice: $(C)/%.mag sim/extract.tcl
	@mkdir -p $(EXT)
	env CELLDIR=$(C) CELL=$* OUTDIR=$(EXT) $(MAGIC) sim/extract.tcl < /dev/null > $(EXT)/$*.log 2>&1

# specify delays from the committed tt Liberty
$(VER)/%.v: $(SRC) gen/verilog.tcl gen/views.tcl gen/libparse.tcl $(wildcard lib/*_tt_*.lib)
	@mkdir -p $(VER)
	tclsh gen/views.tcl verilog $* $@ lib

# ---- per-cell checks ------------------------------------------------------------
# the build's self-check: drc_magic, drc_klayout and lvs, one line each
SELF_CHECKS := drc_magic drc_klayout lvs
$(R)/%.selfcheck: $(C)/%.check
	@mkdir -p $(R)
	@for k in $(SELF_CHECKS); do \
	  grep -q "^RESULT [A-Z]* $* $$k " $< && sed -n "s/^RESULT \([A-Z]* $* $$k .*\)/\1/p" $< \
	  || echo "FAIL $* $$k no result in $<"; done > $@

$(R)/%.inv: $(C)/%.gds $(B)/template.txt tests/invariants.py
	@mkdir -p $(R) $(T)/magic
	tests/run_check $* height $(T)/magic/$*.inv.log -- klayout -b -r tests/invariants.py \
	  -rd gds=$< -rd template=$(B)/template.txt > $@

# ngspice benches on the extracted netlist, per cell, family and corner
# (target stem: CELL.FAMILY_CORNER)
.SECONDEXPANSION:
$(R)/%.sim: $(EXT)/$$(basename $$*).spice $(VER)/$$(basename $$*).v $(DRIVERS:%=$(EXT)/c/%.spice) \
            sim/bench.tcl sim/lib.tcl tables/families.tcl
	@mkdir -p $(R) $(SIMD)
	c=$(basename $*); fc=$(subst .,,$(suffix $*)); \
	tests/run_check $$c - $(SIMD)/$*.out -- env EXTDIR=$(EXT) DRVDIR=$(EXT)/c VDIR=$(VER) \
	  tclsh sim/bench.tcl $$c $${fc%_*} $${fc##*_} $(SIMD) > $@
	@echo "benched $*"

# ---- abutment and tap arrays (tests/abut.tcl) ---------------------------------------
# orientN: part N of every ordered pair in all four left/right flips, rows above and
# below; randomN: random rows and flips as tapcell taps them (seed N); tapped: each
# cell between two taps at the tap rule's distance (latch-up reach)
ABUT_PARTS := 1 2 3 4
ABUTS := $(ABUT_PARTS:%=orient%) random1 random2 tapped
abut_cells = $(if $(filter tapped,$(1)),$(filter-out $(TAP),$(CELLS)),$(CELLS))
# $(call ABUT,celldir,cells,outdir,name,mode,part or seed,parts)
# the cells tests/abut.tcl places besides those under test: the tap, the fill
# cells (widest first) and the spacers a placer puts beside a cell between taps
ABUT_FILLS := lasso__fill_4 lasso__fill_2 lasso__fill_1
ABUT_SPACERS := lasso__decap_4 lasso__tie_1
ABUT_AUX := $(patsubst %,$(C)/%.mag,$(TAP) $(ABUT_FILLS) $(ABUT_SPACERS))
ABUT = env CELLDIR=$(1) TAPDIR=$(C) TAP=$(TAP) FILLS="$(ABUT_FILLS)" SPACERS="$(ABUT_SPACERS)" \
	  CELLS="$(2)" OUTDIR=$(3) NAME=$(4) MODE=$(5) PART=$(6) SEED=$(6) PARTS=$(7) \
	  $(MAGIC) tests/abut.tcl < /dev/null
$(T)/abut/%/abut.gds $(R)/abut_%.drc_magic &: $(CELLS:%=$(C)/%.mag) $(ABUT_AUX) $(CHECKS)
	@mkdir -p $(T)/abut/$* $(R)
	tests/run_check abut_$* drc_magic $(T)/abut/$*/magic.log -- \
	  $(call ABUT,$(C),$(call abut_cells,$*),$(T)/abut/$*,abut_$*,$(shell echo $* | tr -d 0-9),$(shell echo $* | tr -dc 0-9),$(words $(ABUT_PARTS))) \
	  > $(R)/abut_$*.drc_magic

$(R)/abut_%.drc_klayout: $(T)/abut/%/abut.gds
	tests/run_check abut_$* drc_klayout $(T)/abut/$*/klayout.out -- gen/drc_klayout.sh abut_$* $< $(T)/abut/$*/abut.lyrdb > $@

# an NPC box where a poly contact's own NPC sat before NPC bands, 0.085 um from
# inv_1's left edge: two left edges facing must fail npc.2 in the kit deck, in
# the pairs (orient) and in random rows (random, seed 1)
NPC_DAMAGE := npc_edge_orient npc_edge_random
$(NPC_DAMAGE:%=$(R)/damage_%): $(R)/damage_npc_edge_%: $(C)/lasso__inv_1.mag $(ABUT_AUX) $(CHECKS)
	@rm -rf $(T)/damage/npc_$* && mkdir -p $(T)/damage/npc_$* $(R)
	tclsh tests/plant_npc.tcl $(C) lasso__inv_1 $(T)/damage/npc_$* > $(T)/damage/npc_$*/plant.log
	{ $(call ABUT,$(T)/damage/npc_$*,lasso__inv_1,$(T)/damage/npc_$*,abut_$*,$*,1,1) && \
	  gen/drc_klayout.sh abut_$* $(T)/damage/npc_$*/abut.gds $(T)/damage/npc_$*/abut.lyrdb; \
	} > $(T)/damage/npc_$*/check.log 2>&1 || true
	tests/lef_verdict.sh npc_edge_$* drc_klayout:npc.2 $(T)/damage/npc_$*/plant.log $(T)/damage/npc_$*/check.log > $@

# two dls_clkbuf_8 side by side as one cell between two taps: beyond the tap rule,
# Magic must find diffusion out of a tap's reach
$(R)/damage_tap_rule: $(R)/damage_%: $(C)/lasso__dls_clkbuf_8.mag $(ABUT_AUX) $(CHECKS)
	@rm -rf $(T)/damage/$* && mkdir -p $(T)/damage/$* $(R)
	echo "PLANTED lasso__dls_clkbuf_8 two copies side by side as one row cell" > $(T)/damage/$*/plant.log
	env WIDE=2 $(call ABUT,$(C),lasso__dls_clkbuf_8,$(T)/damage/$*,abut_tapped,tapped,,) > $(T)/damage/$*/check.log 2>&1 || true
	tests/lef_verdict.sh $* drc_magic:LU.2 $(T)/damage/$*/plant.log $(T)/damage/$*/check.log > $@

# an hvt pfet as wide as the template's pfets: its HVTP 0.10 um below the top
# edge faces the mirrored row's 0.20 um away; random rows must fail hvtp.2 in
# the kit deck
$(R)/damage_hvtp_rows: $(R)/damage_%: $(SRC) $(ABUT_AUX) $(CHECKS)
	@rm -rf $(T)/damage/$* && mkdir -p $(T)/damage/$* $(R)
	env OUTDIR=$(T)/damage/$* $(MAGIC) tests/plant_hvtp.tcl < /dev/null 2>&1 | grep '^PLANTED' > $(T)/damage/$*/plant.log || true
	{ $(call ABUT,$(T)/damage/$*,lasso__inv_hvtp_1,$(T)/damage/$*,abut_random,random,1,1) && \
	  gen/drc_klayout.sh abut_random $(T)/damage/$*/abut.gds $(T)/damage/$*/abut.lyrdb; \
	} > $(T)/damage/$*/check.log 2>&1 || true
	tests/lef_verdict.sh $* drc_klayout:hvtp.2 $(T)/damage/$*/plant.log $(T)/damage/$*/check.log > $@

ABUT_RESULTS := $(foreach a,$(ABUTS),$(R)/abut_$(a).drc_magic $(R)/abut_$(a).drc_klayout) \
                $(NPC_DAMAGE:%=$(R)/damage_%) $(R)/damage_tap_rule $(R)/damage_hvtp_rows

# ---- planted damage: each must fail the checks named (CHECK=PASS: must pass) --------
# the spacing plants one grid step past the rule and at the rule itself
DAMAGE := li_spacing_past li_spacing_inside poly_spacing_past poly_spacing_inside contact_removed n2_cut gate_y_to_a x_cut pin_off_track nwell_moved inputs_swapped \
          dls_nor2_gate_y_to_a dls_nand2_n2_cut dls_nand2_inputs_swapped rail_vgnd_narrow rail_vpwr_narrow
li_spacing_past_CHECKS      := drc_magic:li.3 drc_klayout:li.3
li_spacing_inside_CHECKS    := drc_magic=PASS drc_klayout=PASS
poly_spacing_past_CHECKS    := drc_magic:poly.2 drc_klayout:poly.2
poly_spacing_inside_CHECKS  := drc_magic=PASS drc_klayout=PASS
contact_removed_CHECKS := lvs
n2_cut_CHECKS          := lvs
gate_y_to_a_CHECKS     := lvs
x_cut_CHECKS           := lvs
pin_off_track_CHECKS   := pins
nwell_moved_CHECKS     := nwell
rail_vgnd_narrow_CHECKS := rails:VGND
rail_vpwr_narrow_CHECKS := rails:VPWR
inputs_swapped_CHECKS  := lvs
dls_nor2_gate_y_to_a_CHECKS     := lvs
dls_nand2_n2_cut_CHECKS         := lvs
dls_nand2_inputs_swapped_CHECKS := lvs

DAMAGE_CELLS := lasso__inv_1 lasso__dls_inv_2 lasso__dls_buf_2 lasso__nand2_1 lasso__dls_nand2_1 lasso__dls_nor2_1 $(TAP)
$(R)/damage_%: $(DAMAGE_CELLS:%=$(C)/%.mag) $(DAMAGE_CELLS:%=$(C)/%.cdl) $(B)/template.txt $(CHECKS)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_$* $(T)/damage/$*.log -- env TEMPLATE=$(B)/template.txt \
	  tests/damage.sh $* $(C) $(T)/damage/$* $($*_CHECKS) > $@

# ---- XOR against the kit's cells -------------------------------------------------
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
$(R)/%.xor: $(C)/%.gds tests/xor_kit.py
	@mkdir -p $(R) $(T)/xor
	tests/run_check $* xor_kit $(T)/xor/$*.log -- klayout -b -r tests/xor_kit.py -rd cells=$< -rd kit=$(KIT_GDS) > $@

# a renamed, mirrored copy of a kit cell must be caught
$(R)/damage_kit_copy: tests/xor_kit.py tests/kit_copy.py
	@mkdir -p $(R) $(T)/damage/kit_copy
	klayout -b -r tests/kit_copy.py -rd kit=$(KIT_GDS) -rd src=sky130_fd_sc_hd__buf_4 \
	  -rd dst=lasso__kitcopy_1 -rd out=$(T)/damage/kit_copy/lasso__kitcopy_1.gds > $(T)/damage/kit_copy/plant.log
	klayout -b -r tests/xor_kit.py -rd cells=$(T)/damage/kit_copy/lasso__kitcopy_1.gds -rd kit=$(KIT_GDS) \
	  > $(T)/damage/kit_copy/xor.log 2>&1; \
	if grep -q '^RESULT FAIL lasso__kitcopy_1 xor_kit' $(T)/damage/kit_copy/xor.log; then st=PASS; else st=FAIL; fi; \
	echo "$$st lasso__kitcopy_1 damage_kit_copy planted $$(sed -n 's/^PLANTED [^ ]* //p' $(T)/damage/kit_copy/plant.log);" \
	  "xor_kit says: $$(sed -n 's/^RESULT [A-Z]* [^ ]* xor_kit //p' $(T)/damage/kit_copy/xor.log)" > $@

# electrical damage: each must fail the bench check meant for it
SIM_DAMAGE := hyst_gate_y_to_a func_n2_cut hyst_dls_nor2_gate_y_to_a func_dls_nand2_n2_cut inner_lost \
              unbalanced unbalanced_b fill_short decap_open tie_open diode_open
$(R)/simdamage_%: $(DAMAGE_CELLS:%=$(C)/%.mag) $(EXT)/lasso__dls_inv_2.spice $(EXT)/lasso__fill_1.spice $(EXT)/lasso__decap_4.spice \
                  $(EXT)/lasso__tie_1.spice $(EXT)/lasso__diode_2.spice $(DRIVERS:%=$(EXT)/c/%.spice) $(CHECKS) \
                  sim/bench.tcl sim/lib.tcl
	@mkdir -p $(R) $(T)/simdamage
	tests/run_check - damage_$* $(T)/simdamage/$*.log -- tests/damage_sim.sh $* $(C) $(EXT) $(T)/simdamage/$* > $@
# the two-input DLS twins' loads are healthy copies of the cell
$(R)/simdamage_hyst_dls_nor2_gate_y_to_a: $(EXT)/lasso__dls_nor2_1.spice
$(R)/simdamage_func_dls_nand2_n2_cut: $(EXT)/lasso__dls_nand2_1.spice
# nand2_1's B pull-up narrowed: balance_tt is judged on its worst input
$(R)/simdamage_unbalanced_b: $(EXT)/lasso__nand2_1.spice $(EXT)/c/lasso__nand2_1.spice

$(R)/badinput: $(SRC) $(C)/lasso__inv_1.mag tests/badinput.sh
	@mkdir -p $(R)
	tests/badinput.sh $(C) $(T)/badinput > $@

# ---- the whole check -----------------------------------------------------------
SIMS := $(shell tclsh gen/list.tcl benches $(CELLS))
CELL_RESULTS := $(foreach c,$(CELLS),$(R)/$(c).selfcheck $(R)/$(c).inv $(R)/$(c).xor) \
                $(SIMS:%=$(R)/%.sim)
RESULTS := $(CELL_RESULTS) $(ABUT_RESULTS) $(DAMAGE:%=$(R)/damage_%) \
           $(R)/damage_kit_copy $(SIM_DAMAGE:%=$(R)/simdamage_%) $(R)/badinput

# each later stage (views, block) keeps its rules in mk/ and adds to RESULTS
include $(sort $(wildcard mk/*.mk))

.PHONY: cell-results
results: $(RESULTS)
cell-results: $(CELL_RESULTS)

# the figures list reads every other result (the brief's probes): it comes last
TIMES := $(abspath $(T))/times
test:
	@rm -rf $(R) $(FIG) $(BRIEF_ROWS) $(TIMES) && mkdir -p $(T) && date +%s > $(TIMES).start
	$(if $(WHOLE),@echo "make test: CELLS narrows the run; these stages need the whole library and are left out: $(strip $(WHOLE))")
	-@RECIPE_TIMES=$(TIMES) $(MAKE) -s --no-print-directory -k $(JOBS) $(filter-out $(FIG_RESULTS),$(RESULTS))
	-@RECIPE_TIMES=$(TIMES) $(MAKE) -s --no-print-directory -k $(JOBS) results
	@tests/stage_times.sh $(TIMES) $$(( $$(date +%s) - $$(cat $(TIMES).start) ))
	$(if $(NARROW),@echo "FIGURES: the list covers the whole library; make figures CELLS=... lists these cells' figures", \
	  @if [ -s $(FIG) ]; then cat $(FIG); else echo "FIGURES: no list from this run ($(FIG) missing)"; fi)
	@tests/report.sh $(RESULTS)

# ---- balance: each logic cell through the generator's balance target (half the
# family's limit), then the widths found written into the tables ----
LOGIC := $(shell tclsh gen/list.tcl logic $(CELLS))
BAL := $(B)/balance
$(BAL)/lasso__%_balanced.cdl: $(SRC) gen/balance_cell.sh $(DRIVERS:%=$(EXT)/c/%.spice) sim/bench.tcl sim/lib.tcl
	env EXTDIR=$(EXT) gen/balance_cell.sh lasso__$* $(BAL)

# the cells make sweep sizes (SWEPT, mk/sweep.mk) keep the sweep's choice
balance: $(patsubst %,$(BAL)/%_balanced.cdl,$(filter-out $(SWEPT),$(LOGIC)))
	tclsh sim/write_sizes.tcl $^

# Seconds to generate and fully check one cell, and the whole set (not timed by CI).
bench:
	tests/bench.sh

clean:
	rm -rf $(B)

# a variable's value, for scripts (tests/time_stages.sh)
print-%:
	@echo $($*)
