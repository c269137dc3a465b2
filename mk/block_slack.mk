# ---- block_sta's slack limit, planted just past and just inside -------------------------
# At each corner of each block, copies of the block's SDC with the clock period
# set for a worst slack SLACK_MARGIN of the period below 0 (past: block_sta
# must fail on negative slack) and above it (inside: it must pass), the period
# found from the slack's measured slope (tests/damage_sta_slack.tcl), timed on
# the routed results.
SLACK_MARGIN := 0.01
SLACK_DAMAGE := $(foreach b,$(BLOCKS),$(foreach c,$(BLOCK_CORNERS),$(b)_sta_$(c)_past $(b)_sta_$(c)_inside))
slack_block = $(firstword $(subst _sta_, ,$*))
slack_corner = $(firstword $(subst _, ,$(lastword $(subst _sta_, ,$*))))
slack_side = $(lastword $(subst _, ,$*))
$(SLACK_DAMAGE:%=$(R)/damage_%): $(R)/damage_%: $$(call block_sta_inputs,$$(slack_block),$$(slack_corner)) \
        tests/damage_sta_slack.tcl tests/block_sta.tcl tests/sta_lib.tcl
	@rm -rf $(LD) && mkdir -p $(LD) $(R)
	tests/run_check $(slack_block) damage_$* $(LD)/run.log -- env $(call BLOCK_STA_ENV,$(slack_block),$(slack_corner)) \
	  tclsh tests/damage_sta_slack.tcl $(slack_side) $(SLACK_MARGIN) $(LD) > $@

ifeq ($(NARROW),)
RESULTS += $(SLACK_DAMAGE:%=$(R)/damage_%)
endif
