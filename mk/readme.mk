# ---- the README's Cells table against the LEF ----------------------------------------
# Its stated widths ("(N and M sites against the kit's P and Q)") against the
# macros' SIZE: the committed library LEF, the generator calls' LEFs (a cell
# outside the library: nand3_1) and the kit's (tests/readme_sites.tcl).  Damage
# twin: a copy of the README with the table's first count one higher must fail
# naming its cell.
README_SITES_DEPS := README.md lib/lasso.lef tests/readme_sites.tcl gen/list.tcl $(CALL_IDS:%=$(R)/call_%)
README_LEFS = lib/lasso.lef $(GEN)/call_*/out/*.lef
$(R)/readme_sites: $(README_SITES_DEPS)
	@mkdir -p $(R) $(T)/readme
	tests/run_check - readme_sites $(T)/readme/sites.log -- tclsh tests/readme_sites.tcl check README.md $(README_LEFS) > $@

$(R)/damage_readme_sites: $(README_SITES_DEPS) tests/lef_verdict.sh
	@rm -rf $(T)/damage/readme_sites && mkdir -p $(T)/damage/readme_sites $(R)
	d=$(T)/damage/readme_sites; \
	tclsh tests/readme_sites.tcl plant README.md $$d/README.md > $$d/plant.log; \
	tclsh tests/readme_sites.tcl check $$d/README.md $(README_LEFS) > $$d/check.log 2>&1; \
	tests/lef_verdict.sh readme_sites readme_sites:"$$(sed -n 's/^PLANTED \([^ ]*\) .*/\1: /p' $$d/plant.log)" \
	  $$d/plant.log $$d/check.log > $@

RESULTS += $(R)/readme_sites $(R)/damage_readme_sites
