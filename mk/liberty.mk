# ---- Liberty views from our own simulations ----------------------------------------
# sim/char.tcl characterizes one logic cell at one corner in one ngspice process
# (or every support cell of a family in one); gen/liberty.tcl writes a library
# per family and corner.  Corners are PROCESS_TEMP tags; the supply is the
# family's (tables/families.tcl).  The libraries always hold the whole family.
#   make liberty          CI corners into build/lib (CORNERS= overrides)
#   make liberty-update   copy them to lib/ (committed)
#   make corners          tt, ss, ff at -5, 25, 65 C into build/lib
#   make char-bench       minutes for the whole library at one corner
# CORNERS (the Makefile): the Liberty corners of this run
ALL_CORNERS := $(shell tclsh gen/list.tcl corners)
CHAR ?= $(B)/char
LIB_LOGIC := $(shell tclsh gen/list.tcl logic $(ALL_CELLS))
LIB_SUPPORT := $(filter-out $(LIB_LOGIC),$(ALL_CELLS))
# narrowed: libraries of the narrowed logic cells alone, apart from the whole's
ifeq ($(NARROW),)
LIBD ?= $(B)/lib
else
LIBD ?= $(B)/lib_cells
LIB_LOGIC := $(filter $(CELLS),$(LIB_LOGIC))
endif
LIB_dls := $(filter lasso__dls_%,$(LIB_LOGIC))
LIB_cmos := $(filter-out lasso__dls_%,$(LIB_LOGIC))
LIB_FAMILIES := dls cmos
# file name of family $(1) at corner $(2), without .lib
lib_name = $(if $(filter dls,$(1)),lasso_dls,lasso)__$(2)_$(if $(filter dls,$(1)),0v40,1v80)
lib_files = $(foreach f,$(LIB_FAMILIES),$(foreach c,$(1),$(LIBD)/$(call lib_name,$(f),$(c)).lib))
CHAR_SRC := sim/char.tcl sim/lib.tcl tables/families.tcl gen/tables.tcl

.PHONY: liberty liberty-update corners char-bench char-accuracy
liberty: $(call lib_files,$(CORNERS))
corners: $(call lib_files,$(ALL_CORNERS))
liberty-update: liberty
	@mkdir -p lib
	cp $(call lib_files,$(CORNERS)) lib/

# one logic cell: $(CHAR)/FAMILY/CORNER/CELL.dat
$(CHAR)/%.dat: $(EXT)/$$(notdir $$*).spice $(EXT)/c/$$(notdir $$*).spice $(CHAR_SRC)
	@mkdir -p $(@D)
	@s=$*; env EXTDIR=$(EXT) tclsh sim/char.tcl $${s%%/*} $$(basename $(@D)) $@ $(notdir $*) > $(@:.dat=.out) 2>&1 \
	  || { tail -5 $(@:.dat=.out); exit 1; }
	@cat $(@:.dat=.out)

# the support cells of a family at a corner, one deck
$(CHAR)/%/support.dat: $(LIB_SUPPORT:%=$(EXT)/c/%.spice) $(CHAR_SRC)
	@mkdir -p $(@D)
	@s=$*; env EXTDIR=$(EXT) tclsh sim/char.tcl $${s%%/*} $${s##*/} $@ $(LIB_SUPPORT) > $(@:.dat=.out) 2>&1 \
	  || { tail -5 $(@:.dat=.out); exit 1; }
	@cat $(@:.dat=.out)

LIB_WRITE := gen/liberty.tcl $(ALL_CELLS:%=$(C)/%.mag)
$(LIBD)/lasso_dls__%_0v40.lib: $$(foreach c,$(LIB_dls) support,$(CHAR)/dls/$$*/$$(c).dat) $(LIB_WRITE)
	@mkdir -p $(@D)
	tclsh gen/liberty.tcl write dls $* $(C) $@ $(filter %.dat,$^)

