# ---- the lvs check on planted CDLs (tests/lvs_cdl.tcl) ---------------------------------
# The case tests/fixtures/c-lvs-cdl: copies of a cell's CDL with ports out of
# order, MNA's w and l just past and just inside the kit setup's 1% tolerance,
# and unchanged, each through the cell's lvs check against its layout; the
# plants are data (tests/cases/lvs_cdl.plants), one line each in the result.
LVS_CDL_PLANTS := tests/cases/lvs_cdl.plants
LVS_CDL_CASE := tests/fixtures/c-lvs-cdl/README.md
LVS_CDL_CELL := $(shell sed -n 's/^cell //p' $(LVS_CDL_PLANTS))
LVS_TOOLS := gen/lvs.sh gen/ports.tcl gen/files.tcl gen/check.tcl
LVS_CDL_DEPS := $(foreach e,mag cdl lef,$(C)/$(LVS_CDL_CELL).$(e)) $(LVS_CDL_CASE) \
        $(LVS_TOOLS) tests/lvs_cdl.tcl tests/cdl_plant.tcl tests/lib.tcl gen/magic_run.tcl
# $(call LVS_CDL_RUN,PLANTS,OUTDIR,LOG): a line expected for every plant
LVS_CDL_RUN = tests/run_check $(LVS_CDL_CELL) - $(3) \
	  $$(awk '!/^[[:space:]]*(\#|$$)/ && $$1 != "cell" {print ":damage_lvs_" $$2}' $(1)) -- \
	  env CELLDIR=$(C) PLANTS=$(1) CASE=$(LVS_CDL_CASE) OUTDIR=$(2) $(MAGIC) tests/lvs_cdl.tcl < /dev/null
$(R)/damage_lvs_cdl: $(LVS_CDL_PLANTS) $(LVS_CDL_DEPS)
	@mkdir -p $(R)
	$(call LVS_CDL_RUN,$<,$(T)/damage/lvs_cdl,$(T)/damage/lvs_cdl.log) > $@
# the case c-crash-midway's row on it (mk/crash_midway.mk)
MW_LVS_CDL := $(call mw_rows,lvs_cdl_)
$(MW_LVS_CDL:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(LVS_CDL_PLANTS) $(LVS_CDL_DEPS)
	$(call MW_RECIPE,$(call LVS_CDL_RUN,$(call mw_sub,$*,$(LVS_CDL_PLANTS)),$(MW)/$*/run,$(MW)/$*/lvs_cdl.log))

RESULTS += $(R)/damage_lvs_cdl $(MW_LVS_CDL:%=$(R)/damage_midway_%)
