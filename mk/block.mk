# ---- blocks: a routed critical-path replica per family --------------------------------
# make blocks   place and route tests/cases/block_*.v with OpenROAD (flow/block.tcl),
#               merge our cells' GDS into the routed DEF (flow/merge_gds.py)
# Each block is checked by the router's DRC count, Magic and KLayout DRC and netgen
# LVS on the merged GDS, and OpenSTA with the routed parasitics at each corner of the
# flow spec (flow/constraints.tcl) whose Liberty this run has (CORNERS: CI's tt and
# ss; ff after make corners, with LIBDIR=build/lib).
.PHONY: blocks
BLOCKS := block_dls block_cmos
BLK := $(B)/block
TLEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
LAYER_MAP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
LIBDIR ?= lib
# the flow spec as make variables: FLOW_CORNERS, per corner its Liberty tag
# (corner_lib_tt) and RC corner (corner_rc_tt), per design its family (family_block_dls)
$(foreach a,$(shell tclsh flow/spec.tcl make),$(eval $(a)))
BLOCK_CORNERS := $(foreach c,$(FLOW_CORNERS),$(if $(filter $(corner_lib_$(c)),$(CORNERS)),$(c)))
FLOW_RCS := $(sort $(foreach c,$(FLOW_CORNERS),$(corner_rc_$(c))))
# placement and CTS see the spec's first corner; its Liberty sets the SDC's units
PNR_CORNER := $(firstword $(FLOW_CORNERS))
# $(call block_lib,BLOCK,CORNER), $(call block_spef,BLOCK,CORNER): what a corner times with
block_lib = $(LIBDIR)/$(call lib_name,$(family_$(1)),$(corner_lib_$(2))).lib
block_spef = $(BLK)/$(1)/route.$(corner_rc_$(2)).spef
ALL_GDS := $(ALL_CELLS:%=$(C)/%.gds)
ALL_CDL := $(ALL_CELLS:%=$(C)/%.cdl)

blocks: $(BLOCKS:%=$(BLK)/%/merged.gds)

# ---- constraints from the flow spec -------------------------------------------------------
.SECONDEXPANSION:
$(BLK)/%.sdc: $$(call block_lib,$$*,$(PNR_CORNER)) $(FLOW_SPEC)
	@mkdir -p $(BLK)
	tclsh flow/spec.tcl sdc $* $< $@

# ---- place and route --------------------------------------------------------------------
$(BLK)/%/route.odb $(BLK)/%/route.def $(BLK)/%/route.v $(BLK)/%/route.cdl $(foreach r,$(FLOW_RCS),$(BLK)/%/route.$(r).spef) \
        $(BLK)/%/drt.rpt $(BLK)/%/flow.rpt: tests/cases/%.v tests/cases/%.cfg $(BLK)/%.sdc $$(call block_lib,$$*,$(PNR_CORNER)) \
        lib/lasso.lef lib/lasso.tracks lib/lasso.tapcell $(ALL_CDL) flow/block.tcl $(FLOW_SPEC)
	@mkdir -p $(BLK)/$*
	env BLOCK=$* CASES=tests/cases SDC=$(BLK)/$*.sdc LIBS="$(call block_lib,$*,$(PNR_CORNER))" TLEF=$(TLEF) \
	  LEF=lib/lasso.lef TRACKS=lib/lasso.tracks TAPCELL=lib/lasso.tapcell CDLS="$(ALL_CDL)" \
	  OUT=$(BLK)/$* openroad -no_init -exit flow/block.tcl > $(BLK)/$*/route.log 2>&1 \
	  || { tail -5 $(BLK)/$*/route.log; exit 1; }

BLOCK_ROUTE = env BLOCK=$(1) ODB=$(2) DRT_RPT=$(BLK)/$(1)/drt.rpt FLOW_RPT=$(BLK)/$(1)/flow.rpt CFG=tests/cases/$(1).cfg OUT=$(3) \
	  openroad -no_init -exit tests/block_route.tcl
