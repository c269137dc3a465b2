# ---- support-cell gates planted just past and just inside their limits ----------
# tests/damage_support.tcl: each row of tests/cases/support_limits.tcl (rails,
# decap, diode forward and reverse, at one corner of each family) planted in a
# copy of the cell's C-only netlist and benched by sim/bench.tcl; one line a row
SUPPORT_LIMITS := tests/cases/support_limits.tcl
SUPPORT_LIMIT_CELLS := $(sort $(shell awk '!/^[[:space:]]*(\#|$$)/ {print $$1}' $(SUPPORT_LIMITS)))
SUPPORT_LIMIT_DEPS := $(SUPPORT_LIMIT_CELLS:%=$(EXT)/c/%.spice) $(SUPPORT_LIMIT_CELLS:%=$(VER)/%.v) \
                      tests/damage_support.tcl sim/bench.tcl sim/lib.tcl tables/families.tcl
# $(call SUPPORT_LIMITS_RUN,ROWS,DIR,LOG): a line expected for every row
SUPPORT_LIMITS_RUN = tests/run_check - - $(3) $$(tclsh tests/damage_support.tcl names $(1)) -- \
	  env EXTDIR=$(EXT) VDIR=$(VER) tclsh tests/damage_support.tcl $(1) $(2)
$(R)/simdamage_support_limits: $(SUPPORT_LIMITS) $(SUPPORT_LIMIT_DEPS)
	@mkdir -p $(R) $(T)/simdamage
	$(call SUPPORT_LIMITS_RUN,$<,$(T)/simdamage/support_limits,$(T)/simdamage/support_limits.log) > $@
# the case c-crash-midway's rows on the rows (mk/crash_midway.mk)
MW_SUPPORT := $(call mw_rows,support_limits_)
$(MW_SUPPORT:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(SUPPORT_LIMITS) $(SUPPORT_LIMIT_DEPS)
	$(call MW_RECIPE,$(call SUPPORT_LIMITS_RUN,$(call mw_sub,$*,$(SUPPORT_LIMITS)),$(MW)/$*/run,$(MW)/$*/support_limits.log))
RESULTS += $(R)/simdamage_support_limits $(MW_SUPPORT:%=$(R)/damage_midway_%)
