# ---- the generator: calls as users make them ---------------------------------------
# call_N: the Nth line of tests/calls.tcl (every flavour combination of dls_inv 1
# and inv 1, drives the library does not list) built and self-checked, or
# refused by the flavour rule; call_path: a folder with spaces and dots;
# balance_call: a balance target met and recorded; damage twins: a planted
# implant fault must fail the self-check, an unreachable target must end in
# its error, neither leaving a file; devices left in gencell's hashed cells
# must fail the self-check of a call whose two devices share a hash, and a
# CDL writer that swaps two ports on the .subckt line must fail lvs.
CALLS := $(shell tclsh tests/calls.tcl | wc -l)
CALL_IDS := $(shell seq 1 $(CALLS))
GEN := $(T)/gen
$(R)/call_%: $(SRC) tests/calls.tcl tests/call.sh
	@mkdir -p $(R)
	tests/call.sh $(GEN)/call_$* $$(tclsh tests/calls.tcl | sed -n '$*p') > $@

$(R)/call_path: $(SRC) tests/call.sh
	@mkdir -p $(R)
	tests/call.sh "$(GEN)/path with space.v1" dls_inv 1 > $@

$(R)/balance_call: $(SRC) tests/call.sh $(DRIVERS:%=$(EXT)/c/%.spice)
	@mkdir -p $(R)
	env EXTDIR=$(EXT) tests/call.sh $(GEN)/balance inv 2 w MN=0.60 balance=0.12 > $@.tmp
	if grep -q '^PASS' $@.tmp && grep -q '^\* balanced to 0.12: ' $(GEN)/balance/out/*.cdl; then \
	  sed "s/ generator_call / balance_call /; s/\$$/; $$(sed -n 's/^\* balanced to //p' $(GEN)/balance/out/*.cdl)/" $@.tmp; \
	else sed 's/^PASS/FAIL/; s/ generator_call / balance_call /; s/$$/; no balance recorded in its CDL/' $@.tmp; fi > $@
	rm -f $@.tmp

# the call judge fed a call refused by another rule (a W below w_min) must say FAIL
$(R)/damage_call_judge: $(SRC) tests/call.sh
	@mkdir -p $(R)
	v=$$(tests/call.sh $(GEN)/judge inv 1 w MN=0.30); \
	case $$v in FAIL*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st - damage_call_judge planted a call refused by the w rule; generator_call says: $${v#* * }" > $@

GEN_DAMAGE := implant gencell_hash cdl_ports
$(GEN_DAMAGE:%=$(R)/damage_gen_%): $(R)/damage_gen_%: $(SRC) tests/gen_damage.tcl
	@mkdir -p $(R) $(GEN)
	{ env DAMAGE=$* OUTDIR=$(GEN)/$* $(MAGIC) tests/gen_damage.tcl < /dev/null > $(GEN)/damage_$*.log 2>&1; \
	grep -q '^RESULT [A-Z]* - damage_gen_$* ' $(GEN)/damage_$*.log \
	  && sed -n 's/^RESULT \([A-Z]* - damage_gen_$* \)/\1/p' $(GEN)/damage_$*.log \
	  || echo "FAIL - damage_gen_$* no result (see $(GEN)/damage_$*.log)"; } > $@

$(R)/damage_gen_balance: $(SRC) $(DRIVERS:%=$(EXT)/c/%.spice)
	@mkdir -p $(R) $(GEN)/unreachable
	rm -rf $(GEN)/unreachable/out
	env EXTDIR=$(EXT) bin/lasso -o $(GEN)/unreachable/out inv 1 balance=0.0001 > $(GEN)/unreachable/log 2>&1; rc=$$?; \
	msg=$$(tail -1 $(GEN)/unreachable/log); n=$$(grep -c '^balance: .* iteration' $(GEN)/unreachable/log); \
	if [ $$rc -ne 0 ] && grep -q '^lasso: balance: .*not reached' <<< "$$msg" && [ ! -e $(GEN)/unreachable/out ]; then \
	  echo "PASS - damage_gen_balance planted an unreachable target (inv 1 balance=0.0001): $$n iterations, then: $$msg; nothing written"; \
	else echo "FAIL - damage_gen_balance planted an unreachable target: exit $$rc, $$msg"; fi > $@

RESULTS += $(CALL_IDS:%=$(R)/call_%) $(R)/call_path $(R)/balance_call $(R)/damage_call_judge \
           $(GEN_DAMAGE:%=$(R)/damage_gen_%) $(R)/damage_gen_balance

# ---- make cell: one call made into a finished cell with Liberty and datasheet ------------
#   make cell TYPE=dls_inv DRIVE=3 ARGS="flavour MPT=pfet_01v8_hvt" [CORNER=tt_025C]
CUSTOM ?= $(B)/custom
CORNER ?= tt_025C
.PHONY: cell
cell: $(DRIVERS:%=$(EXT)/c/%.spice)
	@if [ -z "$(TYPE)" ] || [ -z "$(DRIVE)" ]; then \
	  echo "make cell: TYPE and DRIVE are needed (allowed: TYPE=<cell type> DRIVE=<n> [ARGS=\"...\"] [CORNER=tt_025C])"; exit 2; fi
	gen/make_cell.sh $(CUSTOM) $(CORNER) $(EXT) $(TYPE) $(DRIVE) $(ARGS)