$(LIBD)/lasso__%_1v80.lib: $$(foreach c,$(LIB_cmos) support,$(CHAR)/cmos/$$*/$$(c).dat) $(LIB_WRITE)
	@mkdir -p $(@D)
	tclsh gen/liberty.tcl write cmos $* $(C) $@ $(filter %.dat,$^)

# Minutes to characterize and write both families at one corner from the
# extracted netlists, on NPROC cores (CI: taskset -c 0,1 make char-bench NPROC=2).
BENCH_CORNER ?= tt_025C
char-bench: $(ALL_CELLS:%=$(EXT)/%.spice) $(ALL_CELLS:%=$(C)/%.mag)
	@rm -rf $(B)/charbench
	@t0=$$(date +%s.%N); \
	$(MAKE) --no-print-directory -j$(NPROC) CHAR=$(B)/charbench/char LIBD=$(B)/charbench/lib \
	  $(foreach f,$(LIB_FAMILIES),$(B)/charbench/lib/$(call lib_name,$(f),$(BENCH_CORNER)).lib) >/dev/null; \
	t1=$$(date +%s.%N); \
	echo "char-bench: $(BENCH_CORNER), both families ($(words $(ALL_CELLS)) cells) on $(NPROC) cores:" \
	  "$$(awk -v a=$$t0 -v b=$$t1 'BEGIN {printf "%.2f", (b - a) / 60}') min"

# Accuracy of the step control: a cell's tables at tt against the fine-step
# reference (sim/char.tcl with CHAR_REFERENCE=1), each entry within its
# stated error (sim/char_compare.tcl).  CI checks ACC_CI and the check's
# damage twins; make char-accuracy checks ACC_CELLS.
ACC_CELLS ?= lasso__dls_inv_1 lasso__dls_buf_8 lasso__inv_1 lasso__buf_16
ACC_CI := $(filter lasso__dls_inv_1,$(CELLS))
REF := $(CHAR)/ref/tt_025C
$(REF)/%.dat: $(EXT)/%.spice $(EXT)/c/%.spice $(CHAR_SRC)
	@mkdir -p $(@D)
	@env CHAR_REFERENCE=1 EXTDIR=$(EXT) tclsh sim/char.tcl $(call fam_of,$*) tt_025C $@ $* \
	  > $(@:.dat=.out) 2>&1 || { tail -5 $(@:.dat=.out); exit 1; }
$(R)/%.char_accuracy: $(CHAR)/$$(call fam_of,$$*)/tt_025C/$$*.dat $(REF)/%.dat sim/char_compare.tcl
	@mkdir -p $(R) $(T)/char
	tests/run_check $* char_accuracy_tt_025C $(T)/char/$*.accuracy.log -- \
	  tclsh sim/char_compare.tcl $(word 1,$^) $(word 2,$^) > $@
char-accuracy: $(ACC_CELLS:%=$(R)/%.char_accuracy)
	@tests/report.sh $^

# a copy of sim/char.tcl with a third of the breakpoints per edge must fail
# char_accuracy; so must an entry 1.02 times the stated error off, each
# quantity above and below (and pass at 0.98 times)
$(R)/damage_char_steps_cut: $(REF)/lasso__dls_inv_1.dat $(EXT)/lasso__dls_inv_1.spice $(EXT)/c/lasso__dls_inv_1.spice \
                               $(CHAR_SRC) sim/char_compare.tcl tests/damage_char.tcl
	@rm -rf $(T)/damage/char_steps && mkdir -p $(R) $(T)/damage/char_steps
	tests/run_check lasso__dls_inv_1 damage_char_steps_cut $(T)/damage/char_steps/check.log -- env EXTDIR=$(EXT) \
	  tclsh tests/damage_char.tcl steps lasso__dls_inv_1 dls tt_025C $< $(T)/damage/char_steps > $@
