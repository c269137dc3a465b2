# ---- support-cell gates planted just past and just inside their limits ----------
# tests/damage_support.tcl: each row of tests/cases/support_limits.tcl (rails,
# decap, diode forward and reverse, at one corner of each family) planted in a
# copy of the cell's C-only netlist and benched by sim/bench.tcl; one line a row
SUPPORT_LIMITS := tests/cases/support_limits.tcl
SUPPORT_LIMIT_CELLS := $(sort $(shell awk '!/^[[:space:]]*(\#|$$)/ {print $$1}' $(SUPPORT_LIMITS)))
$(R)/simdamage_support_limits: $(SUPPORT_LIMITS) $(SUPPORT_LIMIT_CELLS:%=$(EXT)/c/%.spice) $(SUPPORT_LIMIT_CELLS:%=$(VER)/%.v) \
                               tests/damage_support.tcl sim/bench.tcl sim/lib.tcl tables/families.tcl
	@mkdir -p $(R) $(T)/simdamage
	tests/run_check - - $(T)/simdamage/support_limits.log -- env EXTDIR=$(EXT) VDIR=$(VER) \
	  tclsh tests/damage_support.tcl $(SUPPORT_LIMITS) $(T)/simdamage/support_limits > $@
RESULTS += $(R)/simdamage_support_limits
