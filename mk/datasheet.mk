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

# a page needs its figures, the benches and, for DLS logic cells, the skew results
ds_skew = $(if $(filter lasso__dls_%,$(1)),$(filter $(R)/$(1).skew_%,$(SKEW_RESULTS)))
datasheets/%.md: $$(addprefix $(DSI)/,$$(call ds_figures,$$*)) $$(call ds_benches,$$*) $$(call ds_skew,$$*) \
                 $(DS_LIBS) gen/datasheet.tcl gen/libparse.tcl
	tclsh gen/datasheet.tcl page $* $@ lib $(SIMD) $(DSI)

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

RESULTS += $(CELLS:%=$(R)/%.datasheet_figures) $(R)/damage_datasheet_figure_stale
