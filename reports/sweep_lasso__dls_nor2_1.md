# Feedback-pair sweep: lasso__dls_nor2_1

Written by `make sweep CELLS=lasso__dls_nor2_1` (sim/sweep.tcl, sim/sweep_report.tcl).  MNT (nfet_01v8_lvt) against
MPB (pfet_01v8), each from 0.42 to 1.27 um in 6 steps:
6 x 6 points, each drawn by the generator with those widths (its self-check:
DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance
measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/lasso__dls_nor2_1/).
The other devices keep the table's widths.

Rule: a point is valid when every check of its benches and skew runs passes but
balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input,
within 25%).  dLH: the least fail point of the rise (the pull-up nfets' gates
lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised),
in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of
the highest score (a tie within 0.01 sigma to the narrower pair), or, when none is
balanced, the valid one.  Its widths are written into the table's `lasso::size` row.

![score over the grid](sweep_lasso__dls_nor2_1.svg)

## Chosen

MNT=0.93 MPB=1.27 (balanced).

dLH 4.49 sigma (A tt), dHL 9.78 sigma (A ss), score 6.63; goal 4.0 sigma in both: met.
For comparison, the balanced point whose worse margin min(dLH, dHL) is largest: MNT=0.93 MPB=1.10, 4.49 sigma.

| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |
| --- | --- | --- | --- | --- | --- |
| tt | A | 65.6 | 4.49 | 139.1 | 10.36 |
| tt | B | 65.6 | 4.49 | 139.1 | 10.36 |
| ss | A | 87.5 | 5.99 | 131.2 | 9.78 |
| ss | B | 87.5 | 5.99 | 132.8 | 9.90 |

Search resolution 1.56 mV.  sigma-VTH: rise 14.6 mV (nfet_01v8_lvt, W 0.93 um), fall 13.4 mV (pfet_01v8, W 1.27 um).

## Every point

| MNT (um) | MPB (um) | rise tt (ms) | fall tt (ms) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.42 | 33.1 | 16 | 106% | 1.51 | 6.30 | 3.08 | fail: balance_tt |
| 0.42 | 0.59 | 37.3 | 13.8 | 170% | 0.79 | 8.33 | 2.57 | fail: balance_tt, function_0v40ss, function_0v35ss |
| 0.42 | 0.76 | 35.1 | 14.1 | 149% | 0.93 | 9.28 | 2.94 | fail: balance_tt, function_0v35ss |
| 0.42 | 0.93 | 33 | 14.7 | 124% | 1.22 | 9.87 | 3.47 | fail: balance_tt, function_0v35ss |
| 0.42 | 1.10 | 32.7 | 15.1 | 117% | 1.37 | 10.62 | 3.81 | fail: balance_tt |
| 0.42 | 1.27 | 33.2 | 15.2 | 119% | 1.51 | 11.30 | 4.13 | fail: balance_tt |
| 0.59 | 0.42 | 22.3 | 16.7 | 34% | 2.39 | 5.63 | 3.66 | fail: balance_tt |
| 0.59 | 0.59 | 24.2 | 14.4 | 69% | 2.13 | 8.02 | 4.13 | fail: balance_tt |
| 0.59 | 0.76 | 23.5 | 14.6 | 61% | 2.30 | 8.92 | 4.53 | fail: balance_tt |
| 0.59 | 0.93 | 22.7 | 15.3 | 48% | 2.64 | 9.47 | 5.00 | fail: balance_tt |
| 0.59 | 1.10 | 22.7 | 15.6 | 45% | 2.73 | 10.19 | 5.27 | fail: balance_tt |
| 0.59 | 1.27 | 23 | 15.7 | 46% | 2.73 | 10.95 | 5.46 | fail: balance_tt |
| 0.76 | 0.42 | 17.2 | 17.5 | 2% | 3.29 | 5.02 | 4.06 | all pass |
| 0.76 | 0.59 | 18.6 | 14.9 | 25% | 2.90 | 7.78 | 4.75 | all pass |
| 0.76 | 0.76 | 18.2 | 15.1 | 20% | 3.19 | 8.65 | 5.25 | all pass |
| 0.76 | 0.93 | 17.8 | 15.8 | 13% | 3.58 | 9.27 | 5.76 | all pass |
| 0.76 | 1.10 | 17.9 | 16.1 | 11% | 3.67 | 9.86 | 6.02 | all pass |
| 0.76 | 1.27 | 18.1 | 16.2 | 12% | 3.67 | 10.48 | 6.21 | all pass |
| 0.93 | 0.42 | 14.4 | 18 | 25% | 4.06 | 4.35 | 4.21 | fail: balance_tt |
| 0.93 | 0.59 | 15.2 | 15.5 | 2% | 3.74 | 7.54 | 5.31 | all pass |
| 0.93 | 0.76 | 15 | 15.7 | 5% | 4.06 | 8.47 | 5.87 | all pass |
| 0.93 | 0.93 | 14.7 | 16.4 | 12% | 4.39 | 8.97 | 6.27 | all pass |
| 0.93 | 1.10 | 14.8 | 16.7 | 13% | 4.49 | 9.32 | 6.47 | all pass |
| 0.93 | 1.27 | 15 | 16.9 | 12% | 4.49 | 9.78 | 6.63 | all pass (chosen) |
| 1.10 | 0.42 | 11.5 | 18.8 | 63% | 5.23 | 3.75 | 4.43 | fail: balance_tt |
| 1.10 | 0.59 | 12.1 | 16.1 | 34% | 4.77 | 6.91 | 5.74 | fail: balance_tt |
| 1.10 | 0.76 | 12 | 16.4 | 37% | 5.12 | 7.75 | 6.30 | fail: balance_tt |
| 1.10 | 0.93 | 11.8 | 17.1 | 44% | 5.47 | 8.07 | 6.64 | fail: balance_tt |
| 1.10 | 1.10 | 11.9 | 17.4 | 46% | 5.58 | 8.45 | 6.87 | fail: balance_tt |
| 1.10 | 1.27 | 12.1 | 17.5 | 45% | 5.58 | 8.85 | 7.03 | fail: balance_tt |
| 1.27 | 0.42 | 9.38 | 19.7 | 110% | 6.37 | 3.15 | 4.48 | fail: balance_tt |
| 1.27 | 0.59 | 9.75 | 16.9 | 73% | 5.87 | 6.11 | 5.99 | fail: balance_tt |
| 1.27 | 0.76 | 9.7 | 17.1 | 76% | 6.25 | 6.85 | 6.54 | fail: balance_tt |
| 1.27 | 0.93 | 9.64 | 17.8 | 85% | 6.75 | 7.27 | 7.01 | fail: balance_tt |
| 1.27 | 1.10 | 9.71 | 18.2 | 87% | 6.87 | 7.48 | 7.17 | fail: balance_tt |
| 1.27 | 1.27 | 9.84 | 18.3 | 86% | 6.87 | 7.80 | 7.32 | fail: balance_tt |

rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure).
Time: 4164 s, the sum of the 36 points' wall times (each point runs its tools one after another,
one thread each: its CPU time when it has its core to itself).

