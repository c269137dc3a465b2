# ---- Yosys maps a design of NANDs and NORs onto the CMOS library --------------------
# tests/cases/nandnor.v (a few gates and a two-bit adder written with & | ~) is
# synthesized and mapped by `abc -liberty` onto the committed tt CMOS Liberty
# (ABC reads times in the first Liberty's unit, ns here); synth_map: no generic
# cell left, every cell the library's, the netlist equivalent to the design.
# SYNTH_LIB= names another Liberty (a library under development).
SYNTH_LIB ?= lib/lasso__tt_025C_1v80.lib
SYNTH_DESIGN := tests/cases/nandnor.v
SYD := $(T)/synth
SYNTH_SRC := tests/synth_map.tcl gen/libparse.tcl tests/run_check
# abc writes its files under TMPDIR
SYNTH_ENV := env TMPDIR=/tmp

$(R)/synth_map: $(SYNTH_LIB) $(SYNTH_DESIGN) $(SYNTH_SRC)
	@rm -rf $(SYD)/map && mkdir -p $(R) $(SYD)/map
	tests/run_check - synth_map $(SYD)/map.log -- \
	  $(SYNTH_ENV) tclsh tests/synth_map.tcl check $(SYNTH_LIB) $(SYNTH_DESIGN) $(SYD)/map > $@

# the Liberty without its NAND2 and NOR2 cells: the mapping must fail or leave
# generic cells, so synth_map must fail
$(R)/damage_synth_no_nand_nor: $(SYNTH_LIB) $(SYNTH_DESIGN) $(SYNTH_SRC)
	@rm -rf $(SYD)/damage && mkdir -p $(R) $(SYD)/damage
	d=$(SYD)/damage; \
	planted=$$(tclsh tests/synth_map.tcl plant $(SYNTH_LIB) $$d/lib.lib 'lasso__nand2_*' 'lasso__nor2_*' 2>&1 | head -1); \
	v=$$($(SYNTH_ENV) tclsh tests/synth_map.tcl check $$d/lib.lib $(SYNTH_DESIGN) $$d 2>&1 | head -1); \
	case $$planted$$v in PLANTED*"RESULT FAIL "*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st - damage_synth_no_nand_nor planted $${planted#PLANTED }; synth_map says: $${v#RESULT }" > $@

# the whole CMOS library's Liberty: left out when CELLS narrows the run
ifeq ($(NARROW),)
RESULTS += $(R)/synth_map $(R)/damage_synth_no_nand_nor
else
WHOLE += synth_map
endif