$(R)/damage_char_accuracy_limits: $(CHAR)/dls/tt_025C/lasso__dls_inv_1.dat $(REF)/lasso__dls_inv_1.dat sim/char_compare.tcl \
                                  tests/damage_char.tcl
	@rm -rf $(T)/damage/char_limits && mkdir -p $(R) $(T)/damage/char_limits
	tests/run_check lasso__dls_inv_1 - $(T)/damage/char_limits/check.log $$(tclsh tests/damage_char.tcl names | sed 's/^/:/') -- \
	  tclsh tests/damage_char.tcl limits $(word 1,$^) $(word 2,$^) $(T)/damage/char_limits > $@
RESULTS += $(ACC_CI:%=$(R)/%.char_accuracy) $(if $(ACC_CI),$(R)/damage_char_steps_cut $(R)/damage_char_accuracy_limits)

# ---- checks ------------------------------------------------------------------------
LIB_CI := $(call lib_files,$(CORNERS))
# family of a cell, the library file of a family at a corner
fam_of = $(if $(filter lasso__dls_%,$(1)),dls,cmos)
lib_of = $(LIBD)/$(call lib_name,$(call fam_of,$(1)),$(2)).lib
LIB_TESTS := gen/libparse.tcl tests/run_check sim/lib.tcl

# the committed library equals the regenerated one (lines with a date aside)
$(R)/%.liberty_current: $(LIBD)/%.lib $$(wildcard lib/$$*.lib) tests/liberty_current.sh
	@mkdir -p $(R) $(T)/liberty
	tests/run_check $* liberty_current $(T)/liberty/$*.current.log -- tests/liberty_current.sh lib/$*.lib $< > $@

# every Liberty entry of each logic cell's arcs against a simulation of its
# own (tests/arc_resim.tcl, stem CELL.CORNER): measured at the library's
# conditions (ARC/CELL.CORNER.resim), then the library judged against it
ARC := $(T)/arc
$(ARC)/%.resim: $$(call lib_of,$$(basename $$*),$$(subst .,,$$(suffix $$*))) $(EXT)/$$(basename $$*).spice \
                $(EXT)/c/$$(basename $$*).spice tests/arc_resim.tcl $(LIB_TESTS)
	@mkdir -p $(ARC)
	c=$(basename $*); k=$(subst .,,$(suffix $*)); \
	env EXTDIR=$(EXT) tclsh tests/arc_resim.tcl measure $< $$c $$k $@ $(ARC)/$* > $(ARC)/$*.measure.log 2>&1 \
	  || { tail -3 $(ARC)/$*.measure.log; exit 1; }
$(R)/%.arc_resim: $$(call lib_of,$$(basename $$*),$$(subst .,,$$(suffix $$*))) $(ARC)/%.resim
	@mkdir -p $(R)
	c=$(basename $*); k=$(subst .,,$(suffix $*)); \
	tests/run_check $$c arc_resim_$$k $(ARC)/$*.log -- tclsh tests/arc_resim.tcl judge $< $$c $$k $(ARC)/$*.resim > $@

# each `when` state's leakage equals the benches' operating point at that
# input vector (stem CELL.CORNER); the benches run at 25 C, tt and ss
LEAK_CORNERS := $(filter tt_025C ss_025C,$(CORNERS))
proc_of = $(firstword $(subst _, ,$(1)))
bench_dat = $(SIMD)/$(1).$(call fam_of,$(1))_$(call proc_of,$(2)).dat
$(R)/%.leakage_when: $$(call lib_of,$$(basename $$*),$$(subst .,,$$(suffix $$*))) \
                     $(R)/$$(basename $$*).$$(call fam_of,$$(basename $$*))_$$(call proc_of,$$(subst .,,$$(suffix $$*))).sim \
                     tests/leakage_when.tcl $(LIB_TESTS)
	@mkdir -p $(R) $(T)/leak
	c=$(basename $*); k=$(subst .,,$(suffix $*)); \
	tests/run_check $$c leakage_when_$$k $(T)/leak/$*.log -- \
	  tclsh tests/leakage_when.tcl $< $$c $$k $(call bench_dat,$(basename $*),$(subst .,,$(suffix $*))) > $@

