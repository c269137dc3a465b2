# ---- Yosys maps a design of NANDs and NORs onto each family's library ---------------
# tests/cases/nandnor.v (a few gates and a two-bit adder written with & | ~) is
# synthesized and mapped by `abc -liberty` onto the committed tt Liberty of a
# family: synth_map onto CMOS, synth_map_dls onto DLS.  Each line: no generic
# cell left, every cell the library's, the netlist equivalent to the design.
# ABC reads the CMOS times in ns, that Liberty's unit; the DLS Liberty's ms
# through a copy stating ns (tests/synth_map.tcl abc_lib).  SYNTH_LIB= and
# SYNTH_LIB_DLS= name others (a library under development).
SYNTH_LIB ?= lib/lasso__tt_025C_1v80.lib
SYNTH_LIB_DLS ?= lib/lasso_dls__tt_025C_0v40.lib
SYNTH_DESIGN := tests/cases/nandnor.v
SYD := $(T)/synth
SYNTH_SRC := tests/synth_map.tcl gen/libparse.tcl tests/run_check
# abc writes its files under TMPDIR
SYNTH_ENV := env TMPDIR=/tmp

# $(call SYNTH_RULES,SUFFIX,LIB,NAND2 AND NOR2 CELLS): synth_map$(SUFFIX) and
# its damage twin, the Liberty without its NAND2 and NOR2 cells: the mapping
# must fail or leave generic cells, so synth_map must fail
define SYNTH_RULES
$(R)/synth_map$(1): $(2) $(SYNTH_DESIGN) $(SYNTH_SRC)
	@rm -rf $(SYD)/map$(1) && mkdir -p $(R) $(SYD)/map$(1)
	tests/run_check - synth_map $(SYD)/map$(1).log -- \
	  $(SYNTH_ENV) tclsh tests/synth_map.tcl check $(2) $(SYNTH_DESIGN) $(SYD)/map$(1) > $$@

$(R)/damage_synth$(1)_no_nand_nor: $(2) $(SYNTH_DESIGN) $(SYNTH_SRC)
	@rm -rf $(SYD)/damage$(1) && mkdir -p $(R) $(SYD)/damage$(1)
	d=$(SYD)/damage$(1); \
	planted=$$$$(tclsh tests/synth_map.tcl plant $(2) $$$$d/lib.lib $(3) 2>&1 | head -1); \
	v=$$$$($(SYNTH_ENV) tclsh tests/synth_map.tcl check $$$$d/lib.lib $(SYNTH_DESIGN) $$$$d 2>&1 | head -1); \
	case $$$$planted$$$$v in PLANTED*"RESULT FAIL "*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$$$st - damage_synth$(1)_no_nand_nor planted $$$${planted#PLANTED }; synth_map says: $$$${v#RESULT }" > $$@
endef
$(eval $(call SYNTH_RULES,,$(SYNTH_LIB),'lasso__nand2_*' 'lasso__nor2_*'))
$(eval $(call SYNTH_RULES,_dls,$(SYNTH_LIB_DLS),'lasso__dls_nand2_*' 'lasso__dls_nor2_*'))

# the whole libraries' Liberty: left out when CELLS narrows the run
ifeq ($(NARROW),)
RESULTS += $(R)/synth_map $(R)/damage_synth_no_nand_nor $(R)/synth_map_dls $(R)/damage_synth_dls_no_nand_nor
else
WHOLE += synth_map synth_map_dls
endif
