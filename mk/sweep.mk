# ---- feedback-pair sweep (make sweep; not in CI) --------------------------------------
# make sweep [CELLS=...]: for each DLS logic cell, the output stage's feedback
# pair (MNT against MPB) on a grid (sim/sweep.tcl), each point drawn, extracted,
# benched and its skew tolerance measured at tt and ss in a run folder of its
# own, build/sweep/CELL/UP_DOWN (make -j runs points side by side); then
# reports/sweep_CELL.md and .svg, and the chosen widths written into the
# table's lasso::size row (sim/write_sizes.tcl, as make balance does).
# Without CELLS: the cells the sweep sizes (SWEPT: the brief's next release,
# the DLS gates); with CELLS: the DLS logic cells among them.
SWEEP_TYPES := dls_nand2 dls_nor2
SWEPT := $(foreach t,$(SWEEP_TYPES),$(filter lasso__$(t)_%,$(ALL_CELLS)))
SWD := $(B)/sweep
SWEEP_CELLS = $(if $(filter command line environment,$(origin CELLS)),$(shell tclsh gen/list.tcl logic $(filter lasso__dls_%,$(CELLS))),$(SWEPT))
SWEEP_SRC := $(filter-out tables/%,$(SRC)) sim/sweep.tcl sim/bench.tcl sim/skew.tcl sim/lib.tcl sim/extract.tcl sim/rccap.tcl \
             tables/families.tcl

# the table row a point takes its other devices from: rewritten only when it
# changes, so writing the chosen widths leaves the points current
$(SWD)/%/base.txt: FORCE
	@tclsh sim/sweep.tcl base $* $@
.PHONY: FORCE
FORCE:

$(SWD)/%/point.dat: $(SWD)/$$(dir $$*)base.txt $(SWEEP_SRC) $(DRIVERS:%=$(EXT)/c/%.spice)
	@env EXTDIR=$(EXT) tclsh sim/sweep.tcl point $(*D) $(*F) $(@D)

sweep_points = $(addprefix $(SWD)/$(1)/,$(addsuffix /point.dat,$(shell tclsh sim/sweep.tcl grid $(1))))
reports/sweep_%.md reports/sweep_%.svg $(SWD)/%/chosen: $$(call sweep_points,$$*) sim/sweep.tcl sim/sweep_report.tcl
	tclsh sim/sweep_report.tcl $* $(SWD) reports

.PHONY: sweep
sweep: $$(patsubst %,reports/sweep_%.md,$$(SWEEP_CELLS))
	$(if $(SWEEP_CELLS),,$(error make sweep: no DLS logic cell to sweep (CELLS=$(CELLS))))
	tclsh sim/write_sizes.tcl $(foreach c,$(SWEEP_CELLS),$$(cat $(SWD)/$(c)/chosen))

# ---- fbsweep: a swept cell holds the sweep's choice (CI; the sweep itself is not) ----
# tests/fbsweep.tcl reads the committed report (not a prerequisite: make would
# run the sweep to refresh it): its chosen widths must be the table's, and this
# run's skew results must reproduce its fail points within a search step
FBSWEEP := $(filter $(SWEPT),$(CELLS))
$(FBSWEEP:%=$(R)/%.fbsweep): $(R)/%.fbsweep: $(R)/%.skew_tt $(R)/%.skew_ss tests/fbsweep.tcl
	@mkdir -p $(R) $(T)/fbsweep
	tests/run_check $* fbsweep $(T)/fbsweep/$*.log -- tclsh tests/fbsweep.tcl $* reports/sweep_$*.md $(SIMD) > $@

# planted: a copy of the first swept cell's report with its chosen point moved
# one grid step must fail fbsweep
FBSWEEP_DMG := $(firstword $(FBSWEEP))
$(R)/damage_fbsweep_moved: $(R)/damage_%: $(FBSWEEP_DMG:%=$(R)/%.fbsweep) tests/fbsweep.tcl tests/plant_fbsweep.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tclsh tests/plant_fbsweep.tcl reports/sweep_$(FBSWEEP_DMG).md $(LD)/sweep_$(FBSWEEP_DMG).md $(FBSWEEP_DMG) > $(LD)/plant.log
	tclsh tests/fbsweep.tcl $(FBSWEEP_DMG) $(LD)/sweep_$(FBSWEEP_DMG).md $(SIMD) > $(LD)/check.log 2>&1 || true
	$(call VERDICT,fbsweep)

RESULTS += $(FBSWEEP:%=$(R)/%.fbsweep) $(if $(FBSWEEP_DMG),$(R)/damage_fbsweep_moved)