$(R)/%.block_route: $(BLK)/%/route.odb $(BLK)/%/drt.rpt $(BLK)/%/flow.rpt tests/cases/%.cfg tests/block_route.tcl
	@mkdir -p $(R)
	tests/run_check $* block_route $(BLK)/$*/route_check.log -- $(call BLOCK_ROUTE,$*,$<,$(BLK)/$*) > $@

# the replica is built from every cell of its family: the logic cells in its
# netlist, tap, tie, decap and fill by the flow, and in block_dls the antenna
# diode (its four paths across the die make the long nets that need one;
# no net of block_cmos does)
block_uses = $(call lib_cells,$(patsubst block_%,%,$(1))) $(if $(filter block_dls,$(1)),$(LIB_SUPPORT),$(filter-out lasso__diode_2,$(LIB_SUPPORT)))
lib_cells = $(LIB_$(1))
$(R)/%.block_cells: $(BLK)/%/route.def tests/block_cells.tcl
	@mkdir -p $(R)
	tests/run_check $* block_cells $(BLK)/$*/cells.log -- tclsh tests/block_cells.tcl $* $< $(call block_uses,$*) > $@

# our cells' GDS in place of the LEF abstracts
$(BLK)/%/merged.gds: $(BLK)/%/route.def $(ALL_GDS) lib/lasso.lef flow/merge_gds.py
	klayout -b -r flow/merge_gds.py -rd def=$< -rd lefs="$(TLEF) lib/lasso.lef" -rd map=$(LAYER_MAP) \
	  -rd cells="$(ALL_GDS)" -rd out=$@ > $(BLK)/$*/merge.log 2>&1 || { cat $(BLK)/$*/merge.log; exit 1; }

# ---- sign-off on the merged GDS ---------------------------------------------------------
# $(call BLOCK_MAGIC,gds,top,outdir,check): DRC (if check) and extraction
BLOCK_MAGIC = env GDS=$(1) TOP=$(2) OUTDIR=$(3) SPICE=$(3)/extracted.spice CHECK=$(4) $(MAGIC) tests/block_magic.tcl < /dev/null

$(BLK)/%/magic/extracted.spice $(R)/%.block_drc_magic: $(BLK)/%/merged.gds tests/block_magic.tcl tests/lib.tcl
	tests/run_check $* block_drc_magic $(BLK)/$*/magic.log -- \
	  $(call BLOCK_MAGIC,$<,$*,$(BLK)/$*/magic,block_drc_magic) > $(R)/$*.block_drc_magic

$(R)/%.block_drc_klayout: $(BLK)/%/merged.gds gen/drc_klayout.sh
	tests/run_check $* block_drc_klayout $(BLK)/$*/klayout.out -- \
	  gen/drc_klayout.sh $* $< $(BLK)/$*/klayout.lyrdb block_drc_klayout > $@

# the reference: our cells' CDL and the routed netlist with supplies, decap and fill
$(BLK)/%/reference.cdl: $(BLK)/%/route.cdl $(ALL_CDL)
	cat $(ALL_CDL) $< > $@

# the cells' subckts list their ports in the order of the LEF the block was
# placed with (a netlister reading a CDL by position would join wrong nets)
BLOCK_LVS = gen/lvs.sh $(1) $(2) $(3) $(4) block_lvs lib/lasso.lef
BLOCK_LVS_DEPS := gen/lvs.sh gen/ports.tcl gen/files.tcl lib/lasso.lef
$(R)/%.block_lvs: $(BLK)/%/magic/extracted.spice $(BLK)/%/reference.cdl $(BLOCK_LVS_DEPS)
	tests/run_check $* block_lvs $(BLK)/$*/lvs.out -- \
	  $(call BLOCK_LVS,$*,$<,$(BLK)/$*/reference.cdl,$(BLK)/$*/lvs.log) > $@

