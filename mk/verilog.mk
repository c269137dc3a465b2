# ---- Verilog models: read by Icarus and Yosys, specify arcs = the tt Liberty's --------
VLOG_CHECK := tests/verilog_check.tcl gen/libparse.tcl
$(R)/%.verilog: $(VER)/%.v $(VLOG_CHECK)
	@mkdir -p $(R) $(T)/verilog
	tests/run_check $* verilog $(T)/verilog/$*.log -- tclsh tests/verilog_check.tcl $* $< lib $(T)/verilog/$* > $@

# a specify rise delay halved in a copy must fail the check: dls_inv_2's
# arc from A, and nand2_1's from A, then from B, the other left alone
# (every arc of a two-input gate is checked)
VLOG_DAMAGE_delay_halved := lasso__dls_inv_2 A
VLOG_DAMAGE_delay_halved_a := lasso__nand2_1 A
VLOG_DAMAGE_delay_halved_b := lasso__nand2_1 B
VLOG_DAMAGE := delay_halved delay_halved_a delay_halved_b
$(VLOG_DAMAGE:%=$(R)/damage_verilog_%): $(R)/damage_verilog_%: $$(VER)/$$(firstword $$(VLOG_DAMAGE_$$*)).v $(VLOG_CHECK)
	@rm -rf $(T)/damage/verilog_$* && mkdir -p $(R) $(T)/damage/verilog_$*
	@d=$(T)/damage/verilog_$*; c=$(word 1,$(VLOG_DAMAGE_$*)); p=$(word 2,$(VLOG_DAMAGE_$*)); \
	perl -pe "s{(\\($$p => Y\\) = \\()([0-9.]+)}{\$$1 . \$$2 / 2}e" $< > $$d/$$c.v; \
	plant=$$(grep -o "($$p => Y) = ([^)]*)" $$d/$$c.v); \
	tclsh tests/verilog_check.tcl $$c $$d/$$c.v lib $$d > $$d/check.log 2>&1; \
	if grep -q "^RESULT FAIL $$c verilog" $$d/check.log && ! cmp -s $< $$d/$$c.v; then st=PASS; else st=FAIL; fi; \
	echo "$$st $$c damage_verilog_$* planted: specify rise delay halved, $$plant; verilog says: $$(sed -n 's/^RESULT [A-Z]* [^ ]* verilog //p' $$d/check.log)" > $@

RESULTS += $(CELLS:%=$(R)/%.verilog) $(VLOG_DAMAGE:%=$(R)/damage_verilog_%)
