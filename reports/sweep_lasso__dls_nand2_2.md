# Feedback-pair sweep: lasso__dls_nand2_2

Written by `make sweep CELLS=lasso__dls_nand2_2` (sim/sweep.tcl, sim/sweep_report.tcl).  MNT (nfet_01v8_lvt) against
MPB (pfet_01v8), each from 0.42 to 1.27 um in 6 steps:
6 x 6 points, each drawn by the generator with those widths (its self-check:
DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance
measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/lasso__dls_nand2_2/).
The other devices keep the table's widths.

Rule: a point is valid when every check of its benches and skew runs passes but
balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input,
within 25%).  dLH: the least fail point of the rise (the pull-up nfets' gates
lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised),
in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of
the highest score (a tie within 0.01 sigma to the narrower pair), or, when none is
balanced, the valid one.  Its widths are written into the table's `lasso::size` row.

![score over the grid](sweep_lasso__dls_nand2_2.svg)

## Chosen

MNT=0.76 MPB=1.27 (balanced).

dLH 6.43 sigma (A tt), dHL 13.67 sigma (A ss), score 9.37; goal 4.0 sigma in both: met.
For comparison, the balanced point whose worse margin min(dLH, dHL) is largest: MNT=0.93 MPB=0.93, 7.56 sigma.

| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |
| --- | --- | --- | --- | --- | --- |
| tt | A | 73.4 | 6.43 | 131.2 | 13.83 |
| tt | B | 73.4 | 6.43 | 131.2 | 13.83 |
| ss | A | 82.8 | 7.25 | 129.7 | 13.67 |
| ss | B | 90.6 | 7.93 | 129.7 | 13.67 |

Search resolution 1.56 mV.  sigma-VTH: rise 11.4 mV (nfet_01v8_lvt, W 1.52 um), fall 9.5 mV (pfet_01v8, W 2.54 um).

## Every point

| MNT (um) | MPB (um) | rise tt (ms) | fall tt (ms) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.42 | 25.3 | 15.5 | 63% | 2.95 | 8.33 | 4.96 | fail: balance_tt |
| 0.42 | 0.59 | 26.9 | 13.3 | 103% | 1.93 | 11.00 | 4.61 | fail: balance_tt |
| 0.42 | 0.76 | 26.4 | 13.5 | 95% | 2.13 | 12.23 | 5.11 | fail: balance_tt |
| 0.42 | 0.93 | 25.8 | 14.2 | 82% | 2.44 | 13.11 | 5.65 | fail: balance_tt |
| 0.42 | 1.10 | 25.8 | 14.5 | 78% | 2.64 | 13.95 | 6.07 | fail: balance_tt |
| 0.42 | 1.27 | 26.2 | 14.6 | 79% | 2.74 | 14.99 | 6.41 | fail: balance_tt |
| 0.59 | 0.42 | 18.1 | 16.1 | 12% | 4.58 | 7.39 | 5.82 | all pass |
| 0.59 | 0.59 | 19 | 13.8 | 38% | 4.22 | 10.55 | 6.67 | fail: balance_tt |
| 0.59 | 0.76 | 18.8 | 14 | 34% | 4.58 | 11.72 | 7.33 | fail: balance_tt |
| 0.59 | 0.93 | 18.6 | 14.7 | 27% | 4.94 | 12.54 | 7.87 | fail: balance_tt |
| 0.59 | 1.10 | 18.7 | 15 | 25% | 5.06 | 13.34 | 8.21 | all pass |
| 0.59 | 1.27 | 19 | 15.1 | 25% | 5.06 | 14.33 | 8.52 | fail: balance_tt |
| 0.76 | 0.42 | 13.5 | 15.8 | 16% | 6.02 | 6.16 | 6.09 | all pass |
| 0.76 | 0.59 | 15.1 | 14.3 | 6% | 5.61 | 10.22 | 7.57 | all pass |
| 0.76 | 0.76 | 15.1 | 14.5 | 4% | 5.88 | 11.34 | 8.17 | all pass |
| 0.76 | 0.93 | 14 | 14.4 | 3% | 6.29 | 12.12 | 8.73 | all pass |
| 0.76 | 1.10 | 14.1 | 14.7 | 4% | 6.43 | 12.88 | 9.10 | all pass |
| 0.76 | 1.27 | 14.3 | 14.8 | 3% | 6.43 | 13.67 | 9.37 | all pass (chosen) |
| 0.93 | 0.42 | 11.5 | 16.4 | 42% | 7.26 | 5.02 | 6.04 | fail: balance_tt |
| 0.93 | 0.59 | 11.9 | 13.9 | 17% | 6.81 | 9.32 | 7.96 | all pass |
| 0.93 | 0.76 | 12 | 14.2 | 19% | 7.26 | 10.45 | 8.71 | all pass |
| 0.93 | 0.93 | 12 | 14.9 | 24% | 7.56 | 10.99 | 9.12 | all pass |
| 0.93 | 1.10 | 12.1 | 15.2 | 26% | 7.71 | 11.34 | 9.35 | fail: balance_tt |
| 0.93 | 1.27 | 12.2 | 15.3 | 25% | 7.71 | 11.86 | 9.56 | fail: balance_tt |
| 1.10 | 0.42 | 9.44 | 17.3 | 83% | 8.88 | 3.98 | 5.94 | fail: balance_tt |
| 1.10 | 0.59 | 9.73 | 14.6 | 51% | 8.39 | 8.08 | 8.23 | fail: balance_tt |
| 1.10 | 0.76 | 9.76 | 14.9 | 53% | 8.88 | 8.92 | 8.90 | fail: balance_tt |
| 1.10 | 0.93 | 9.79 | 15.6 | 59% | 9.21 | 9.44 | 9.33 | fail: balance_tt |
| 1.10 | 1.10 | 9.88 | 16 | 62% | 9.38 | 9.66 | 9.52 | fail: balance_tt |
| 1.10 | 1.27 | 10 | 16.1 | 61% | 9.38 | 10.05 | 9.71 | fail: balance_tt |
| 1.27 | 0.42 | 7.81 | 18.4 | 136% | 10.61 | 2.94 | 5.58 | fail: balance_tt |
| 1.27 | 0.59 | 8.03 | 15.5 | 93% | 10.08 | 6.74 | 8.24 | fail: balance_tt |
| 1.27 | 0.76 | 8.06 | 15.7 | 95% | 10.61 | 7.52 | 8.93 | fail: balance_tt |
| 1.27 | 0.93 | 8.09 | 16.5 | 104% | 11.14 | 7.75 | 9.29 | fail: balance_tt |
| 1.27 | 1.10 | 8.17 | 16.9 | 106% | 11.31 | 7.97 | 9.50 | fail: balance_tt |
| 1.27 | 1.27 | 8.27 | 17 | 105% | 11.31 | 8.23 | 9.65 | fail: balance_tt |

rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure).
Time: 5157 s, the sum of the 36 points' wall times (each point runs its tools one after another,
one thread each: its CPU time when it has its core to itself).

