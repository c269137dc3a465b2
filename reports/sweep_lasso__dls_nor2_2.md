# Feedback-pair sweep: lasso__dls_nor2_2

Written by `make sweep CELLS=lasso__dls_nor2_2` (sim/sweep.tcl, sim/sweep_report.tcl).  MNT (nfet_01v8_lvt) against
MPB (pfet_01v8), each from 0.42 to 1.27 um in 6 steps:
6 x 6 points, each drawn by the generator with those widths (its self-check:
DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance
measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/lasso__dls_nor2_2/).
The other devices keep the table's widths.

Rule: a point is valid when every check of its benches and skew runs passes but
balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input,
within 25%).  dLH: the least fail point of the rise (the pull-up nfets' gates
lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised),
in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of
the highest score (a tie within 0.01 sigma to the narrower pair), or, when none is
balanced, the valid one.  Its widths are written into the table's `lasso::size` row.

![score over the grid](sweep_lasso__dls_nor2_2.svg)

## Chosen

MNT=0.93 MPB=1.27 (balanced).

dLH 6.35 sigma (A tt), dHL 13.83 sigma (A ss), score 9.38; goal 4.0 sigma in both: met.
For comparison, the balanced point whose worse margin min(dLH, dHL) is largest: MNT=0.93 MPB=1.10, 6.35 sigma.

| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |
| --- | --- | --- | --- | --- | --- |
| tt | A | 65.6 | 6.35 | 137.5 | 14.49 |
| tt | B | 65.6 | 6.35 | 139.1 | 14.66 |
| ss | A | 85.9 | 8.32 | 131.2 | 13.83 |
| ss | B | 85.9 | 8.32 | 134.4 | 14.16 |

Search resolution 1.56 mV.  sigma-VTH: rise 10.3 mV (nfet_01v8_lvt, W 1.86 um), fall 9.5 mV (pfet_01v8, W 2.54 um).

## Every point

| MNT (um) | MPB (um) | rise tt (ms) | fall tt (ms) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.42 | 30.2 | 14.6 | 107% | 2.13 | 8.90 | 4.36 | fail: balance_tt |
| 0.42 | 0.59 | 34.1 | 12.6 | 171% | 1.02 | 11.79 | 3.46 | fail: balance_tt, function_0v40ss, function_0v35ss |
| 0.42 | 0.76 | 32.2 | 12.8 | 151% | 1.22 | 13.12 | 4.00 | fail: balance_tt, function_0v35ss |
| 0.42 | 0.93 | 30.3 | 13.4 | 126% | 1.63 | 13.95 | 4.76 | fail: balance_tt, function_0v35ss |
| 0.42 | 1.10 | 30.1 | 13.7 | 120% | 1.83 | 14.87 | 5.22 | fail: balance_tt |
| 0.42 | 1.27 | 30.6 | 13.8 | 122% | 1.93 | 15.98 | 5.55 | fail: balance_tt |
| 0.59 | 0.42 | 20.5 | 15.2 | 35% | 3.37 | 7.96 | 5.18 | fail: balance_tt |
| 0.59 | 0.59 | 22.2 | 13.1 | 70% | 2.89 | 11.34 | 5.73 | fail: balance_tt |
| 0.59 | 0.76 | 21.6 | 13.3 | 62% | 3.25 | 12.61 | 6.41 | fail: balance_tt |
| 0.59 | 0.93 | 20.9 | 13.9 | 51% | 3.74 | 13.39 | 7.07 | fail: balance_tt |
| 0.59 | 1.10 | 21 | 14.2 | 48% | 3.86 | 14.41 | 7.45 | fail: balance_tt |
| 0.59 | 1.27 | 21.3 | 14.3 | 49% | 3.86 | 15.32 | 7.68 | fail: balance_tt |
| 0.76 | 0.42 | 16.1 | 15.7 | 2% | 4.65 | 7.10 | 5.75 | all pass |
| 0.76 | 0.59 | 17.1 | 13.5 | 27% | 4.10 | 11.00 | 6.72 | fail: balance_tt |
| 0.76 | 0.76 | 16.8 | 13.8 | 22% | 4.51 | 12.23 | 7.43 | all pass |
| 0.76 | 0.93 | 16.5 | 14.4 | 15% | 5.06 | 12.97 | 8.10 | all pass |
| 0.76 | 1.10 | 16.6 | 14.7 | 13% | 5.20 | 13.95 | 8.51 | all pass |
| 0.76 | 1.27 | 16.9 | 14.8 | 14% | 5.20 | 14.66 | 8.73 | all pass |
| 0.93 | 0.42 | 13 | 16.3 | 25% | 5.75 | 6.25 | 5.99 | all pass |
| 0.93 | 0.59 | 14.2 | 14 | 2% | 5.29 | 10.66 | 7.51 | all pass |
| 0.93 | 0.76 | 13.6 | 14.2 | 4% | 5.75 | 11.98 | 8.30 | all pass |
| 0.93 | 0.93 | 13.4 | 14.8 | 10% | 6.20 | 12.68 | 8.87 | all pass |
| 0.93 | 1.10 | 13.5 | 15.1 | 12% | 6.35 | 13.34 | 9.20 | all pass |
| 0.93 | 1.27 | 13.7 | 15.2 | 11% | 6.35 | 13.83 | 9.38 | all pass (chosen) |
| 1.10 | 0.42 | 10.5 | 17 | 62% | 7.40 | 5.40 | 6.32 | fail: balance_tt |
| 1.10 | 0.59 | 11 | 14.6 | 32% | 6.75 | 9.77 | 8.12 | fail: balance_tt |
| 1.10 | 0.76 | 10.9 | 14.8 | 35% | 7.24 | 10.96 | 8.91 | fail: balance_tt |
| 1.10 | 0.93 | 10.8 | 15.4 | 42% | 7.73 | 11.56 | 9.45 | fail: balance_tt |
| 1.10 | 1.10 | 10.9 | 15.7 | 44% | 7.90 | 12.11 | 9.78 | fail: balance_tt |
| 1.10 | 1.27 | 11.1 | 15.8 | 43% | 7.90 | 12.68 | 10.01 | fail: balance_tt |
| 1.27 | 0.42 | 8.56 | 17.8 | 108% | 9.02 | 4.55 | 6.40 | fail: balance_tt |
| 1.27 | 0.59 | 8.9 | 15.2 | 71% | 8.31 | 8.76 | 8.53 | fail: balance_tt |
| 1.27 | 0.76 | 8.88 | 15.4 | 74% | 8.84 | 9.81 | 9.31 | fail: balance_tt |
| 1.27 | 0.93 | 8.84 | 16 | 81% | 9.37 | 10.29 | 9.82 | fail: balance_tt |
| 1.27 | 1.10 | 8.91 | 16.4 | 84% | 9.72 | 10.73 | 10.21 | fail: balance_tt |
| 1.27 | 1.27 | 9.04 | 16.5 | 82% | 9.72 | 11.20 | 10.43 | fail: balance_tt |

rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure).
Time: 5145 s, the sum of the 36 points' wall times (each point runs its tools one after another,
one thread each: its CPU time when it has its core to itself).

