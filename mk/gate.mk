# ---- gate resistance against the kit ------------------------------------------------
# gate_r: for each CMOS cell with a kit twin (gen/list.tcl kit), the effective
# resistance from the input pin (and from the drivers of the inner net X) to
# every transistor gate, solved on the extracted RC netlists (sim/gate_r.tcl),
# mean and max at or below the twin's; the twin is extracted by mk/kit.mk.
GATE_CELLS := $(filter lasso__%,$(shell tclsh gen/list.tcl kit $(CELLS)))
GATE_SRC := sim/gate_r.tcl tests/run_check
$(R)/lasso__%.gate_r: $(EXT)/lasso__%.spice $$(KEXT)/sky130_fd_sc_hd__%.spice $(GATE_SRC)
	@mkdir -p $(R) $(T)/gate
	tests/run_check lasso__$* gate_r $(T)/gate/lasso__$*.log -- tclsh sim/gate_r.tcl judge $(wordlist 1,2,$^) > $@

# inv_16 drawn with its bar unstrapped (one contact at its end, the layout
# before strapping), extracted as the library is: gate_r must fail it
GD := $(T)/damage/gate_r
$(R)/damage_gate_r: $$(KEXT)/sky130_fd_sc_hd__inv_16.spice $(SRC) sim/extract.tcl tests/gate_plant.tcl $(GATE_SRC) tests/lef_verdict.sh
	@rm -rf $(GD) && mkdir -p $(GD) $(R)
	env OUTDIR=$(GD) TYPE=inv DRIVE=16 $(MAGIC) tests/gate_plant.tcl < /dev/null > $(GD)/plant.log 2>&1
	{ env CELLDIR=$(GD) CELL=lasso__inv_16 OUTDIR=$(GD)/ext $(MAGIC) sim/extract.tcl < /dev/null > $(GD)/extract.log 2>&1 && \
	  tclsh sim/gate_r.tcl judge $(GD)/ext/lasso__inv_16.spice $<; } > $(GD)/check.log 2>&1 || true
	tests/lef_verdict.sh gate_r gate_r $(GD)/plant.log $(GD)/check.log > $@

RESULTS += $(GATE_CELLS:%=$(R)/%.gate_r)
ifneq ($(filter lasso__inv_16,$(CELLS)),)
RESULTS += $(R)/damage_gate_r
endif
