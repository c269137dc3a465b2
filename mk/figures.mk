# ---- figures not yet met: FIGURES.md ------------------------------------------------
# sim/figures.tcl writes the run's list from the benches, and with the whole
# library the parts of the brief not built yet (sim/brief.tcl: the checklist
# tests/cases/brief.tcl against the run's LEF and result files, so `make
# test` makes it after every other result); `make test` prints the list and
# checks that the committed FIGURES.md names the same rows.
#   make figures [CELLS=...]     the list for those cells, printed (the brief's
#                                rows from the results now in build/test/res)
#   make figures-update          the whole library's list into FIGURES.md
# the DLS logic cells in CELLS: each against its two-stack reference
# (sim::has_two_stack), every one's skew tolerance
FIG_CELLS := $(shell tclsh gen/list.tcl logic $(filter lasso__dls_%,$(CELLS)))
FIG := $(B)/FIGURES.md
BRIEF_ROWS := $(B)/brief.rows
BRIEF := tests/cases/brief.tcl
# the CMOS cells in CELLS with a kit twin: their comparison runs and gate
# resistances (mk/kitcmp.mk, mk/gate.mk, read after this file, hence $$)
FIG_GATE = $(KIT_OURS:%=$(GATED)/%.gate_r.dat)
$(FIG): $(foreach c,$(FIG_CELLS),$(R)/$(c).dls_tt.sim $(R)/$(c).dls_ss.sim $(R)/$(c).skew_tt $(R)/$(c).skew_ss) $$(KCMP_DATS) $$(FIG_GATE) sim/figures.tcl \
        $(if $(NARROW),,$(BRIEF_ROWS))
	env KITCMPDIR=$(KCD) GATEDIR=$(GATED) $(if $(NARROW),,BRIEF=$(BRIEF_ROWS)) \
	  tclsh sim/figures.tcl $(SIMD) $@ $(FIG_CELLS) $(KIT_OURS)

# the results it reads are no prerequisites: make test runs it after them
$(BRIEF_ROWS): $$(LEFB)/lasso.lef $(BRIEF) sim/brief.tcl
	tclsh sim/brief.tcl $(BRIEF) $(LEFB)/lasso.lef $(R) $@

.PHONY: figures figures-update
figures: $(FIG)
	@cat $<
# the list again from the results now in build/test/res (a run of some of
# them since the last list would leave it stale)
figures-update:
	$(if $(NARROW),$(error figures-update needs the whole library: run it without CELLS))
	rm -f $(FIG) $(BRIEF_ROWS)
	$(MAKE) --no-print-directory $(FIG)
	cp $(FIG) FIGURES.md

$(R)/figures_current: $(FIG) FIGURES.md tests/figures_current.sh
	@mkdir -p $(R)
	tests/figures_current.sh FIGURES.md $< > $@

