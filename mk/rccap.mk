# ---- the RC netlists' capacitance ------------------------------------------------------
# Each RC netlist (ours and the kit twins', sim/extract.tcl) against the C-only
# netlist of the same extraction, net by net within 1% (tests/ext_caps.tcl):
# extresist's double-counted coupling (Magic issue #550) and a killed node's
# lost capacitance both fail it; sim/rccap.tcl repairs them at extraction.
EXT_CAPS := $(CELLS:%=$(R)/%.ext_caps) $(KIT_TWINS:%=$(R)/%.ext_caps)
$(CELLS:%=$(R)/%.ext_caps): $(R)/%.ext_caps: $(EXT)/%.spice $(EXT)/c/%.spice tests/ext_caps.tcl sim/rccap.tcl
	@mkdir -p $(R) $(T)/ext
	tests/run_check $* ext_caps $(T)/ext/$*.caps.log -- tclsh tests/ext_caps.tcl $* $(wordlist 1,2,$^) > $@
$(KIT_TWINS:%=$(R)/%.ext_caps): $(R)/%.ext_caps: $(KEXT)/%.spice $(KEXT)/c/%.spice tests/ext_caps.tcl sim/rccap.tcl
	@mkdir -p $(R) $(T)/ext
	tests/run_check $* ext_caps $(T)/ext/$*.caps.log -- tclsh tests/ext_caps.tcl $* $(wordlist 1,2,$^) > $@

# planted (tests/damage_rccap.sh): dls_buf_2 extracted with extresist's own
# capacitors must fail ext_caps and, characterized, arc_resim; the kit's
# clkbuf_4 with its inner net's capacitance dropped must fail ext_caps;
# inv_1's Y just past the 1% limit above and below (1.0101 and 0.9899 times
# the C-only total) must fail it, just inside (1.0099, 0.9901) pass
RCCAP_LIMITS := over_past over_inside under_past under_inside
RCCAP_DAMAGE := raw killed $(RCCAP_LIMITS)
RCCAP_DEPS := tests/damage_rccap.sh tests/plant_caps.tcl tests/ext_caps.tcl tests/lef_verdict.sh sim/rccap.tcl
$(R)/damage_rccap_raw: $(C)/lasso__dls_buf_2.mag sim/extract.tcl $(CHAR_SRC) gen/liberty.tcl tests/arc_resim.tcl $(RCCAP_DEPS)
$(R)/damage_rccap_killed: $(KEXT)/sky130_fd_sc_hd__clkbuf_4.spice $(KEXT)/c/sky130_fd_sc_hd__clkbuf_4.spice $(RCCAP_DEPS)
$(RCCAP_LIMITS:%=$(R)/damage_rccap_%): $(EXT)/lasso__inv_1.spice $(EXT)/c/lasso__inv_1.spice $(RCCAP_DEPS)
$(RCCAP_DAMAGE:%=$(R)/damage_rccap_%):
	@mkdir -p $(R) $(T)/damage/rccap
	env MAGIC="$(MAGIC)" tests/damage_rccap.sh $(@:$(R)/damage_rccap_%=%) $(C) $(EXT) $(KEXT) $(T)/damage/rccap > $@

RESULTS += $(EXT_CAPS)
RESULTS += $(if $(filter lasso__dls_buf_2,$(CELLS)),$(R)/damage_rccap_raw) \
           $(if $(filter lasso__clkbuf_4,$(CELLS)),$(R)/damage_rccap_killed) \
           $(if $(filter lasso__inv_1,$(CELLS)),$(RCCAP_LIMITS:%=$(R)/damage_rccap_%))

# reports/extraction.md: each cell's and kit twin's capacitance in the C-only,
# extresist's own and the repaired RC netlist (the twins only with the whole library)
.PHONY: ext-report
EXT_RAW := $(B)/ext_raw
$(EXT_RAW)/%.spice: $(C)/%.mag sim/extract.tcl
	@mkdir -p $(EXT_RAW)
	env EXTRESIST_CAPS=raw CELLDIR=$(C) CELL=$* OUTDIR=$(EXT_RAW) $(MAGIC) sim/extract.tcl < /dev/null > $(EXT_RAW)/$*.log 2>&1
$(EXT_RAW)/kit/%.spice: $(KIT_MAG)/%.mag sim/extract.tcl
	@mkdir -p $(EXT_RAW)/kit
	env EXTRESIST_CAPS=raw CELLDIR=$(KIT_MAG) CELL=$* OUTDIR=$(EXT_RAW)/kit $(MAGIC) sim/extract.tcl < /dev/null > $(EXT_RAW)/kit/$*.log 2>&1
ext-report: reports/extraction.md
reports/extraction.md: $(CELLS:%=$(EXT_RAW)/%.spice) $(KIT_TWINS:%=$(EXT_RAW)/kit/%.spice) \
                       $(CELLS:%=$(EXT)/%.spice) $(KIT_TWINS:%=$(KEXT)/%.spice) sim/ext_report.tcl sim/rccap.tcl
	$(if $(NARROW),$(error ext-report needs the whole library: run it without CELLS))
	tclsh sim/ext_report.tcl $@ $(EXT_RAW) $(EXT) $(KEXT) $(CELLS) $(KIT_TWINS)
ifeq ($(NARROW),)
reports: reports/extraction.md
endif
