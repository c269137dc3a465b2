# ---- the corner sweep in CI: a part of make corners (the case tests/fixtures/c-corners) ----
# One cell at a corner of each kind the sweep adds, each through the .dat
# rule make corners uses (mk/liberty.mk): a -5 C corner of each family, the
# ss 65 C one a DLS NAND2 failed at, and ss -5 C, where ngspice's operating
# points need the characterizer's order (sim/char.tcl optran_line).
# char_TAG: its tables written (stem CELL.TAG).  Damage: plants in a copy of
# the tree (the tag reader the issue found, ngspice's default operating
# point), dls_buf_2 at ss 65 C (its output settles under VOH there: no
# tables), the characterizer's level and operating-point gates just past
# and inside their limits on the NAND2's run, and bad tags.
CORNER_PROBES := lasso__inv_1.tt_n05C lasso__dls_inv_1.ff_n05C lasso__dls_nand2_1.ss_065C lasso__dls_inv_4.ss_n05C
CORNER_CI := $(foreach p,$(CORNER_PROBES),$(if $(filter $(basename $(p)),$(CELLS)),$(p)))
# the characterization of stem CELL.TAG
probe_tag = $(subst .,,$(suffix $(1)))
probe_dat = $(CHAR)/$(call fam_of,$(basename $(1)))/$(call probe_tag,$(1))/$(basename $(1)).dat
CORNER_TEST := tests/char_corner.tcl tests/run_check
LEVELS_PROBE := lasso__dls_nand2_1.ss_065C

$(R)/%.char_corner: $$(call probe_dat,$$*) $(CORNER_TEST)
	@mkdir -p $(R) $(T)/corner
	tests/run_check $(basename $*) char_$(call probe_tag,$*) $(T)/corner/$*.log -- \
	  tclsh tests/char_corner.tcl probe $< $(basename $*) $(call fam_of,$(basename $*)) $(call probe_tag,$*) > $@

$(R)/damage_char_corner_unusable: $(call probe_dat,lasso__dls_buf_2.ss_065C) $(CORNER_TEST)
	@mkdir -p $(R) $(T)/corner
	tests/run_check lasso__dls_buf_2 damage_char_corner_unusable $(T)/corner/unusable.log -- \
	  tclsh tests/char_corner.tcl unusable $< lasso__dls_buf_2 dls ss_065C > $@

$(R)/damage_char_levels: $(call probe_dat,$(LEVELS_PROBE)) $(CORNER_TEST)
	@mkdir -p $(R) $(T)/corner
	tests/run_check $(basename $(LEVELS_PROBE)) - $(T)/corner/levels.log -- \
	  tclsh tests/char_corner.tcl levels $(<:.dat=.log) $(basename $(LEVELS_PROBE)) dls $(call probe_tag,$(LEVELS_PROBE)) > $@

# damage_char_NAME: the probe's cell characterized from a copy of the tree
# holding plant NAME (tests/char_corner.tcl)
plant_probe_corner_parser := lasso__inv_1.tt_n05C
plant_probe_source_stepping := lasso__dls_inv_4.ss_n05C
CHAR_PLANTS := corner_parser source_stepping
plant_cell = $(basename $(plant_probe_$(1)))
$(CHAR_PLANTS:%=$(R)/damage_char_%): $(R)/damage_char_%: $$(EXT)/$$(call plant_cell,$$*).spice $$(EXT)/c/$$(call plant_cell,$$*).spice \
                                       $(CHAR_SRC) $(CORNER_TEST)
	@rm -rf $(T)/damage/char_$* && mkdir -p $(R) $(T)/damage/char_$*
	tests/run_check $(call plant_cell,$*) damage_char_$* $(T)/damage/char_$*/check.log -- env EXTDIR=$(EXT) \
	  tclsh tests/char_corner.tcl plant $* $(call plant_cell,$*) $(call fam_of,$(call plant_cell,$*)) \
	  $(call probe_tag,$(plant_probe_$*)) $(T)/damage/char_$* > $@

$(R)/badinput_corner: $(CHAR_SRC) $(CORNER_TEST)
	@rm -rf $(T)/badinput_corner && mkdir -p $(R) $(T)/badinput_corner
	tests/run_check sim/char.tcl - $(T)/badinput_corner/check.log -- \
	  tclsh tests/char_corner.tcl badtags $(T)/badinput_corner > $@

RESULTS += $(CORNER_CI:%=$(R)/%.char_corner) $(R)/badinput_corner \
           $(foreach n,$(CHAR_PLANTS),$(if $(filter $(call plant_cell,$(n)),$(CELLS)),$(R)/damage_char_$(n))) \
           $(if $(filter lasso__dls_buf_2,$(CELLS)),$(R)/damage_char_corner_unusable) \
           $(if $(filter $(basename $(LEVELS_PROBE)),$(CELLS)),$(R)/damage_char_levels)
.PHONY: corner-results
corner-results: $(filter $(R)/%.char_corner $(CHAR_PLANTS:%=$(R)/damage_char_%) $(R)/damage_char_corner_unusable \
                          $(R)/damage_char_levels $(R)/badinput_corner,$(RESULTS))
	@tests/report.sh $^
