# ---- datasheets: one page per cell and its figures, all committed --------------------
# make datasheets   datasheets/<cell>.md from the tables, lib/*.lib and the benches,
#                   and its figures in datasheets/img: <cell>.svg, the layout from the
#                   cell's GDS (gen/layout_svg.py), and for logic cells <cell>.vtc.svg,
#                   the transfer curve of the tt ramp bench (gen/datasheet.tcl vtc)
# The figures are made under build/datasheets/img and copied.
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

# a page needs its figures, the benches and, for DLS logic cells, the skew sweep
ds_skew = $(if $(filter lasso__dls_%,$(1)),$(SIMD)/$(1).skew.dat)
datasheets/%.md: $$(addprefix $(DSI)/,$$(call ds_figures,$$*)) $$(call ds_benches,$$*) $$(call ds_skew,$$*) \
                 $(DS_LIBS) gen/datasheet.tcl gen/libparse.tcl
	tclsh gen/datasheet.tcl page $* $@ lib $(SIMD) $(DSI)

datasheets: $(CELLS:%=datasheets/%.md)
