# ---- datasheets: one page per cell and its figures, all committed --------------------
# make datasheets   datasheets/<cell>.md from the tables, lib/*.lib and the benches,
#                   and its figures in datasheets/img: <cell>.svg, the layout from the
#                   cell's GDS (gen/layout_svg.py), and for logic cells <cell>.vtc.svg,
#                   the transfer curve of the tt ramp bench (gen/datasheet.tcl vtc)
# The figures are made under build/datasheets/img and copied; datasheet_figures_current
# checks the committed ones equal those made from this build.
.PHONY: datasheets
DSB := $(B)/datasheets/img
DSI := datasheets/img
DS_LIBS := $(wildcard lib/*.lib)

# a cell's benches at tt (both families for support cells); a logic cell has one,
# whose ramp draws the transfer curve
ds_benches = $(patsubst %,$(R)/%.sim,$(filter %_tt,$(shell tclsh gen/list.tcl benches $(1))))
ds_figures = $(1).svg $(if $(shell tclsh gen/list.tcl logic $(1)),$(1).vtc.svg)

$(DSB)/%.svg: $(C)/%.gds gen/layout_svg.py
	@mkdir -p $(DSB)
	klayout -b -r gen/layout_svg.py -rd gds=$< -rd out=$@

$(DSB)/%.vtc.svg: $$(call ds_benches,$$*) gen/datasheet.tcl
	@mkdir -p $(DSB)
	tclsh gen/datasheet.tcl vtc $* $(SIMD)/$(notdir $(<:.sim=)).ramp.data $@

$(DSI)/%: $(DSB)/%
	@mkdir -p $(DSI)
	cp $< $@.tmp && mv $@.tmp $@

# a page needs its figures, the benches and, for DLS logic cells, the skew
# results; it is made under build/datasheets, beside the figures it links to
# (so its links read as the committed page's), and copied
DSP := $(B)/datasheets
ds_skew = $(if $(filter lasso__dls_%,$(1)),$(filter $(R)/$(1).skew_%,$(SKEW_RESULTS)))
$(DSP)/%.md: $$(addprefix $(DSB)/,$$(call ds_figures,$$*)) $$(call ds_benches,$$*) $$(call ds_skew,$$*) \
             $(DS_LIBS) gen/datasheet.tcl gen/libparse.tcl
	tclsh gen/datasheet.tcl page $* $@ lib $(SIMD) $(DSB)

datasheets/%.md: $(DSP)/%.md $$(addprefix $(DSI)/,$$(call ds_figures,$$*))
	cp $< $@.tmp && mv $@.tmp $@

datasheets: $(CELLS:%=datasheets/%.md)

# ---- checks ------------------------------------------------------------------------
# The committed figures are read, not prerequisites: as targets of the copy rule
# above make would refresh them from the build before the comparison.
DSC = tests/datasheet_figures_current.sh
$(R)/%.datasheet_figures: $$(addprefix $(DSB)/,$$(call ds_figures,$$*)) $(DSC)
	@mkdir -p $(R) $(T)/datasheets
	tests/run_check $* datasheet_figures_current $(T)/datasheets/$*.log -- \
	  $(DSC) $* $(DSI) $(DSB) $(call ds_figures,$*) > $@

# a copy of dls_inv_1's committed figures with one byte of its transfer curve changed
DS_DAMAGE_CELL := lasso__dls_inv_1
DS_DAMAGE_FIGS := $(call ds_figures,$(DS_DAMAGE_CELL))
$(R)/damage_datasheet_figure_stale: $(R)/damage_%: $(DS_DAMAGE_FIGS:%=$(DSB)/%) $(DSC) tests/plant_byte.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	cp $(DS_DAMAGE_FIGS:%=$(DSI)/%) $(LD)/
	tclsh tests/plant_byte.tcl $(DSI)/$(DS_DAMAGE_CELL).vtc.svg $(LD)/$(DS_DAMAGE_CELL).vtc.svg $(DS_DAMAGE_CELL) > $(LD)/plant.log
	$(DSC) $(DS_DAMAGE_CELL) $(LD) $(DSB) $(DS_DAMAGE_FIGS) > $(LD)/check.log 2>&1 || true
	$(call VERDICT,datasheet_figures_current)

# Every figure a committed page takes from the committed Liberty (area, pin
# capacitances, delays, transitions, energies, leakages, DLS output levels),
# read apart from the writer, within the page's rounding
# (tests/datasheet_check.tcl); the committed page equals the one this build
# regenerates (tests/text_current.sh).  The committed pages are read, not
# prerequisites, as the figures above.
DSK := tests/datasheet_check.tcl
DSK_DEPS := $(DSK) gen/files.tcl gen/libparse.tcl $(DS_LIBS)
$(R)/%.datasheet_liberty: $(DSK_DEPS)
	@mkdir -p $(R) $(T)/datasheets
	tests/run_check $* datasheet_liberty $(T)/datasheets/$*.liberty.log -- tclsh $(DSK) liberty datasheets/$*.md lib > $@
$(R)/%.datasheet_current: $(DSP)/%.md tests/text_current.sh
	@mkdir -p $(R) $(T)/datasheets
	tests/run_check $* datasheet_current $(T)/datasheets/$*.current.log -- \
	  tests/text_current.sh $* datasheet_current datasheets/$*.md $< "make datasheets" > $@

# damage: per kind of figure, dls_inv_1's page with one figure 1.05 times its
# tolerance above and below the Liberty's (must fail) and 0.95 times (must
# pass), one line each; a copy of the page with one digit moved (stale)
$(R)/damage_datasheet_limits: $(R)/damage_%: $(DSK_DEPS)
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tests/run_check $(DS_DAMAGE_CELL) - $(LD)/check.log $$(tclsh $(DSK) names limits) -- \
	  tclsh $(DSK) limits datasheets/$(DS_DAMAGE_CELL).md lib $(LD) > $@
$(R)/damage_datasheet_stale: $(R)/damage_%: $(DSP)/$(DS_DAMAGE_CELL).md $(DSK) tests/text_current.sh tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tclsh $(DSK) stale datasheets/$(DS_DAMAGE_CELL).md $(LD)/$(DS_DAMAGE_CELL).md $(DS_DAMAGE_CELL) > $(LD)/plant.log
	tests/text_current.sh $(DS_DAMAGE_CELL) datasheet_current $(LD)/$(DS_DAMAGE_CELL).md $< "make datasheets" > $(LD)/check.log 2>&1 || true
	$(call VERDICT,datasheet_current)

# The case c-datasheet-figures (tests/fixtures, a copy of shared/cases): each
# row's figure on the committed page within its tolerance of the value
# simulated outside the project, one line per row.  Its damage is the issue's
# input: a copy of the writer taking cell_fall for the rise column and
# cell_rise for the fall column, the case's pages regenerated by it: the case's
# rise and fall rows, datasheet_liberty and datasheet_current must fail.
DS_CASE := tests/fixtures/c-datasheet-figures/cases.tsv
DS_SWAPPED := liberty case current
DS_CASE_CELLS := $(sort $(shell awk -F'\t' '!/^\#/ && NF {sub(/.*\//, "", $$1); sub(/\.md$$/, "", $$1); print $$1}' $(DS_CASE)))
$(R)/case_datasheet_figures: $(DS_CASE) $(DSK)
	@mkdir -p $(R) $(T)/datasheets
	tests/run_check - - $(T)/datasheets/case.log $$(tclsh $(DSK) names case $(DS_CASE)) -- tclsh $(DSK) case $(DS_CASE) . > $@
$(R)/damage_datasheet_rise_fall_swapped: $(R)/damage_%: $(DS_CASE_CELLS:%=$(DSP)/%.md) $(DS_CASE) gen/datasheet.tcl \
                                         tests/damage_datasheet.sh tests/text_current.sh $(DSK_DEPS)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - - $(LD).log $(DS_SWAPPED:%=-:damage_datasheet_swapped_%) -- \
	  tests/damage_datasheet.sh $(LD) $(SIMD) $(DSP) $(DS_CASE) $(DS_CASE_CELLS) > $@

RESULTS += $(CELLS:%=$(R)/%.datasheet_figures) $(R)/damage_datasheet_figure_stale \
           $(CELLS:%=$(R)/%.datasheet_liberty) $(CELLS:%=$(R)/%.datasheet_current) \
           $(R)/case_datasheet_figures $(R)/damage_datasheet_limits $(R)/damage_datasheet_stale \
           $(R)/damage_datasheet_rise_fall_swapped
