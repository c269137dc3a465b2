# ---- figures not yet met: FIGURES.md ------------------------------------------------
# sim/figures.tcl writes the run's list from the benches; `make test` prints it
# and checks that the committed FIGURES.md names the same figures.
#   make figures [CELLS=...]     the list for those cells, printed
#   make figures-update          the whole library's list into FIGURES.md
FIG_CELLS := $(filter lasso__dls_inv_%,$(CELLS))
FIG := $(B)/FIGURES.md
# the CMOS cells in CELLS with a kit twin: their comparison runs and gate
# resistances (mk/kitcmp.mk, mk/gate.mk, read after this file, hence $$)
FIG_GATE = $(KIT_OURS:%=$(GATED)/%.gate_r.dat)
$(FIG): $(foreach c,$(FIG_CELLS),$(R)/$(c).dls_tt.sim $(R)/$(c).dls_ss.sim) $$(KCMP_DATS) $$(FIG_GATE) sim/figures.tcl
	env KITCMPDIR=$(KCD) GATEDIR=$(GATED) tclsh sim/figures.tcl $(SIMD) $@ $(FIG_CELLS) $(KIT_OURS)

.PHONY: figures figures-update
figures: $(FIG)
	@cat $<
figures-update: $(FIG)
	$(if $(NARROW),$(error figures-update needs the whole library: run it without CELLS))
	cp $< FIGURES.md

$(R)/figures_current: $(FIG) FIGURES.md tests/figures_current.sh
	@mkdir -p $(R)
	tests/figures_current.sh FIGURES.md $< > $@

# the committed list with its first row dropped, as if that figure were met
# unmeasured: the currency check must fail
$(R)/damage_figures_row_dropped: $(FIG) FIGURES.md tests/figures_current.sh
	@mkdir -p $(R) $(T)/damage/figures
	sed '0,/^| lasso__/{/^| lasso__/d}' FIGURES.md > $(T)/damage/figures/FIGURES.md
	v=$$(tests/figures_current.sh $(T)/damage/figures/FIGURES.md $<); \
	case $$v in FAIL*) st=PASS;; *) st=FAIL;; esac; \
	echo "$$st - damage_figures_row_dropped planted FIGURES.md without its first row; figures_current says: $${v#* - figures_current }" > $@

ifeq ($(NARROW),)
RESULTS += $(R)/figures_current $(R)/damage_figures_row_dropped
else
WHOLE += figures_current
endif
