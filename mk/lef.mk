# ---- LEF: cell macros by Magic, the library LEF and OpenROAD tracks ---------------
# make lef         build/lef/lasso.lef, lasso.tracks and lasso.tapcell (the tap rule) from
#                  build/cells/*.lef and the template
# make update-lef  copy them into lib/ (committed; lef_current checks they are current)
.PHONY: lef update-lef
LEFB := $(B)/lef
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
LEF_TOOLS := gen/lef.tcl tech/template.tcl $(wildcard tables/*.tcl) gen/tables.tcl

# bin/lasso writes the .lef with the .mag; one lost since is remade with its cell
$(C)/%.lef: $(C)/%.mag
	@test -f $@ || { rm -f $<; $(MAKE) --no-print-directory $<; }

# the library always holds every cell, whatever CELLS narrows
$(LEFB)/lasso.lef: $(ALL_CELLS:%=$(C)/%.lef) $(LEF_TOOLS)
	@mkdir -p $(LEFB)
	tclsh gen/lef.tcl library $(C) $@

$(LEFB)/lasso.tracks $(LEFB)/lasso.tapcell: $(LEFB)/lasso.%: $(LEF_TOOLS)
	@mkdir -p $(LEFB)
	tclsh gen/lef.tcl $* $@

LEF_FILES := lasso.lef lasso.tracks lasso.tapcell
lef: $(LEF_FILES:%=$(LEFB)/%)

update-lef: lef
	@mkdir -p lib
	cp $(LEF_FILES:%=$(LEFB)/%) lib/

# ---- checks ------------------------------------------------------------------------
$(LEFB)/expect/%: $(LEF_TOOLS)
	@mkdir -p $(LEFB)/expect
	tclsh gen/lef.tcl expect $* > $@.tmp && mv $@.tmp $@

$(R)/%.lef_layout: $(C)/%.lef $(C)/%.gds $(LEFB)/expect/% $(B)/template.txt tests/lef_layout.py
	@mkdir -p $(R) $(T)/lef
	tests/run_check $* lef_layout $(T)/lef/$*.log -- klayout -b -r tests/lef_layout.py \
	  -rd lef=$< -rd gds=$(C)/$*.gds -rd expect=$(LEFB)/expect/$* -rd template=$(B)/template.txt > $@

LIB_LEF := $(wildcard $(LEF_FILES:%=lib/%))
$(R)/lef_current: $(LIB_LEF) $(LEF_FILES:%=$(LEFB)/%) tests/lef_current.sh
	@mkdir -p $(R) $(T)/lef
	tests/run_check lib lef_current $(T)/lef/current.log -- tests/lef_current.sh lib $(LEFB) > $@

LEF_OR := env CELLS="$(ALL_CELLS)" TEMPLATE=$(B)/template.txt tests/lef_openroad.sh
$(R)/lef_openroad: $(LIB_LEF) $(B)/template.txt tests/lef_openroad.sh tests/lef_openroad.tcl
	@mkdir -p $(R) $(T)/lef
	tests/run_check lib lef_openroad $(T)/lef/openroad.log -- $(LEF_OR) lib/lasso.lef lib/lasso.tracks lib/lasso.tapcell $(T)/lef/openroad > $@

# ---- planted damage: each copy must fail its check ---------------------------------
# a pin rect at its li1 shape's edge (inside: must pass) and one 5 nm grid
# step past it (past: must fail on the rect off its shape), right and top
LEF_EDGE := $(foreach s,right top,lef_pin_edge_$(s)_inside lef_pin_edge_$(s)_past)
LEF_DAMAGE := lef_pin_moved lef_stale lef_site lef_tracks $(LEF_EDGE)
LD = $(T)/damage/$*
PLANT = python3 tests/lef_plant.py
VERDICT = tests/lef_verdict.sh $* "$(1)" $(LD)/plant.log $(LD)/check.log > $@

# pin A of dls_inv_2 one site off its li1, read against the cell's GDS
$(R)/damage_lef_pin_moved: $(R)/damage_%: $(C)/lasso__dls_inv_2.lef $(C)/lasso__dls_inv_2.gds $(LEFB)/expect/lasso__dls_inv_2 \
                           $(B)/template.txt tests/lef_layout.py tests/lef_plant.py tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(PLANT) pin_moved $< $(LD)/lasso__dls_inv_2.lef lasso__dls_inv_2 A 0.46 > $(LD)/plant.log
	klayout -b -r tests/lef_layout.py -rd lef=$(LD)/lasso__dls_inv_2.lef -rd gds=$(C)/lasso__dls_inv_2.gds \
	  -rd expect=$(LEFB)/expect/lasso__dls_inv_2 -rd template=$(B)/template.txt > $(LD)/check.log 2>&1 || true
	$(call VERDICT,lef_layout)

# pin A of dls_inv_2 with a second rect touching its shape's right (top) edge, or
# 5 nm past it (tests/lef_plant.py pin_edge)
edge_side = $(word 4,$(subst _, ,$*))
edge_off = $(if $(filter %_past,$*),0.005,0)
edge_want = $(if $(filter %_past,$*),lef_layout:off its li1 shape,lef_layout=PASS)
$(LEF_EDGE:%=$(R)/damage_%): $(R)/damage_%: $(C)/lasso__dls_inv_2.lef $(C)/lasso__dls_inv_2.gds $(LEFB)/expect/lasso__dls_inv_2 \
                             $(B)/template.txt tests/lef_layout.py tests/lef_plant.py tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(PLANT) pin_edge $< $(LD)/lasso__dls_inv_2.lef lasso__dls_inv_2 A $(edge_side) $(edge_off) > $(LD)/plant.log
	klayout -b -r tests/lef_layout.py -rd lef=$(LD)/lasso__dls_inv_2.lef -rd gds=$(C)/lasso__dls_inv_2.gds \
	  -rd expect=$(LEFB)/expect/lasso__dls_inv_2 -rd template=$(B)/template.txt > $(LD)/check.log 2>&1 || true
	$(call VERDICT,$(edge_want))

# a committed library LEF that no longer matches the layout
$(R)/damage_lef_stale: $(R)/damage_%: $(LIB_LEF) $(LEF_FILES:%=$(LEFB)/%) tests/lef_current.sh tests/lef_plant.py tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(PLANT) pin_moved lib/lasso.lef $(LD)/lasso.lef lasso__inv_1 Y 0.005 > $(LD)/plant.log
	cp lib/lasso.tracks lib/lasso.tapcell $(LD)/
	tests/lef_current.sh $(LD) $(LEFB) > $(LD)/check.log 2>&1 || true
	$(call VERDICT,lef_current)

# a macro on the kit's site, and met1 tracks on the kit's 0.34 um x grid
$(R)/damage_lef_site: $(R)/damage_%: $(LIB_LEF) $(B)/template.txt tests/lef_openroad.sh tests/lef_openroad.tcl tests/lef_plant.py tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(PLANT) site lib/lasso.lef $(LD)/lasso.lef lasso__inv_1 unithd > $(LD)/plant.log
	$(LEF_OR) $(LD)/lasso.lef lib/lasso.tracks lib/lasso.tapcell $(LD)/or > $(LD)/check.log 2>&1 || true
	$(call VERDICT,lef_openroad)

$(R)/damage_lef_tracks: $(R)/damage_%: $(LIB_LEF) $(B)/template.txt tests/lef_openroad.sh tests/lef_openroad.tcl tests/lef_plant.py tests/lef_verdict.sh
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	$(PLANT) tracks lib/lasso.tracks $(LD)/lasso.tracks met1 0.17 0.34 > $(LD)/plant.log
	$(LEF_OR) lib/lasso.lef $(LD)/lasso.tracks lib/lasso.tapcell $(LD)/or > $(LD)/check.log 2>&1 || true
	$(call VERDICT,lef_openroad)

RESULTS += $(CELLS:%=$(R)/%.lef_layout)
ifeq ($(NARROW),)
RESULTS += $(R)/lef_current $(R)/lef_openroad $(LEF_DAMAGE:%=$(R)/damage_%)
else
WHOLE += lef_current lef_openroad
endif
