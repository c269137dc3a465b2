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
SKEW_DMG := tests/damage_skew.tcl tests/plants.tcl $(SKEW_SRC)
$(R)/damage_skew_limit: $(R)/$(SKEW_DMG_CELL).skew_tt $(SKEW_DMG)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_skew_limit $(T)/damage/skew_limit.log -- \
	  tclsh tests/damage_skew.tcl limit $(SKEW_DMG_CELL) tt $(EXT) $(SIMD) $(T)/damage/skew_limit > $@

# the search's ceiling (400 mV): dls_inv_1's rise (fall) at tt made stronger so
# that it fails 10 mV past the ceiling (must fail, still passing there) or 10 mV
# short of it (must pass)
SKEW_CEILING := $(foreach e,rise fall,$(foreach s,past inside,skew_ceiling_$(e)_$(s)))
$(SKEW_CEILING:%=$(R)/damage_%): $(R)/damage_skew_ceiling_%: $(R)/$(SKEW_DMG_CELL).skew_tt $(SKEW_DMG)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_skew_ceiling_$* $(T)/damage/skew_ceiling_$*.log -- \
	  tclsh tests/damage_skew.tcl ceiling $(SKEW_DMG_CELL) tt $(subst _, ,$*) $(EXT) $(SIMD) $(T)/damage/skew_ceiling_$* > $@

# one input of two, at one corner: dls_nand2_1's pull-up feedback nfets lowered
# while B is low, past B's rise fail point at ss (skew_ss must fail on B's rise
# alone, A as the healthy cell's) and short of it (must pass); the cell's own
# skew_tt passes
SKEW_INPUT_CELL := lasso__dls_nand2_1
SKEW_INPUT := skew_b_rise_past_ss skew_b_rise_inside_ss
$(SKEW_INPUT:%=$(R)/damage_%): $(R)/damage_skew_b_rise_%_ss: $(R)/$(SKEW_INPUT_CELL).skew_ss $(R)/$(SKEW_INPUT_CELL).skew_tt $(SKEW_DMG)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_skew_b_rise_$*_ss $(T)/damage/skew_b_rise_$*_ss.log -- \
	  tclsh tests/damage_skew.tcl input $(SKEW_INPUT_CELL) ss B $* $(EXT) $(SIMD) $(T)/damage/skew_b_rise_$*_ss \
	  $(R)/$(SKEW_INPUT_CELL).skew_tt > $@

RESULTS += $(SKEW_RESULTS) $(if $(filter $(SKEW_DMG_CELL),$(CELLS)),$(R)/damage_skew_limit $(SKEW_CEILING:%=$(R)/damage_%)) \
           $(if $(filter $(SKEW_INPUT_CELL),$(CELLS)),$(SKEW_INPUT:%=$(R)/damage_%))
