# ---- our CMOS cells against the kit's hd twins: reports/kit_cmos.md ----------------
# One ngspice run per pair and corner (sim/kitcmp.tcl) on both cells' extractions
# ($(EXT) and $(KEXT), mk/kit.mk); a check per cell and corner that every figure of
# the pair was measured, and two planted damages.  FIGURES.md's rows of the kit
# goals come from the same runs (mk/figures.mk).
#   make kitcmp [CELLS=...]  the report: reports/kit_cmos.md from the whole library,
#                            build/kitcmp/kit_cmos.md from a part of it
KCD := $(B)/kitcmp
KCMP_SRC := sim/kitcmp.tcl sim/lib.tcl tables/families.tcl gen/list.tcl
KCMP_CORNERS := $(shell tclsh sim/kitcmp.tcl corners)
KIT_OURS := $(filter lasso__%,$(KIT_PAIRS))
KCMP_RUNS := $(foreach c,$(KCMP_CORNERS),$(KIT_OURS:%=%.$(c)))
KCMP_DATS := $(KCMP_RUNS:%=$(KCD)/%/kitcmp.dat)
kit_twin = $(word 2,$(subst :, ,$(filter $(1):%,$(join $(KIT_OURS),$(KIT_TWINS:%=:%)))))
KIT_ALL := $(shell tclsh gen/list.tcl kit $(ALL_CELLS))
KCMP_REPORT := $(if $(filter-out $(KIT_PAIRS),$(KIT_ALL)),$(KCD)/kit_cmos.md,reports/kit_cmos.md)

.PHONY: kitcmp
kitcmp: $(KCMP_REPORT)
reports: $(KCMP_REPORT)

# stem CELL.CORNER, one folder per run; the run prints its RESULT line into the .out
$(KCD)/%/kitcmp.dat: $(EXT)/$$(basename $$*).spice $(EXT)/c/$$(basename $$*).spice $(C)/$$(basename $$*).lef \
                     $(KEXT)/$$(call kit_twin,$$(basename $$*)).spice $(KEXT)/c/$$(call kit_twin,$$(basename $$*)).spice \
                     $(KCMP_SRC)
	@rm -rf $(@D) && mkdir -p $(@D)
	@env EXTDIR=$(EXT) KITDIR=$(KEXT) CELLDIR=$(C) tclsh sim/kitcmp.tcl run $(basename $*) $(subst .,,$(suffix $*)) $(@D) \
	  > $(@D).out 2>&1 || { tail -3 $(@D).out; exit 1; }
	@echo "kitcmp: $* $$(sed -n 's/^RESULT \([A-Z]*\) .*/\1/p' $(@D).out)"

$(KCMP_REPORT): $(KCMP_DATS) sim/kitcmp.tcl
	$(if $(KCMP_DATS),,$(error kitcmp: no CMOS cell with a kit twin in CELLS))
	tclsh sim/kitcmp.tcl report $@ $(KCMP_DATS)

$(R)/%.kitcmp: $(KCD)/%/kitcmp.dat
	@mkdir -p $(R)
	tests/run_check $(basename $*) kitcmp_$(subst .,,$(suffix $*)) $(KCD)/$*.judge.log -- tclsh sim/kitcmp.tcl judge $< > $@

# planted on buf_2: its pull-up back on pfet_01v8 must put its leakage into the
# figures list (beside the healthy runs' list); its output cut from the cell
# must fail kitcmp_tt.  Planted on nand2_1: its input B cut from the cell must
# fail kitcmp_tt on the figures from B.  Each runs when its cell is in CELLS.
KCMP_DAMAGE := pullup_lvt output_open input_open
KCMP_PLANT_pullup_lvt := lasso__buf_2
KCMP_PLANT_output_open := lasso__buf_2
KCMP_PLANT_input_open := lasso__nand2_1
KCMP_PIN := B
# a planted cell's netlists, LEF, its twin's netlists, its healthy runs and gate resistances
kcmp_plant_deps = $(EXT)/$(1).spice $(EXT)/c/$(1).spice $(C)/$(1).lef $(KEXT)/$(call kit_twin,$(1)).spice \
  $(KEXT)/c/$(call kit_twin,$(1)).spice $(KCMP_CORNERS:%=$(KCD)/$(1).%/kitcmp.dat) $(GATED)/$(1).gate_r.dat