# the committed list with its first row dropped, as if that figure were met
# unmeasured: the currency check must fail
$(R)/damage_figures_row_dropped: $(FIG) FIGURES.md tests/figures_current.sh
	@mkdir -p $(R) $(T)/damage/figures
	sed '0,/^| lasso__/{/^| lasso__/d}' FIGURES.md > $(T)/damage/figures/FIGURES.md
	v=$$(tests/figures_current.sh $(T)/damage/figures/FIGURES.md $<); \
	case $$v in FAIL*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st - damage_figures_row_dropped planted FIGURES.md without its first row; figures_current says: $${v#* - figures_current }" > $@

# planted in the brief's probes: a copy of the LEF without dls_inv_8's macro
# must add that cell's "not built" row; a checklist row whose probe names a
# check no run makes must be listed "not built"
BRIEF_DMG := $(T)/damage/brief
$(R)/damage_brief_lef: $(BRIEF_ROWS) $$(LEFB)/lasso.lef $(BRIEF) sim/brief.tcl
	@mkdir -p $(R) $(BRIEF_DMG)
	awk '/^MACRO lasso__dls_inv_8$$/ {skip = 1} !skip {print} skip && /^END lasso__dls_inv_8$$/ {skip = 0}' \
	  $(LEFB)/lasso.lef > $(BRIEF_DMG)/lasso.lef
	tclsh sim/brief.tcl $(BRIEF) $(BRIEF_DMG)/lasso.lef $(R) $(BRIEF_DMG)/lef.rows > /dev/null
	new=$$(grep -vxFf $(BRIEF_ROWS) $(BRIEF_DMG)/lef.rows | grep 'lasso__dls_inv_8 .*not built' | cut -c1-160); \
	if [ -n "$$new" ] && ! grep -q 'lasso__dls_inv_8 |' $(BRIEF_ROWS); then st=PASS; else st=FAIL; fi; \
	echo "$$st - damage_brief_lef planted the LEF without lasso__dls_inv_8's macro; the list gains: $${new:-no row}" > $@
$(R)/damage_brief_probe: $(BRIEF_ROWS) $$(LEFB)/lasso.lef $(BRIEF) sim/brief.tcl
	@mkdir -p $(R) $(BRIEF_DMG)
	{ cat $(BRIEF); echo 'part "planted: a part probed by a check no run makes" {check no_such_check -}'; } > $(BRIEF_DMG)/brief.tcl
	tclsh sim/brief.tcl $(BRIEF_DMG)/brief.tcl $(LEFB)/lasso.lef $(R) $(BRIEF_DMG)/probe.rows > /dev/null
	row=$$(grep '^| planted: a part probed by a check no run makes | built | not built' $(BRIEF_DMG)/probe.rows | cut -c1-160); \
	if [ -n "$$row" ]; then st=PASS; else st=FAIL; fi; \
	echo "$$st - damage_brief_probe planted a checklist row probed by check no_such_check; the list shows: $${row:-no row}" > $@

# the timing row's probe against copies of reports/ci_timing.md: the whole run
# 1 s past 60 minutes, and measured on 3 cores, must each list it "not built";
# at 60 minutes on 2 cores it must hold
$(R)/damage_brief_timing: $(BRIEF_ROWS) $$(LEFB)/lasso.lef $(BRIEF) sim/brief.tcl reports/ci_timing.md
	@rm -rf $(BRIEF_DMG)/timing && mkdir -p $(R) $(BRIEF_DMG)/timing
	d=$(BRIEF_DMG)/timing; \
	sed -E 's/(make jobs on [0-9]+ cores [^:]*): [0-9]+ min [0-9]+ s,/\1: 60 min 1 s,/' reports/ci_timing.md > $$d/past.md; \
	sed -E 's/(make jobs on [0-9]+ cores [^:]*): [0-9]+ min [0-9]+ s,/\1: 60 min 0 s,/' reports/ci_timing.md > $$d/limit.md; \
	sed -E 's/make jobs on [0-9]+ cores/make jobs on 3 cores/' reports/ci_timing.md > $$d/cores.md; \
	for k in past limit cores; do echo "part \"planted: timing $$k\" {timing 60 $$d/$$k.md}"; done > $$d/brief.tcl; \
	tclsh sim/brief.tcl $$d/brief.tcl $(LEFB)/lasso.lef $(R) $$d/rows > /dev/null; \
	past=$$(grep -c '^| planted: timing past | built | not built: .*60 min 1 s' $$d/rows); \
	cores=$$(grep -c '^| planted: timing cores | built | not built: .*on 3 cores, not 2' $$d/rows); \
	limit=$$(grep -c '^| planted: timing limit |' $$d/rows); \
	if [ "$$past$$cores$$limit" = 110 ]; then st=PASS; else st=FAIL; fi; \
	echo "$$st - damage_brief_timing planted reports/ci_timing.md with the whole run at 60 min 1 s, and measured on 3 cores; the timing probe lists them $$past, $$cores times not built, and 60 min 0 s on 2 cores $$limit times" > $@

# the list and the checks that read it or the run's results: after every other result
FIG_RESULTS := $(R)/figures_current $(R)/damage_figures_row_dropped $(R)/damage_brief_lef $(R)/damage_brief_probe \
               $(R)/damage_brief_timing
ifeq ($(NARROW),)
RESULTS += $(FIG_RESULTS)
else
WHOLE += figures_current brief
endif
