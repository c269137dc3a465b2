# lasso-leak: build the library (`make`) and check it (`make test`).
# CELLS= narrows either to some cells, e.g. make test CELLS="lasso__inv_1 lasso__tap_1".

SHELL := bash
export SHELLOPTS := pipefail
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
NPROC ?= $(shell nproc)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

ALL_CELLS := $(shell tclsh gen/list.tcl cells)
CELLS ?= $(ALL_CELLS)
TAP := lasso__tap_1
B := build
C := $(B)/cells
T := $(B)/test
R := $(T)/res
SRC := $(wildcard gen/*.tcl tech/*.tcl tables/*.tcl) bin/lasso
CHECKS := $(wildcard tests/*)

.PHONY: all lib test results bench clean
# views and netlists are kept, not treated as intermediates
.SECONDARY:
all: lib
lib: $(CELLS:%=$(C)/%.mag)

# ---- build: one generator call per cell --------------------------------------
$(C)/lasso__%.mag $(C)/lasso__%.gds $(C)/lasso__%.cdl: $(SRC)
	@mkdir -p $(B)/log
	@n=$*; bin/lasso -o $(C) $${n%_*} $${n##*_} > $(B)/log/lasso__$*.log 2>&1 \
	  || { tail -1 $(B)/log/lasso__$*.log; exit 1; }
	@echo "built lasso__$*"

$(B)/template.txt: tech/template.tcl gen/list.tcl
	@mkdir -p $(B)
	tclsh gen/list.tcl template > $@

# ---- per-cell checks ------------------------------------------------------------
# Magic full DRC of tap|cell|tap and extraction, in one Magic process.
$(T)/magic/%.spice $(T)/magic/tt_%.gds $(R)/%.drc_magic: $(C)/%.mag $(C)/$(TAP).mag $(CHECKS)
	@mkdir -p $(T)/magic $(R)
	tests/run_check $* drc_magic $(T)/magic/$*.log -- env CELLDIR=$(C) TAPDIR=$(C) CELL=$* \
	  OUTDIR=$(T)/magic $(MAGIC) tests/magic_checks.tcl < /dev/null > $(R)/$*.drc_magic

$(R)/%.lvs: $(T)/magic/%.spice $(C)/%.cdl
	tests/run_check $* lvs $(T)/magic/$*.lvs.out -- tests/lvs.sh $* $< $(C)/$*.cdl $(T)/magic/$*.lvs.log > $@

$(R)/%.drc_klayout: $(T)/magic/tt_%.gds
	tests/run_check $* drc_klayout $(T)/magic/$*.klayout.out -- tests/drc_klayout.sh $* $< $(T)/magic/$*.lyrdb > $@

$(R)/%.inv: $(C)/%.gds $(B)/template.txt tests/invariants.py
	@mkdir -p $(R)
	tests/run_check $* height $(T)/magic/$*.inv.log -- klayout -b -r tests/invariants.py \
	  -rd gds=$< -rd template=$(B)/template.txt > $@

# ---- abutment array of every cell ------------------------------------------------
$(T)/abut/abut.gds $(R)/abut.drc_magic &: $(CELLS:%=$(C)/%.mag) $(C)/$(TAP).mag $(CHECKS)
	@mkdir -p $(T)/abut $(R)
	tests/run_check abut drc_magic $(T)/abut/magic.log -- env CELLDIR=$(C) CELLS="$(CELLS)" \
	  OUTDIR=$(T)/abut $(MAGIC) tests/abut.tcl < /dev/null > $(R)/abut.drc_magic

$(R)/abut.drc_klayout: $(T)/abut/abut.gds
	tests/run_check abut drc_klayout $(T)/abut/klayout.out -- tests/drc_klayout.sh abut $< $(T)/abut/abut.lyrdb > $@

# ---- planted damage: each must fail the checks named -----------------------------
DAMAGE := li_spacing poly_spacing contact_removed n2_cut gate_y_to_a x_cut pin_off_track nwell_moved
li_spacing_CHECKS      := drc_magic:li.3 drc_klayout:li.3
poly_spacing_CHECKS    := drc_magic:poly.2 drc_klayout:poly.2
contact_removed_CHECKS := lvs
n2_cut_CHECKS          := lvs
gate_y_to_a_CHECKS     := lvs
x_cut_CHECKS           := lvs
pin_off_track_CHECKS   := pins
nwell_moved_CHECKS     := nwell

DAMAGE_CELLS := lasso__inv_1 lasso__dls_inv_2 lasso__dls_buf_2 $(TAP)
$(R)/damage_%: $(DAMAGE_CELLS:%=$(C)/%.mag) $(DAMAGE_CELLS:%=$(C)/%.cdl) $(B)/template.txt $(CHECKS)
	@mkdir -p $(R) $(T)/damage
	tests/run_check - damage_$* $(T)/damage/$*.log -- env TEMPLATE=$(B)/template.txt \
	  tests/damage.sh $* $(C) $(T)/damage/$* $($*_CHECKS) > $@

# ---- XOR against the kit's cells -------------------------------------------------
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
$(R)/%.xor: $(C)/%.gds tests/xor_kit.py
	@mkdir -p $(R) $(T)/xor
	tests/run_check $* xor_kit $(T)/xor/$*.log -- klayout -b -r tests/xor_kit.py -rd cells=$< -rd kit=$(KIT_GDS) > $@

# a renamed, mirrored copy of a kit cell must be caught
$(R)/damage_kit_copy: tests/xor_kit.py tests/kit_copy.py
	@mkdir -p $(R) $(T)/damage/kit_copy
	klayout -b -r tests/kit_copy.py -rd kit=$(KIT_GDS) -rd src=sky130_fd_sc_hd__buf_4 \
	  -rd dst=lasso__kitcopy_1 -rd out=$(T)/damage/kit_copy/lasso__kitcopy_1.gds > $(T)/damage/kit_copy/plant.log
	klayout -b -r tests/xor_kit.py -rd cells=$(T)/damage/kit_copy/lasso__kitcopy_1.gds -rd kit=$(KIT_GDS) \
	  > $(T)/damage/kit_copy/xor.log 2>&1; \
	if grep -q '^RESULT FAIL lasso__kitcopy_1 xor_kit' $(T)/damage/kit_copy/xor.log; then st=PASS; else st=FAIL; fi; \
	echo "$$st lasso__kitcopy_1 damage_kit_copy planted $$(sed -n 's/^PLANTED [^ ]* //p' $(T)/damage/kit_copy/plant.log);" \
	  "xor_kit says: $$(sed -n 's/^RESULT [A-Z]* [^ ]* xor_kit //p' $(T)/damage/kit_copy/xor.log)" > $@

$(R)/badinput: $(SRC) $(C)/lasso__inv_1.mag tests/badinput.sh
	@mkdir -p $(R)
	tests/badinput.sh $(C) $(T)/badinput > $@

# ---- the whole check -----------------------------------------------------------
CELL_RESULTS := $(foreach c,$(CELLS),$(R)/$(c).drc_magic $(R)/$(c).drc_klayout $(R)/$(c).lvs $(R)/$(c).inv $(R)/$(c).xor)
RESULTS := $(CELL_RESULTS) $(R)/abut.drc_magic $(R)/abut.drc_klayout $(DAMAGE:%=$(R)/damage_%) \
           $(R)/damage_kit_copy $(R)/badinput

.PHONY: cell-results
results: $(RESULTS)
cell-results: $(CELL_RESULTS)

test:
	@rm -rf $(R)
	-@$(MAKE) -s --no-print-directory -k -j$(NPROC) results
	@tests/report.sh $(RESULTS)

# Seconds to generate and fully check one cell, and the whole set (not timed by CI).
bench:
	tests/bench.sh

clean:
	rm -rf $(B)
