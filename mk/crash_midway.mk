# ---- checks that stop part way through their cells (the case c-crash-midway) ---------
# Each row of tests/cases/crash_midway.plants garbles one input of a check in
# a copy (tests/midway_plant.tcl: an unparsable line, a missing file, a
# truncated table), runs the check on it through tests/run_check as make
# runs it, and must fail from the cell garbled on, the cells before it
# passing (tests/midway_verdict.sh): result damage_midway_NAME.  The rules
# are beside each check's own (a row's NAME starts with its rule's prefix).
MIDWAY_PLANTS := tests/cases/crash_midway.plants
MW := $(T)/damage/midway
# NAME|CHECK|LIB|FILE of each row
MIDWAY_ROWS := $(shell awk '!/^[[:space:]]*(\#|$$)/ {print $$1 "|" $$2 "|" $$3 "|" $$4}' $(MIDWAY_PLANTS))
MIDWAY := $(foreach r,$(MIDWAY_ROWS),$(firstword $(subst |, ,$(r))))
# the rows whose NAME starts with $(1)
mw_rows = $(filter $(1)%,$(MIDWAY))
# field $(2) of row $(1): 2 CHECK, 3 LIB, 4 FILE
mw_field = $(word $(2),$(subst |, ,$(filter $(1)|%,$(MIDWAY_ROWS))))
# the words $(2) with row $(1)'s garbled copy in place of its FILE, and
# with the folder holding it in place of FILE's folder
mw_sub = $(patsubst $(call mw_field,$(1),4),$(MW)/$(1)/$(notdir $(call mw_field,$(1),4)),$(2))
mw_sub_dir = $(patsubst $(patsubst %/,%,$(dir $(call mw_field,$(1),4))),$(MW)/$(1)/folder,$(2))
MW_DEPS := $(MIDWAY_PLANTS) tests/midway_plant.tcl tests/midway_verdict.sh tests/run_check gen/files.tcl
# the recipe of row $*: plant, the check's run $(1) (its inputs through
# mw_sub), the verdict
define MW_RECIPE
@rm -rf $(MW)/$* && mkdir -p $(MW)/$* $(R)
tclsh tests/midway_plant.tcl $* $(MIDWAY_PLANTS) $(MW)/$* > $(MW)/$*/plant.log
$(1) > $(MW)/$*/result.txt
tests/midway_verdict.sh $* $(MW)/$*/plant.log $(MW)/$*/result.txt > $@
endef
