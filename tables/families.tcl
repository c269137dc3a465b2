# Electrical frame of each family, in one place: supply, corners, the supply
# range DLS must hold, the output levels a cell must reach (fractions of VDD)
# and the rise/fall balance limit.  A DLS output must clear the next stage's
# rising switch point (at most 0.67 VDD over 0.35-0.55 V in the study) with
# margin, hence VOH 0.80; CMOS outputs are full swing.
# hold: seconds each input vector is held in the benches, per corner (a
# settle of many delays); unit: the time unit of views and reports.
# spice: solver options; the default gmin (1e-12 S) pins a DLS cell's
# nodes, so gmin and abstol sit far below it.  Yet gmin across each
# junction still adds gmin times its voltage to a supply current, 0.2 to 3
# fA in a DLS cell: its leakage came out 4-18% high at this gmin, a CMOS
# cell's off states up to 76% at its own, so leakage is taken with gmin a
# hundred and more times lower (sim/lib.tcl: settle_lines, leak_op_lines).
# CMOS edges carry milliamps, where so small an abstol stalls the time step.
lasso::family dls {
    vdd 0.40 corners {tt ss} supplies {0.35 0.55} temp 25
    voh 0.80 vol 0.10 balance 0.25 hysteresis_min 0.050
    hold {tt 0.6 ss 3.0} unit ms
    spice {gmin=1e-16 abstol=1e-16 method=gear}
}
lasso::family cmos {
    vdd 1.80 corners {tt ss} supplies {} temp 25
    voh 0.90 vol 0.10 balance 0.15
    hold {tt 2e-9 ss 4e-9} unit ns
    spice {gmin=1e-15 abstol=1e-14 method=gear}
}
# The process corners of the kit's device models (the fet sections of
# sky130.lib.spice) and the Liberty sweep make corners writes for each
# family: every process of the sweep at every temperature, C.
lasso::corners {
    processes {tt ss ff sf fs}
    sweep {process {tt ss ff} temp {-5 25 65}}
}