$(KCMP_DAMAGE:%=$(R)/damage_kitcmp_%): $(R)/damage_kitcmp_%: $$(call kcmp_plant_deps,$$(KCMP_PLANT_$$*)) \
        $(KCMP_SRC) sim/figures.tcl tests/damage_kitcmp.sh
	@mkdir -p $(R) $(T)/damage
	tests/run_check $(KCMP_PLANT_$*) damage_kitcmp_$* $(T)/damage/kitcmp_$*.log -- \
	  env GATEDIR=$(GATED) PIN=$(KCMP_PIN) tests/damage_kitcmp.sh $* $(KCMP_PLANT_$*) $(EXT) $(KEXT) $(C) $(KCD) \
	  $(T)/damage/kitcmp_$* > $@

RESULTS += $(KCMP_RUNS:%=$(R)/%.kitcmp)
RESULTS += $(foreach d,$(KCMP_DAMAGE),$(if $(filter $(KCMP_PLANT_$(d)),$(KIT_OURS)),$(R)/damage_kitcmp_$(d)))

# delay at 50 fF falls with drive within each cell type, per corner: the
# whole set of pairs only
KCMP_DRIVE := $(KCMP_CORNERS:%=$(R)/kitcmp_drive_%)
$(foreach c,$(KCMP_CORNERS),$(eval KCMP_DATS_$(c) := $(filter %.$(c)/kitcmp.dat,$(KCMP_DATS))))
# $(call KCMP_DRIVE_RUN,CORNER,DAT...,LOG)
KCMP_DRIVE_RUN = tests/run_check - kitcmp_drive_$(1) $(3) -- tclsh sim/kitcmp.tcl drive $(2)
$(KCMP_DRIVE): $(R)/kitcmp_drive_%: $$(KCMP_DATS_$$*) sim/kitcmp.tcl
	@mkdir -p $(R)
	$(call KCMP_DRIVE_RUN,$*,$(filter %.dat,$^),$(KCD)/drive_$*.log) > $@
# the case c-crash-midway's row on it (mk/crash_midway.mk): one run of a
# corner (its CHECK's) truncated
MW_KCMP := $(call mw_rows,kitcmp_drive_)
mw_kcmp_corner = $(patsubst kitcmp_drive_%,%,$(call mw_field,$(1),2))
$(MW_KCMP:%=$(R)/damage_midway_%): $(R)/damage_midway_%: $(MW_DEPS) $(KCMP_DATS) sim/kitcmp.tcl
	$(call MW_RECIPE,$(call KCMP_DRIVE_RUN,$(call mw_kcmp_corner,$*),$(call mw_sub,$*,$(KCMP_DATS_$(call mw_kcmp_corner,$*))),$(MW)/$*/drive.log))

# a drive's run replaced by the figures of the drive below it (an inverter
# no faster than the one before, as with its gates fed from one end):
# kitcmp_drive_tt must fail on that drive, the last of the inverters
# (inv_16 given inv_8's), then the first compared (inv_2 given inv_1's)
KCMP_DRIVE_DAMAGE_drive := 16 8
KCMP_DRIVE_DAMAGE_drive_first := 2 1
KCMP_DRIVE_DAMAGE := drive drive_first
$(KCMP_DRIVE_DAMAGE:%=$(R)/damage_kitcmp_%): $(R)/damage_kitcmp_%: $(KCMP_DATS_tt) sim/kitcmp.tcl
	@rm -rf $(T)/damage/kitcmp_$* && mkdir -p $(R) $(T)/damage/kitcmp_$*
	d=$(T)/damage/kitcmp_$*; n=$(word 1,$(KCMP_DRIVE_DAMAGE_$*)); m=$(word 2,$(KCMP_DRIVE_DAMAGE_$*)); \
	for f in $(filter %.dat,$^); do \
	  case $$f in */lasso__inv_$$n.tt/kitcmp.dat) ;; *) cp $$f $$d/$$(basename $$(dirname $$f)).dat;; esac; done; \
	sed "s/^ours lasso__inv_$$m /ours lasso__inv_$$n /" $(KCD)/lasso__inv_$$m.tt/kitcmp.dat > $$d/lasso__inv_$$n.tt.dat; \
	v=$$(tclsh sim/kitcmp.tcl drive $$d/*.dat 2>&1); \
	case $$v in "RESULT FAIL"*"inv $$n "*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st lasso__inv_$$n damage_kitcmp_$* planted inv_$$n's run replaced by inv_$$m's figures; kitcmp_drive_tt says: $${v#RESULT }" > $@

ifeq ($(filter-out $(KIT_PAIRS),$(KIT_ALL)),)
RESULTS += $(KCMP_DRIVE) $(KCMP_DRIVE_DAMAGE:%=$(R)/damage_kitcmp_%) $(MW_KCMP:%=$(R)/damage_midway_%)
else
WHOLE += kitcmp_drive
endif