# ---- timing per corner with the routed parasitics ----------------------------------------
# A result per block and corner, stem BLOCK.CHECK_CORNER: block_sta_CORNER
# (tests/block_sta.tcl: timing and limits met) and flow_spec_CORNER
# (tests/flow_spec.tcl: what OpenSTA read equals the spec).
stem_block = $(basename $*)
stem_check = $(subst .,,$(suffix $*))
stem_corner = $(lastword $(subst _, ,$*))
stem_script = tests/$(patsubst %_$(stem_corner),%,$(stem_check)).tcl
# $(call BLOCK_STA_ENV,BLOCK,CORNER): the inputs of a timing check, each its corner's
BLOCK_STA_ENV = BLOCK=$(1) CORNER=$(2) LIB=$(call block_lib,$(1),$(2)) NETLIST=$(BLK)/$(1)/route.v \
	  SDC=$(BLK)/$(1).sdc SPEF=$(call block_spef,$(1),$(2)) ROUTE=$(BLK)/$(1) CFG=tests/cases/$(1).cfg
block_sta_inputs = $(BLK)/$(1)/route.v $(foreach r,$(FLOW_RCS),$(BLK)/$(1)/route.$(r).spef) $(BLK)/$(1).sdc \
	  tests/cases/$(1).cfg $(call block_lib,$(1),$(2)) $(FLOW_SPEC)
CORNER_CHECKS := block_sta flow_spec
BLOCK_CORNER_RESULTS := $(foreach b,$(BLOCKS),$(foreach k,$(CORNER_CHECKS),$(BLOCK_CORNERS:%=$(R)/$(b).$(k)_%)))
$(BLOCK_CORNER_RESULTS): $(R)/%: $$(call block_sta_inputs,$$(stem_block),$$(stem_corner)) $$(stem_script)
	@mkdir -p $(R)
	tests/run_check $(stem_block) $(stem_check) $(BLK)/$(stem_block)/$(stem_check).log -- \
	  env $(call BLOCK_STA_ENV,$(stem_block),$(stem_corner)) sta -no_init -exit $(stem_script) > $@

# ---- planted damage on a copy of block_dls's merged GDS, at its routed net a3 -------------
# net_cut: a piece of the net removed must fail LVS; spacing_*: a piece of the
# same metal half the minimum spacing beside it must fail each DRC deck
DMG_BLOCK := block_dls
DMG_NET := a3
DB := $(BLK)/$(DMG_BLOCK)
BLOCK_PLANT = klayout -b -r tests/block_plant.py -rd what=$(1) -rd gds=$(DB)/merged.gds -rd def=$(DB)/route.def \
	  -rd net=$(DMG_NET) -rd out=$(LD)/damaged.gds > $(LD)/plant.log 2>&1 || true
BLOCK_DAMAGE_DEPS := $(DB)/merged.gds $(DB)/route.def tests/block_plant.py tests/lef_verdict.sh

# block_dls's routed DEF with every dls_inv_4 made a dls_inv_2: block_cells must fail
$(R)/damage_block_cells: $(R)/damage_%: $(DB)/route.def tests/block_cells.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	sed '/^COMPONENTS/,/^END COMPONENTS/s/ lasso__dls_inv_4 / lasso__dls_inv_2 /' $< > $(LD)/route.def
	n=$$(grep -c ' lasso__dls_inv_4 ' $<); echo "PLANTED $(DMG_BLOCK) its $$n lasso__dls_inv_4 made lasso__dls_inv_2 in the routed DEF" > $(LD)/plant.log
	tclsh tests/block_cells.tcl $(DMG_BLOCK) $(LD)/route.def $(call block_uses,$(DMG_BLOCK)) > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_cells:lasso__dls_inv_4 $(LD)/plant.log $(LD)/check.log > $@

$(R)/damage_block_net_cut: $(R)/damage_%: $(BLOCK_DAMAGE_DEPS) $(DB)/reference.cdl tests/block_magic.tcl $(BLOCK_LVS_DEPS)
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(call BLOCK_PLANT,cut)
	{ $(call BLOCK_MAGIC,$(LD)/damaged.gds,$(DMG_BLOCK),$(LD)/magic,) && \
	  $(call BLOCK_LVS,$(DMG_BLOCK),$(LD)/magic/extracted.spice,$(DB)/reference.cdl,$(LD)/lvs.log); \
	} > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_lvs $(LD)/plant.log $(LD)/check.log > $@