# OpenSTA reads the library and times a chain of its cells
$(R)/%.sta_read: $(LIBD)/%.lib tests/sta_read.tcl $(wildcard tests/cases/*_chain.*) $(FLOW_SPEC)
	@mkdir -p $(R) $(T)/sta
	tests/run_check $* sta_read $(T)/sta/$*.log -- tclsh tests/sta_read.tcl $< \
	  $(if $(filter lasso_dls__%,$*),dls,cmos)_chain $(T)/sta > $@

# planted damage: each must make the check named fail
LIB_DAMAGE_LIB := $(LIBD)/$(call lib_name,dls,tt_025C).lib
CMOS_DAMAGE_LIB := $(LIBD)/$(call lib_name,cmos,tt_025C).lib
$(R)/damage_liberty_delay_halved: $(LIB_DAMAGE_LIB) $(ARC)/lasso__dls_inv_2.tt_025C.resim tests/damage_liberty.sh \
                                  tests/damage_liberty.tcl tests/arc_resim.tcl $(LIB_TESTS)
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_delay_halved $(T)/damage/liberty/delay_halved.log -- \
	  tests/damage_liberty.sh delay_halved $< $(T)/damage/liberty $(word 2,$^) > $@
# the same for the B arc of nand2_1 (CMOS): arc_resim fails when either arc is off
$(R)/damage_liberty_delay_halved_b: $(CMOS_DAMAGE_LIB) $(ARC)/lasso__nand2_1.tt_025C.resim \
                                    tests/damage_liberty.sh tests/damage_liberty.tcl tests/arc_resim.tcl $(LIB_TESTS)
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_delay_halved_b $(T)/damage/liberty/delay_halved_b.log -- \
	  tests/damage_liberty.sh delay_halved_b $< $(T)/damage/liberty $(word 2,$^) > $@
$(R)/damage_liberty_stale: $(LIB_DAMAGE_LIB) tests/damage_liberty.sh tests/damage_liberty.tcl tests/liberty_current.sh
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_stale $(T)/damage/liberty/stale.log -- \
	  tests/damage_liberty.sh stale $< $(T)/damage/liberty > $@
# the leakage check's damage twins on lasso__nand2_1 in the CMOS library at tt
# (tests/damage_liberty.sh): two `when` conditions swapped; the first
# state's value, then the last's, just past the tolerance above and below
# the bench's, each beside a copy just inside it that must pass
CMOS_LEAK_DAMAGE := when_swapped leak_over leak_under leak_over_last leak_under_last
$(CMOS_LEAK_DAMAGE:%=$(R)/damage_liberty_%): $(R)/damage_liberty_%: $(CMOS_DAMAGE_LIB) $(R)/lasso__nand2_1.cmos_tt.sim \
        tests/damage_liberty.sh tests/damage_liberty.tcl tests/leakage_when.tcl $(LIB_TESTS)
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_$* $(T)/damage/liberty/$*.log -- \
	  tests/damage_liberty.sh $* $< $(T)/damage/liberty $(call bench_dat,lasso__nand2_1,tt_025C) > $@
# the same just past and inside the tolerance on lasso__dls_nand2_1 in the
# DLS library at ss, where a DLS cell leaks least
DLS_LEAK_LIB := $(LIBD)/$(call lib_name,dls,ss_025C).lib
DLS_LEAK_DAMAGE := leak_over_dls leak_under_dls
$(DLS_LEAK_DAMAGE:%=$(R)/damage_liberty_%): $(R)/damage_liberty_%: $(DLS_LEAK_LIB) $(R)/lasso__dls_nand2_1.dls_ss.sim \
        tests/damage_liberty.sh tests/damage_liberty.tcl tests/leakage_when.tcl $(LIB_TESTS)
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_$* $(T)/damage/liberty/$*.log -- \
	  tests/damage_liberty.sh $* $< $(T)/damage/liberty $(call bench_dat,lasso__dls_nand2_1,ss_025C) ss_025C > $@
LEAK_DAMAGE := $(CMOS_LEAK_DAMAGE) $(DLS_LEAK_DAMAGE)
# the leakage measurement's own limits (sim/lib.tcl: settled, the gmin steps)
# planted just past and inside them
$(R)/damage_leak_limits: tests/damage_leak_limits.tcl sim/lib.tcl tests/run_check
	@mkdir -p $(R) $(T)/damage
	tests/run_check - - $(T)/damage/leak_limits.log \
	  $(foreach k,settle gmin,$(foreach p,past_up past_down inside_up inside_down,:damage_leak_$(k)_$(p))) :damage_leak_settle_short -- \
	  tclsh tests/damage_leak_limits.tcl > $@
$(R)/damage_liberty_arc_removed: $(LIB_DAMAGE_LIB) tests/damage_liberty.sh tests/damage_liberty.tcl tests/sta_read.tcl \
                                  $(FLOW_SPEC)
	@mkdir -p $(R) $(T)/damage/liberty
	tests/run_check - damage_liberty_arc_removed $(T)/damage/liberty/arc_removed.log -- \
	  tests/damage_liberty.sh arc_removed $< $(T)/damage/liberty > $@

# the electrical half of damage_inputs_swapped: that planted nand2_1 (A and
# B exchanged on its series stack, tests/damage.tcl) extracted, its arcs
# re-simulated against the library's must disagree
SWAP := $(T)/damage/inputs_swapped
$(R)/damage_inputs_swapped_arc: $(R)/damage_inputs_swapped $(CMOS_DAMAGE_LIB) sim/extract.tcl tests/arc_resim.tcl \
                                tests/lef_verdict.sh $(LIB_TESTS)
	@rm -rf $(SWAP)/arc && mkdir -p $(SWAP)/arc $(R)
	env CELLDIR=$(SWAP) CELL=lasso__nand2_1 OUTDIR=$(SWAP)/arc $(MAGIC) sim/extract.tcl < /dev/null > $(SWAP)/arc/extract.log 2>&1
	{ env EXTDIR=$(SWAP)/arc tclsh tests/arc_resim.tcl measure $(CMOS_DAMAGE_LIB) lasso__nand2_1 tt_025C $(SWAP)/arc/nand2_1.resim $(SWAP)/arc && \
	  tclsh tests/arc_resim.tcl judge $(CMOS_DAMAGE_LIB) lasso__nand2_1 tt_025C $(SWAP)/arc/nand2_1.resim; } > $(SWAP)/arc/check.log 2>&1 || true
	tests/lef_verdict.sh inputs_swapped_arc arc_resim_tt_025C $(SWAP)/plant.log $(SWAP)/arc/check.log > $@
RESULTS += $(if $(filter lasso__nand2_1,$(CELLS)),$(R)/damage_inputs_swapped_arc)

RESULTS += $(foreach k,$(CORNERS),$(LIB_LOGIC:%=$(R)/%.$(k).arc_resim)) \
           $(foreach k,$(LEAK_CORNERS),$(LIB_LOGIC:%=$(R)/%.$(k).leakage_when)) $(R)/damage_leak_limits
ifeq ($(NARROW),)
RESULTS += $(LIB_CI:$(LIBD)/%.lib=$(R)/%.liberty_current) $(LIB_CI:$(LIBD)/%.lib=$(R)/%.sta_read) \
           $(R)/damage_liberty_delay_halved $(R)/damage_liberty_delay_halved_b $(R)/damage_liberty_stale $(R)/damage_liberty_arc_removed \
           $(LEAK_DAMAGE:%=$(R)/damage_liberty_%)
else
WHOLE += liberty_current sta_read
endif
.PHONY: liberty-results
liberty-results: $(filter $(R)/%.liberty_current $(R)/%.sta_read $(R)/%.arc_resim $(R)/%.leakage_when $(R)/damage_liberty_%,$(RESULTS))
	@tests/report.sh $^
