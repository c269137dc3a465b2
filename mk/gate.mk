# ---- gate resistance against the kit ------------------------------------------------
# For each CMOS cell with a kit twin (gen/list.tcl kit), the effective
# resistance from the input pin (and from the drivers of the inner net X) to
# every transistor gate, solved on the extracted RC netlists (sim/gate_r.tcl)
# beside the twin's (extracted by mk/kit.mk); gate_r: every net measured;
# FIGURES.md lists each mean or max above the twin's (sim/figures.tcl).
GATE_CELLS := $(filter lasso__%,$(shell tclsh gen/list.tcl kit $(CELLS)))
GATED := $(B)/gate
GATE_SRC := sim/gate_r.tcl tests/run_check
$(GATED)/lasso__%.gate_r.dat: $(EXT)/lasso__%.spice $$(KEXT)/sky130_fd_sc_hd__%.spice sim/gate_r.tcl
	@mkdir -p $(GATED)
	tclsh sim/gate_r.tcl compare $(wordlist 1,2,$^) $@

$(R)/lasso__%.gate_r: $(GATED)/lasso__%.gate_r.dat $(GATE_SRC)
	@mkdir -p $(R)
	tests/run_check lasso__$* gate_r $(GATED)/lasso__$*.log -- tclsh sim/gate_r.tcl judge $< > $@

# inv_16 drawn with its bar unstrapped (one contact at its end, the layout
# before strapping), extracted as the library is: its A-to-gate resistance
# must enter the figures list (the healthy cell's is not in it)
GD := $(T)/damage/gate_r
GD_KCMP = $(KCMP_CORNERS:%=$(KCD)/lasso__inv_16.%/kitcmp.dat)
$(R)/damage_gate_r: $$(KEXT)/sky130_fd_sc_hd__inv_16.spice $(SRC) sim/extract.tcl sim/figures.tcl tests/gate_plant.tcl \
                    $(GATED)/lasso__inv_16.gate_r.dat $$(GD_KCMP) $(GATE_SRC)
	@rm -rf $(GD) && mkdir -p $(GD)/gate $(R)
	env OUTDIR=$(GD) TYPE=inv DRIVE=16 $(MAGIC) tests/gate_plant.tcl < /dev/null > $(GD)/plant.log 2>&1
	env CELLDIR=$(GD) CELL=lasso__inv_16 OUTDIR=$(GD)/ext $(MAGIC) sim/extract.tcl < /dev/null > $(GD)/extract.log 2>&1
	tclsh sim/gate_r.tcl compare $(GD)/ext/lasso__inv_16.spice $< $(GD)/gate/lasso__inv_16.gate_r.dat
	rows() { env KITCMPDIR=$(KCD) GATEDIR=$$1 tclsh sim/figures.tcl $(SIMD) $$2 lasso__inv_16 > /dev/null && \
	  grep -o 'lasso__inv_16 A-to-gate[^|]*| [^|]*| [^|]*' $$2 | tr '\n' ';'; }; \
	planted=$$(sed -n 's/^PLANTED [^ ]* //p' $(GD)/plant.log); \
	v=$$(rows $(GD)/gate $(GD)/FIGURES.md); h=$$(rows $(GATED) $(GD)/FIGURES.healthy.md); \
	if [ -n "$$planted" ] && [ -n "$$v" ] && [ -z "$$h" ]; then st=PASS; else st=FAIL; fi; \
	echo "$$st lasso__inv_16 damage_gate_r planted $${planted:-nothing}; the figures list holds: $${v:-no row} (healthy: $${h:-no row})" > $@

# inv_1's comparison with the kit's resistances dropped: gate_r must fail
$(R)/damage_gate_r_missing: $(GATED)/lasso__inv_1.gate_r.dat $(GATE_SRC)
	@mkdir -p $(R) $(T)/damage
	sed 's/ kit {[^}]*}/ kit {}/' $< > $(T)/damage/gate_r_missing.dat
	v=$$(tclsh sim/gate_r.tcl judge $(T)/damage/gate_r_missing.dat 2>&1); \
	case $$v in "RESULT FAIL"*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st lasso__inv_1 damage_gate_r_missing planted its comparison without the kit's resistances; gate_r says: $${v#RESULT }" > $@

RESULTS += $(GATE_CELLS:%=$(R)/%.gate_r)
ifneq ($(filter lasso__inv_1,$(CELLS)),)
RESULTS += $(R)/damage_gate_r_missing
endif
ifneq ($(filter lasso__inv_16,$(CELLS)),)
RESULTS += $(R)/damage_gate_r
endif
