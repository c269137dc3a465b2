# ---- the Liberty's logic against the simulated cells ---------------------------------
# tests/liberty_function.tcl: each cell's `function` per output in every input
# state, and each arc's timing_sense, against the truth table the benches
# simulated (sim/bench.tcl's .dat): one line per cell and library.  Checked:
# each library this run writes (stem LIB: $(LIBD)/LIB.lib, result
# LIB.liberty_function) and each committed one (lib/LIB.lib, result
# LIB.liberty_function_committed; the whole library, so not with CELLS
# narrowed), at the corners the benches run at (tt and ss, 25 C).
FUNC_CORNERS := $(filter tt_025C ss_025C,$(CORNERS))
FUNC_TESTS := tests/liberty_function.tcl $(LIB_TESTS)
# a library stem's family, corner and process: lasso_dls__tt_025C_0v40 -> dls, tt_025C, tt
stem_fam = $(if $(filter lasso_dls__%,$(1)),dls,cmos)
stem_lib_corner = $(call first_two,$(subst _, ,$(word 2,$(subst __, ,$(1)))))
first_two = $(word 1,$(1))_$(word 2,$(1))
# the benches of every cell a library holds (its family's logic cells, the
# support cells) at its process
lib_benches = $(foreach c,$(LIB_$(call stem_fam,$(1))) $(LIB_SUPPORT),$(c).$(call stem_fam,$(1))_$(call proc_of,$(call stem_lib_corner,$(1))))
func_dats = $(patsubst %,$(SIMD)/%.dat,$(call lib_benches,$(1)))
# the cells with an output pin: each gets a line
LIB_OUTPUTS := $(shell tclsh gen/list.tcl outputs $(ALL_CELLS))
# $(call FUNC_RUN,LIB,CHECK,LOG,BENCH.dat...): the check on the library file
# LIB, a line expected for every benched cell with an output
FUNC_RUN = tests/run_check - $(2) $(3) $(filter $(LIB_OUTPUTS),$(basename $(basename $(notdir $(4))))) -- \
	  tclsh tests/liberty_function.tcl $(1) $(2) $(4)

$(R)/%.liberty_function: $(LIBD)/%.lib $$(foreach b,$$(call lib_benches,$$*),$(R)/$$(b).sim) $(FUNC_TESTS)
	@mkdir -p $(R) $(T)/liberty
	$(call FUNC_RUN,$<,liberty_function_$(call stem_lib_corner,$*),$(T)/liberty/$*.function.log,$(call func_dats,$*)) > $@

$(R)/%.liberty_function_committed: lib/%.lib $$(foreach b,$$(call lib_benches,$$*),$(R)/$$(b).sim) $(FUNC_TESTS)
	@mkdir -p $(R) $(T)/liberty
	$(call FUNC_RUN,$<,liberty_function_committed_$(call stem_lib_corner,$*),$(T)/liberty/$*.function_committed.log,$(call func_dats,$*)) > $@

# the case c-crash-midway's rows on this check (mk/crash_midway.mk): a copy
# of the committed library LIB or of one of its benches garbled
MW_FUNC := $(call mw_rows,function_)
mw_func_lib = $(call mw_sub,$(1),lib/$(call mw_field,$(1),3).lib)
mw_func_dats = $(call mw_sub,$(1),$(call func_dats,$(call mw_field,$(1),3)))
$(MW_FUNC:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(FUNC_TESTS) $(wildcard lib/*.lib) $(SIMS:%=$(R)/%.sim)
	$(call MW_RECIPE,$(call FUNC_RUN,$(call mw_func_lib,$*),$(call mw_field,$*,2),$(MW)/$*/check.log,$(call mw_func_dats,$*)))

# the case c-liberty-function (tests/fixtures/c-liberty-function) and the
# project's own plants beside it: each planted statement in a copy of a
# committed library must make liberty_function fail naming the cell, the
# library's other cells passing
FUNC_PLANTS := tests/fixtures/c-liberty-function/plants.txt tests/cases/liberty_function.plants
FUNC_DAMAGE := $(shell awk '!/^\#/ && NF {print $$1}' $(FUNC_PLANTS))
$(FUNC_DAMAGE:%=$(R)/damage_liberty_function_%): $(R)/damage_liberty_function_%: $(FUNC_PLANTS) $(wildcard lib/*.lib) \
        $(SIMS:%=$(R)/%.sim) tests/damage_liberty_function.sh tests/damage_liberty.tcl $(FUNC_TESTS)
	@mkdir -p $(R) $(T)/damage/liberty_function
	tests/run_check - damage_liberty_function_$* $(T)/damage/liberty_function/$*.log -- \
	  tests/damage_liberty_function.sh $* $$(grep -l '^$* ' $(FUNC_PLANTS)) $(T)/damage/liberty_function $(SIMD) > $@

# block_dls timed at tt with a copy of its Liberty stating dls_nor2_2 (l2b,
# side input B tied low, on the path to q2) as a NAND2: OpenSTA holds its
# output constant and drops the path, and block_sta must name q2
FUNC_BLOCK := block_dls
$(R)/damage_liberty_function_block_dls_nor2_as_nand2: $(R)/damage_%: $(call block_sta_inputs,$(FUNC_BLOCK),tt) \
        tests/block_sta.tcl tests/damage_liberty.tcl tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tclsh tests/damage_liberty.tcl set $(call block_lib,$(FUNC_BLOCK),tt) $(LD)/$(notdir $(call block_lib,$(FUNC_BLOCK),tt)) \
	  lasso__dls_nor2_2 Y function '!(A|B)' '!(A&B)' > $(LD)/plant.log 2>&1 || true
	env $(call BLOCK_STA_ENV,$(FUNC_BLOCK),tt) LIB=$(LD)/$(notdir $(call block_lib,$(FUNC_BLOCK),tt)) \
	  sta -no_init -exit tests/block_sta.tcl > $(LD)/check.log 2>&1 || true
	tests/lef_verdict.sh liberty_function_block_dls_nor2_as_nand2 'block_sta_tt:not timed: q2' $(LD)/plant.log $(LD)/check.log > $@

RESULTS += $(foreach k,$(FUNC_CORNERS),$(foreach f,$(LIB_FAMILIES),$(R)/$(call lib_name,$(f),$(k)).liberty_function))
ifeq ($(NARROW),)
RESULTS += $(foreach k,$(FUNC_CORNERS),$(foreach f,$(LIB_FAMILIES),$(R)/$(call lib_name,$(f),$(k)).liberty_function_committed)) \
           $(FUNC_DAMAGE:%=$(R)/damage_liberty_function_%) $(MW_FUNC:%=$(R)/damage_midway_%) \
           $(if $(filter tt,$(BLOCK_CORNERS)),$(R)/damage_liberty_function_block_dls_nor2_as_nand2)
else
WHOLE += liberty_function_committed
endif
