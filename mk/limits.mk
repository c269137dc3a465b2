# ---- logic-cell gates planted just past and just inside their limits ----------------
# tests/cases/logic_limits.tcl: each row a planted copy of a cell's netlists
# through the real bench (tests/limits.tcl plant): function_<V><corner>'s
# VOH/VOL at one corner and supply, balance_tt's worst input and slower edge,
# searched to the limit and a margin.  One result per row.
LIMIT_ROWS := $(shell tclsh tests/limits.tcl rows)
limit_field = $(word $(2),$(subst :, ,$(1)))
LIMIT_KEEP := $(foreach r,$(LIMIT_ROWS),$(if $(filter $(call limit_field,$(r),2),$(CELLS)),$(r)))
LIMIT_SRC := tests/limits.tcl tests/plants.tcl tests/cases/logic_limits.tcl sim/bench.tcl sim/lib.tcl tables/families.tcl tests/run_check
$(R)/limit_%: $(LIMIT_SRC) $(DRIVERS:%=$(EXT)/c/%.spice)
	@mkdir -p $(R) $(T)/limits
	tests/run_check - damage_$* $(T)/limits/$*.log -- tclsh tests/limits.tcl plant $* $(EXT) $(VER) $(T)/limits/$* > $@
limit_cell_files = $(EXT)/$(1).spice $(EXT)/c/$(1).spice $(VER)/$(1).v
$(foreach r,$(LIMIT_KEEP),$(eval $(R)/limit_$(call limit_field,$(r),1): $(call limit_cell_files,$(call limit_field,$(r),2))))
RESULTS += $(foreach r,$(LIMIT_KEEP),$(R)/limit_$(call limit_field,$(r),1))

# The bench's time step against the balance figure (not part of make test):
# each balance row's cell, every input's rise, fall and figure at tt at
# 1500 points per hold (the bench's), 3000, 6000 and 15000, and at 1500 with
# the cell's capacitors in reverse order.
LIMIT_STEP_CELLS := $(sort $(foreach r,$(LIMIT_KEEP),$(if $(filter balance,$(call limit_field,$(r),3)),$(call limit_field,$(r),2))))
.PHONY: balance_steps
balance_steps: $(foreach c,$(LIMIT_STEP_CELLS),$(call limit_cell_files,$(c))) $(DRIVERS:%=$(EXT)/c/%.spice)
	@for c in $(LIMIT_STEP_CELLS); do tclsh tests/limits.tcl steps $$c $(EXT) $(VER) $(T)/limits/steps_$$c 2> /dev/null; done