$(R)/damage_block_spacing_magic: $(R)/damage_%: $(BLOCK_DAMAGE_DEPS) tests/block_magic.tcl tests/lib.tcl
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(call BLOCK_PLANT,spacing)
	$(call BLOCK_MAGIC,$(LD)/damaged.gds,$(DMG_BLOCK),$(LD)/magic,block_drc_magic) > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_drc_magic $(LD)/plant.log $(LD)/check.log > $@

$(R)/damage_block_spacing_klayout: $(R)/damage_%: $(BLOCK_DAMAGE_DEPS) gen/drc_klayout.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(call BLOCK_PLANT,spacing)
	gen/drc_klayout.sh $(DMG_BLOCK) $(LD)/damaged.gds $(LD)/klayout.lyrdb block_drc_klayout > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_drc_klayout $(LD)/plant.log $(LD)/check.log > $@

# a pfet of dls_inv_1 widened in the merged GDS: block LVS must see the property
# error inside that subcircuit, all nets as routed
$(R)/damage_block_width: $(R)/damage_%: $(DB)/merged.gds $(DB)/reference.cdl tests/block_widen.py \
        tests/block_magic.tcl $(BLOCK_LVS_DEPS) tests/lef_verdict.sh $(B)/template.txt
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	klayout -b -r tests/block_widen.py -rd gds=$< -rd cell=lasso__dls_inv_1 -rd by=0.1 \
	  -rd nwell_y=$$(sed -n 's/^nwell_y //p' $(B)/template.txt) -rd out=$(LD)/damaged.gds > $(LD)/plant.log 2>&1 || true
	{ $(call BLOCK_MAGIC,$(LD)/damaged.gds,$(DMG_BLOCK),$(LD)/magic,) && \
	  $(call BLOCK_LVS,$(DMG_BLOCK),$(LD)/magic/extracted.spice,$(DB)/reference.cdl,$(LD)/lvs.log); \
	} > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_lvs:property $(LD)/plant.log $(LD)/check.log > $@

# dls_nand2_1's A and B swapped on its subckt line in block_dls's reference,
# and on its instance's line as a netlister reading that line writes it: netgen
# matches, block_lvs must fail on the port order, the extraction as routed
$(R)/damage_block_lvs_ports: $(R)/damage_%: $(DB)/magic/extracted.spice $(DB)/reference.cdl tests/cdl_plant.tcl \
        $(BLOCK_LVS_DEPS) tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tclsh tests/cdl_plant.tcl $(DB)/reference.cdl $(LD)/reference.cdl $(DMG_BLOCK) swap lasso__dls_nand2_1 A B > $(LD)/plant.log 2>&1 || true
	$(call BLOCK_LVS,$(DMG_BLOCK),$<,$(LD)/reference.cdl,$(LD)/lvs.log) > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* "block_lvs:port order" $(LD)/plant.log $(LD)/check.log > $@

# an instance moved two sites off its routed pins must fail the route check
$(R)/damage_block_moved: $(R)/damage_%: $(DB)/route.odb $(DB)/drt.rpt tests/block_move.tcl tests/block_route.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	env ODB=$< INST=l0c OUT_ODB=$(LD)/damaged.odb openroad -no_init -exit tests/block_move.tcl > $(LD)/plant.log 2>&1 || true
	$(call BLOCK_ROUTE,$(DMG_BLOCK),$(LD)/damaged.odb,$(LD)) > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* block_route $(LD)/plant.log $(LD)/check.log > $@

