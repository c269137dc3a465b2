# ---- the kit's hd cells, extracted as ours are ----------------------------------------
# Each CMOS cell's twin (gen/list.tcl kit: the hd cell of the same function and
# drive) read from the kit's own .mag at run time, through sim/extract.tcl, into
# build/kitext: RC and C-only netlists like $(EXT)'s.  Nothing of the kit is copied.
KIT_MAG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
KEXT := $(B)/kitext
KIT_PAIRS := $(shell tclsh gen/list.tcl kit $(CELLS))
KIT_TWINS := $(foreach p,$(KIT_PAIRS),$(filter sky130_%,$(p)))

$(KEXT)/%.spice $(KEXT)/c/%.spice: $(KIT_MAG)/%.mag sim/extract.tcl
	@mkdir -p $(KEXT)
	env CELLDIR=$(KIT_MAG) CELL=$* OUTDIR=$(KEXT) $(MAGIC) sim/extract.tcl < /dev/null > $(KEXT)/$*.log 2>&1
