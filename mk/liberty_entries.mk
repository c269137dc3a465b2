# ---- Liberty entries planted (tests/damage_entries.tcl) and cases of entries -----
# each row of tests/cases/liberty_entries.plants: a fault in a copy of a
# committed library that arc_resim or leakage_when must catch (the case
# tests/fixtures/c-liberty-entries), the committed libraries unchanged (must
# pass), and one entry per table at arc_resim's limit, each corner
ENTRY_PLANTS := tests/cases/liberty_entries.plants
ENTRY_DAMAGE := $(shell awk '!/^\#/ && NF {print $$1}' $(ENTRY_PLANTS))
ENTRY_DEPS := $(ENTRY_PLANTS) $(wildcard lib/*.lib) tests/damage_entries.tcl tests/damage_liberty.tcl \
              tests/arc_resim.tcl tests/leakage_when.tcl $(LIB_TESTS) \
              $(foreach k,$(LEAK_CORNERS),$(LIB_LOGIC:%=$(ARC)/%.$(k).resim) $(LIB_LOGIC:%=$(R)/%.$(k).leakage_when))
# $(call ENTRY_RUN,NAME,ARCDIR,LOG,DIR)
ENTRY_RUN = tests/run_check - damage_entries_$(1) $(3) -- tclsh tests/damage_entries.tcl $(1) $(ENTRY_PLANTS) $(2) $(SIMD) $(4)
$(ENTRY_DAMAGE:%=$(R)/damage_entries_%): $(R)/damage_entries_%: $(ENTRY_DEPS)
	@mkdir -p $(R) $(T)/damage/entries
	$(call ENTRY_RUN,$*,$(ARC),$(T)/damage/entries/$*.log,$(T)/damage/entries/$*) > $@
# the case c-crash-midway's row on an unchanged library (mk/crash_midway.mk):
# a measurement missing from the folder it reads
MW_ENTRIES := $(call mw_rows,entries_)
$(MW_ENTRIES:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(ENTRY_DEPS)
	$(call MW_RECIPE,$(call ENTRY_RUN,$(patsubst damage_entries_%,%,$(call mw_field,$*,2)),$(call mw_sub_dir,$*,$(ARC)),$(MW)/$*/check.log,$(MW)/$*/run))

# the case c-nor2-settled: each committed library's entry within its row's
# tolerance of the value simulated outside the project from a settled start
NOR2_CASE := tests/fixtures/c-nor2-settled/cases.tsv
NOR2_CASE_RUN = tests/run_check - case_nor2_settled $(2) -- tclsh tests/lib_cases.tcl $(1) case_nor2_settled
$(R)/case_nor2_settled: $(NOR2_CASE) $(wildcard lib/*.lib) tests/lib_cases.tcl gen/libparse.tcl
	@mkdir -p $(R) $(T)/liberty
	$(call NOR2_CASE_RUN,$<,$(T)/liberty/case_nor2_settled.log) > $@
# the case c-crash-midway's row on it (mk/crash_midway.mk)
MW_NOR2 := $(call mw_rows,nor2_settled_)
$(MW_NOR2:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(NOR2_CASE) $(wildcard lib/*.lib) tests/lib_cases.tcl gen/libparse.tcl
	$(call MW_RECIPE,$(call NOR2_CASE_RUN,$(call mw_sub,$*,$(NOR2_CASE)),$(MW)/$*/check.log))

# the case c-dls-leak-gmin: each committed DLS library's leakage in a `when`
# state within its row's tolerance of the value settled outside the project
# (tests/leak_cases.tcl, one line per row)
LEAK_CASE := tests/fixtures/c-dls-leak-gmin/cases.tsv
$(R)/case_dls_leak_gmin: $(LEAK_CASE) $(wildcard lib/*.lib) tests/leak_cases.tcl gen/libparse.tcl
	@mkdir -p $(R) $(T)/liberty
	tests/run_check - - $(T)/liberty/case_dls_leak_gmin.log $$(tclsh tests/leak_cases.tcl wants $< case_dls_leak_gmin) -- \
	  tclsh tests/leak_cases.tcl $< case_dls_leak_gmin > $@

ifeq ($(NARROW),)
RESULTS += $(ENTRY_DAMAGE:%=$(R)/damage_entries_%) $(R)/case_nor2_settled $(MW_NOR2:%=$(R)/damage_midway_%) \
           $(MW_ENTRIES:%=$(R)/damage_midway_%) $(R)/case_dls_leak_gmin
else
WHOLE += damage_entries case_nor2_settled case_dls_leak_gmin
endif
