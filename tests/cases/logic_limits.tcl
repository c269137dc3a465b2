# Plants just past and just inside the limits of the logic-cell gates of
# sim/bench.tcl (issue 46, case c-gate-limits), read by tests/limits.tcl.
# Each row is one damage line (build/test/res/limit_NAME) and runs the real
# bench on a planted copy of the cell's extracted netlists; the limits are
# the family's (tables/families.tcl), the plant sits margin from them.
#
#   margin GATE X        level, inner: X VDD; balance: X (a fraction of the
#                        delay); switch: X (a fraction of the limit)
#   limit GATE X         the limit of a gate whose limit the family frame
#                        does not hold, as the README states it (inner: X VDD
#                        beyond a rail; switch: X of the hold), apart from
#                        sim/bench.tcl's own: a limit moved there fails the rows
#   level NAME CELL LEVEL SIDE WHERE [VECTOR]
#       every output's settled LEVEL (high: VOH, low: VOL) clamped by an
#       ideal element at the limit less (past, must fail) or more (inside,
#       must pass) the margin, at WHERE: {CORNER SUPPLY} only (that one
#       function line fails, the others pass), or all (every corner and
#       supply: every line passes at the planted level); VECTOR first or
#       last: only in the hold of the first or last vector of the walk whose
#       output settles at LEVEL, op_first or op_last: only in the operating
#       point of the first or last input state whose output is at LEVEL (the
#       line must fail on that one alone)
#   hysteresis NAME CELL PIN SIDE
#       PIN's gates at tt fed a share of the way to the output (ideal
#       sources in series with them), searched until PIN's hysteresis is the
#       limit less (past, must fail) or more (inside, must pass) the margin;
#       every other input must keep the limit
#   balance NAME CELL PIN EDGE SIDE
#       PIN's EDGE (rise or fall) at tt slowed by a gate offset on the
#       devices that drive that edge from PIN (ideal sources in series with
#       their gates), searched until PIN's rise and fall differ by the limit
#       plus (past, must fail) or less (inside, must pass) the margin; PIN
#       must be the worst input
#   inner NAME CELL NET RAIL SIDE CORNER
#       inner_<corner>: NET held by an ideal element beyond RAIL (high: VDD,
#       low: 0) by the limit plus (past: the CORNER's line must fail naming
#       NET alone) or less (inside: must pass, reporting NET there) the
#       margin, at CORNER only (the other corner's line passes)
#   switching NAME CELL SIDE CORNER
#       function_<V><corner>'s switching time at CORNER: the output's slowest
#       switch delayed by an ideal line to the limit times 1 plus (past: a
#       function line fails, on late switches alone) or less (inside: every
#       line passes) the margin

margin level 0.01
margin balance 0.01
margin hysteresis 0.004

# DLS: VOH 0.80, VOL 0.10 VDD at 0.40 V and over 0.35-0.55 V, tt and ss;
# one line failing at each corner and supply in turn
foreach corner {tt ss} {
    foreach v {0.40 0.35 0.55} {
        set at ${corner}_[string map {. v} $v]
        level dls_voh_past_$at lasso__dls_inv_1 high past [list $corner $v]
        level dls_vol_past_$at lasso__dls_inv_1 low past [list $corner $v]
    }
}
level dls_voh_inside lasso__dls_inv_1 high inside all
level dls_vol_inside lasso__dls_inv_1 low inside all

# CMOS: the same check against VOH 0.90 (and VOL 0.10) VDD at 1.80 V
foreach corner {tt ss} {
    level cmos_voh_past_$corner lasso__inv_1 high past [list $corner 1.80]
    level cmos_vol_past_$corner lasso__inv_1 low past [list $corner 1.80]
}
level cmos_voh_inside lasso__inv_1 high inside all
level cmos_vol_inside lasso__inv_1 low inside all

# function's levels are judged over every vector of the walk and every
# input state's operating point: a NAND2's high level in one vector alone,
# the first of the walk's six, then the last, and its low level in the first
# of its two, then the last, at tt and the family supply; the operating
# points' (CMOS) in the first of a NAND2's three high states, then the last,
# and in the first of a NOR2's three low ones, then the last
foreach {fam cell v} {dls lasso__dls_nand2_1 0.40 cmos lasso__nand2_1 1.80} {
    foreach l {voh vol} {
        foreach which {first last} {
            level ${fam}_${l}_past_$which $cell [dict get {voh high vol low} $l] past [list tt $v] $which
        }
    }
}
foreach which {op_first op_last} {
    level cmos_voh_past_$which lasso__nand2_1 high past {tt 1.80} $which
    level cmos_vol_past_$which lasso__nor2_1 low past {tt 1.80} $which
}

# balance_tt, DLS 25% and CMOS 15%: the worse input A (B fine), then B (A
# fine), by its rise (a NAND2's pull-ups are parallel: the other input's
# edges keep their devices); the fall the slower edge on an inverter
foreach {fam nand inv} {dls lasso__dls_nand2_1 lasso__dls_inv_1 cmos lasso__nand2_1 lasso__inv_1} {
    foreach side {past inside} {
        balance ${fam}_bal_a_rise_$side $nand A rise $side
        balance ${fam}_bal_b_rise_$side $nand B rise $side
        balance ${fam}_bal_fall_$side $inv A fall $side
    }
}

# hysteresis_tt, at least 50 mV on every input of a DLS cell: the least over
# the inputs, so each input of each DLS gate just under the limit alone, the
# other untouched (A the failing input first, then B), and dls_nand2_1's
# just over it
foreach {cell tag} {lasso__dls_nand2_1 "" lasso__dls_nor2_1 dls_nor2_} {
    hysteresis hyst_${tag}a_near_limit $cell A past
    hysteresis hyst_${tag}b_near_limit $cell B past
}
hysteresis hyst_a_inside lasso__dls_nand2_1 A inside
hysteresis hyst_b_inside lasso__dls_nand2_1 B inside

# inner_<corner>, DLS: an inner net more than 5% of VDD outside the rails
# (sim/bench.tcl's inner_beyond); n1 (the pull-up side) held above VDD at tt, n2 (the
# pull-down side) below 0 at ss, the other corner on the cell's own netlist
limit inner 0.05
margin inner 0.01
foreach side {past inside} {
    inner dls_inner_high_$side lasso__dls_inv_1 n1 high $side tt
    inner dls_inner_low_$side lasso__dls_inv_1 n2 low $side ss
}

# function_<V><corner>'s switching time: every switch within a fifth of the
# hold (sim/bench.tcl's switch_within); the output's slowest switch delayed to 1.05
# (past) and 0.95 (inside) times that, DLS at tt (each supply), CMOS at ss
limit switch 0.2
margin switch 0.05
foreach side {past inside} {
    switching dls_switch_$side lasso__dls_inv_1 $side tt
    switching cmos_switch_$side lasso__inv_1 $side ss
}
