# ---- family reports from the benches: reports/dls.md, reports/cmos.md ----------------
# make reports   each family's report (sim/report.tcl) from this run's benches and
#                skew results, made under build/reports and copied (committed)
# report_current checks the committed report equals the one this build makes;
# it needs the whole library (a narrowed run benches only some cells).
RPB := $(B)/reports
family_sims = $(filter %.$(1)_tt %.$(1)_ss,$(SIMS))
family_benches = $(patsubst %,$(R)/%.sim,$(call family_sims,$(1)))
REPORT_FAMILIES := dls cmos
reports: $(REPORT_FAMILIES:%=reports/%.md)
# the skew results (mk/skew.mk, read after this file) are a DLS report's too
$(RPB)/%.md: $$(call family_benches,$$*) $$(if $$(filter dls,$$*),$$(SKEW_RESULTS)) sim/report.tcl
	@mkdir -p $(RPB)
	tclsh sim/report.tcl $* $(SIMD) $(EXT) $@
$(REPORT_FAMILIES:%=reports/%.md): reports/%.md: $(RPB)/%.md
	cp $< $@.tmp && mv $@.tmp $@

# the committed report is read, not a prerequisite (make would refresh it first)
$(R)/%.report_current: $(RPB)/%.md tests/text_current.sh
	@mkdir -p $(R) $(T)/reports
	tests/run_check $* report_current $(T)/reports/$*.log -- \
	  tests/text_current.sh $* report_current reports/$*.md $< "make reports" > $@

# a copy of the DLS report with one digit of its first figure moved
$(R)/damage_report_stale: $(R)/damage_%: $(RPB)/dls.md tests/datasheet_check.tcl tests/text_current.sh tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tclsh tests/datasheet_check.tcl stale reports/dls.md $(LD)/dls.md dls > $(LD)/plant.log
	tests/text_current.sh dls report_current $(LD)/dls.md $< "make reports" > $(LD)/check.log 2>&1 || true
	$(call VERDICT,report_current)

ifeq ($(NARROW),)
RESULTS += $(REPORT_FAMILIES:%=$(R)/%.report_current) $(R)/damage_report_stale
else
WHOLE += report_current
endif
