# ---- threshold-skew tolerance: skew_<corner> per DLS logic cell and corner -------------
# sim/skew.tcl: gate offsets on the output stage's feedback pair, through each
# input, rising and falling, one ngspice process per cell and corner; the
# nominal delays from the cell's function bench at that corner.  Writes
# $(SIMD)/CELL.skew_CORNER.dat (reports, datasheets, figures read it).
SKEW_RUNS := $(subst .dls_,.skew_,$(filter lasso__dls_%,$(SIMS)))
SKEW_RESULTS := $(SKEW_RUNS:%=$(R)/%)
SKEW_SRC := sim/skew.tcl sim/lib.tcl tables/families.tcl
define SKEW_RULE
$(R)/%.skew_$(1): $(R)/%.dls_$(1).sim $(EXT)/%.spice $(DRIVERS:%=$(EXT)/c/%.spice) $(SKEW_SRC)
	@mkdir -p $(R) $(SIMD)
	tests/run_check $$* skew_$(1) $(SIMD)/$$*.skew_$(1).out -- env EXTDIR=$(EXT) DRVDIR=$(EXT)/c SIMDIR=$(SIMD) \
	  tclsh sim/skew.tcl $$* $(1) $(SIMD) > $$@
	@echo "skew $$* $(1)"
endef
$(foreach c,$(sort $(patsubst .skew_%,%,$(suffix $(SKEW_RUNS)))),$(eval $(call SKEW_RULE,$(c))))

# planted (tests/damage_skew.tcl): dls_inv_1's pull-up nfet with a gate offset
# two search steps past the rise's fail point at tt must fail skew_tt (the
# rise fails with no offset); two steps short of it must pass, its fail point
# moved by the offset planted
SKEW_DMG_CELL := lasso__dls_inv_1
$(R)/damage_skew_limit: $(R)/$(SKEW_DMG_CELL).skew_tt tests/damage_skew.tcl tests/plants.tcl $(SKEW_SRC)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_skew_limit $(T)/damage/skew_limit.log -- \
	  tclsh tests/damage_skew.tcl $(SKEW_DMG_CELL) tt $(EXT) $(SIMD) $(T)/damage/skew_limit > $@

RESULTS += $(SKEW_RESULTS) $(if $(filter $(SKEW_DMG_CELL),$(CELLS)),$(R)/damage_skew_limit)