# planted in a copy of block_dls's SDC (awk program) or its timing inputs, each must
# make its check fail (on RULE, when given; CHECK=PASS: must pass): block_sta at tt on
# q0 without an output delay (its slack limit: mk/block_slack.mk); flow_spec at ss on
# tt's SPEF (nom) in place of ss's (max), and on the late derate dropped
STA_DAMAGE := block_sta_unconstrained block_spec_spef block_spec_derate
DMG_AWK_block_sta_unconstrained := /^set_output_delay/ { sub(/\[all_outputs\]/, "[get_ports -filter {direction == output \\&\\& name != q0} *]") } 1
DMG_AWK_block_spec_spef := 1
DMG_AWK_block_spec_derate := !/^set_timing_derate -late/
DMG_WHAT_block_sta_unconstrained := no output delay on q0
DMG_WHAT_block_spec_spef := the ss STA given tt's SPEF ($(corner_rc_tt) for $(corner_rc_ss))
DMG_WHAT_block_spec_derate := set_timing_derate -late dropped from the SDC
DMG_CHECK_block_sta_unconstrained := block_sta_tt
DMG_CHECK_block_spec_spef := flow_spec_ss:SPEF
DMG_CHECK_block_spec_derate := flow_spec_ss:derate
DMG_ENV_block_spec_spef := SPEF=$(call block_spef,$(DMG_BLOCK),tt)
# flow_spec's relative 1e-4 at each corner: the SDC's period, setup uncertainty
# and late derate each 1.0002 times the spec's (past: must fail on that item)
# and 1.00005 times (inside: must pass)
SPEC_ITEMS := period uncertainty derate
SPEC_SDC_period := create_clock -period
SPEC_SDC_uncertainty := set_clock_uncertainty -setup
SPEC_SDC_derate := set_timing_derate -late
SPEC_RULE_period := period
SPEC_RULE_uncertainty := setup uncertainty
SPEC_RULE_derate := derate late
SPEC_BY_past := 1.0002
SPEC_BY_inside := 1.00005
# $(call spec_plant,ITEM,SIDE,CORNER)
define spec_plant
STA_DAMAGE += block_spec_$(1)_$(2)_$(3)
DMG_AWK_block_spec_$(1)_$(2)_$(3) := $$$$1 == "$(firstword $(SPEC_SDC_$(1)))" { for (i = 2; i < NF; i++) if ($$$$i == "$(lastword $(SPEC_SDC_$(1)))") $$$$(i+1) = sprintf("%.10g", $$$$(i+1) * $(SPEC_BY_$(2))) } 1
DMG_WHAT_block_spec_$(1)_$(2)_$(3) := $(lastword $(SPEC_SDC_$(1))) of $(firstword $(SPEC_SDC_$(1))) $(SPEC_BY_$(2)) times the spec's in the SDC, read at $(3)
DMG_CHECK_block_spec_$(1)_$(2)_$(3) := flow_spec_$(3)$(if $(filter past,$(2)),:$(SPEC_RULE_$(1)),=PASS)
endef
$(foreach i,$(SPEC_ITEMS),$(foreach s,past inside,$(foreach c,tt ss,$(eval $(call spec_plant,$(i),$(s),$(c))))))
dmg_check = $(firstword $(subst :, ,$(subst =, ,$(DMG_CHECK_$*))))
dmg_corner = $(lastword $(subst _, ,$(dmg_check)))
$(STA_DAMAGE:%=$(R)/damage_%): $(R)/damage_%: $$(foreach c,tt ss,$$(call block_sta_inputs,$(DMG_BLOCK),$$(c))) \
        tests/block_sta.tcl tests/flow_spec.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	awk '$(DMG_AWK_$*)' $(BLK)/$(DMG_BLOCK).sdc > $(LD)/damaged.sdc
	echo "PLANTED $(DMG_BLOCK) $(DMG_WHAT_$*)" > $(LD)/plant.log
	env $(call BLOCK_STA_ENV,$(DMG_BLOCK),$(dmg_corner)) SDC=$(LD)/damaged.sdc $(DMG_ENV_$*) \
	  sta -no_init -exit tests/$(patsubst %_$(dmg_corner),%,$(dmg_check)).tcl > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh $* "$(DMG_CHECK_$*)" $(LD)/plant.log $(LD)/check.log > $@

BLOCK_DAMAGE := block_moved block_cells block_net_cut block_width block_lvs_ports block_spacing_magic block_spacing_klayout $(STA_DAMAGE)
BLOCK_CHECKS := block_route block_cells block_drc_magic block_drc_klayout block_lvs
BLOCK_RESULTS := $(foreach b,$(BLOCKS),$(BLOCK_CHECKS:%=$(R)/$(b).%)) $(BLOCK_CORNER_RESULTS) $(BLOCK_DAMAGE:%=$(R)/damage_%)
ifeq ($(NARROW),)
RESULTS += $(BLOCK_RESULTS)
else
WHOLE += blocks
endif
.PHONY: block-results
block-results: $(BLOCK_RESULTS)
