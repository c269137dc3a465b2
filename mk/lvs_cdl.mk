# ---- the lvs check on planted CDLs (tests/lvs_cdl.tcl) ---------------------------------
# The case tests/fixtures/c-lvs-cdl: copies of a cell's CDL with ports out of
# order, MNA's w and l just past and just inside the kit setup's 1% tolerance,
# and unchanged, each through the cell's lvs check against its layout; the
# plants are data (tests/cases/lvs_cdl.plants), one line each in the result.
LVS_CDL_PLANTS := tests/cases/lvs_cdl.plants
LVS_CDL_CASE := tests/fixtures/c-lvs-cdl/README.md
LVS_CDL_CELL := $(shell sed -n 's/^cell //p' $(LVS_CDL_PLANTS))
LVS_TOOLS := gen/lvs.sh gen/ports.tcl gen/files.tcl gen/check.tcl
$(R)/damage_lvs_cdl: $(foreach e,mag cdl lef,$(C)/$(LVS_CDL_CELL).$(e)) $(LVS_CDL_PLANTS) $(LVS_CDL_CASE) \
        $(LVS_TOOLS) tests/lvs_cdl.tcl tests/cdl_plant.tcl tests/lib.tcl
	@mkdir -p $(R)
	tests/run_check $(LVS_CDL_CELL) - $(T)/damage/lvs_cdl.log -- env CELLDIR=$(C) PLANTS=$(LVS_CDL_PLANTS) \
	  CASE=$(LVS_CDL_CASE) OUTDIR=$(T)/damage/lvs_cdl $(MAGIC) tests/lvs_cdl.tcl < /dev/null > $@

RESULTS += $(R)/damage_lvs_cdl
