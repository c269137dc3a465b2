# Feedback-pair sweep: lasso__dls_nand2_1

Written by `make sweep CELLS=lasso__dls_nand2_1` (sim/sweep.tcl, sim/sweep_report.tcl).  MNT (nfet_01v8_lvt) against
MPB (pfet_01v8), each from 0.42 to 1.27 um in 6 steps:
6 x 6 points, each drawn by the generator with those widths (its self-check:
DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance
measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/lasso__dls_nand2_1/).
The other devices keep the table's widths.

Rule: a point is valid when every check of its benches and skew runs passes but
balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input,
within 25%).  dLH: the least fail point of the rise (the pull-up nfets' gates
lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised),
in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of
the highest score (a tie within 0.01 sigma to the narrower pair), or, when none is
balanced, the valid one.  Its widths are written into the table's `lasso::size` row.

![score over the grid](sweep_lasso__dls_nand2_1.svg)

## Chosen

MNT=0.76 MPB=1.27 (balanced).

dLH 4.54 sigma (A tt), dHL 9.67 sigma (A ss), score 6.63; goal 4.0 sigma in both: met.
For comparison, the balanced point whose worse margin min(dLH, dHL) is largest: MNT=0.93 MPB=0.76, 5.13 sigma.

| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |
| --- | --- | --- | --- | --- | --- |
| tt | A | 73.4 | 4.54 | 131.2 | 9.78 |
| tt | B | 73.4 | 4.54 | 131.2 | 9.78 |
| ss | A | 85.9 | 5.32 | 129.7 | 9.67 |
| ss | B | 92.2 | 5.70 | 129.7 | 9.67 |

Search resolution 1.56 mV.  sigma-VTH: rise 16.2 mV (nfet_01v8_lvt, W 0.76 um), fall 13.4 mV (pfet_01v8, W 1.27 um).

## Every point

| MNT (um) | MPB (um) | rise tt (ms) | fall tt (ms) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.42 | 27.5 | 16.9 | 63% | 2.23 | 5.89 | 3.62 | fail: balance_tt |
| 0.42 | 0.59 | 29.3 | 14.4 | 103% | 1.51 | 7.86 | 3.44 | fail: balance_tt |
| 0.42 | 0.76 | 28.7 | 14.7 | 94% | 1.65 | 8.74 | 3.80 | fail: balance_tt |
| 0.42 | 0.93 | 28 | 15.5 | 81% | 1.87 | 9.27 | 4.16 | fail: balance_tt |
| 0.42 | 1.10 | 28 | 15.8 | 77% | 2.01 | 9.86 | 4.46 | fail: balance_tt |
| 0.42 | 1.27 | 28.4 | 15.9 | 78% | 2.08 | 10.60 | 4.70 | fail: balance_tt |
| 0.59 | 0.42 | 19.7 | 17.6 | 12% | 3.24 | 5.22 | 4.11 | all pass |
| 0.59 | 0.59 | 20.6 | 15 | 37% | 2.98 | 7.46 | 4.72 | fail: balance_tt |
| 0.59 | 0.76 | 20.4 | 15.3 | 33% | 3.24 | 8.38 | 5.21 | fail: balance_tt |
| 0.59 | 0.93 | 20.1 | 16 | 26% | 3.49 | 8.87 | 5.57 | fail: balance_tt |
| 0.59 | 1.10 | 20.2 | 16.4 | 23% | 3.58 | 9.43 | 5.81 | all pass |
| 0.59 | 1.27 | 20.5 | 16.5 | 24% | 3.58 | 10.13 | 6.02 | all pass |
| 0.76 | 0.42 | 15.1 | 17.7 | 17% | 4.25 | 4.35 | 4.30 | all pass |
| 0.76 | 0.59 | 16.4 | 15.6 | 5% | 3.96 | 7.22 | 5.35 | all pass |
| 0.76 | 0.76 | 16.3 | 15.9 | 3% | 4.16 | 8.02 | 5.77 | all pass |
| 0.76 | 0.93 | 15.5 | 16.1 | 4% | 4.45 | 8.57 | 6.17 | all pass |
| 0.76 | 1.10 | 15.6 | 16.5 | 5% | 4.54 | 9.10 | 6.43 | all pass |
| 0.76 | 1.27 | 15.9 | 16.6 | 5% | 4.54 | 9.67 | 6.63 | all pass (chosen) |
| 0.93 | 0.42 | 12.8 | 18.4 | 44% | 5.13 | 3.55 | 4.27 | fail: balance_tt |
| 0.93 | 0.59 | 13.2 | 15.6 | 18% | 4.81 | 6.59 | 5.63 | all pass |
| 0.93 | 0.76 | 13.2 | 15.9 | 20% | 5.13 | 7.30 | 6.12 | all pass |
| 0.93 | 0.93 | 13.2 | 16.7 | 26% | 5.46 | 7.67 | 6.47 | fail: balance_tt |
| 0.93 | 1.10 | 13.3 | 17.1 | 28% | 5.56 | 8.02 | 6.68 | fail: balance_tt |
| 0.93 | 1.27 | 13.5 | 17.2 | 27% | 5.56 | 8.27 | 6.78 | fail: balance_tt |
| 1.10 | 0.42 | 10.4 | 19.4 | 86% | 6.28 | 2.75 | 4.15 | fail: balance_tt |
| 1.10 | 0.59 | 10.7 | 16.4 | 53% | 5.93 | 5.64 | 5.78 | fail: balance_tt |
| 1.10 | 0.76 | 10.8 | 16.7 | 55% | 6.28 | 6.31 | 6.29 | fail: balance_tt |
| 1.10 | 0.93 | 10.8 | 17.5 | 62% | 6.63 | 6.58 | 6.60 | fail: balance_tt |
| 1.10 | 1.10 | 10.9 | 17.9 | 65% | 6.75 | 6.72 | 6.73 | fail: balance_tt |
| 1.10 | 1.27 | 11 | 18 | 64% | 6.75 | 6.99 | 6.87 | fail: balance_tt |
| 1.27 | 0.42 | 8.59 | 20.6 | 140% | 7.50 | 2.01 | 3.88 | fail: balance_tt |
| 1.27 | 0.59 | 8.82 | 17.3 | 96% | 7.25 | 4.76 | 5.88 | fail: balance_tt |
| 1.27 | 0.76 | 8.84 | 17.6 | 99% | 7.50 | 5.23 | 6.26 | fail: balance_tt |
| 1.27 | 0.93 | 8.86 | 18.4 | 108% | 7.87 | 5.38 | 6.51 | fail: balance_tt |
| 1.27 | 1.10 | 8.94 | 18.8 | 111% | 8.00 | 5.53 | 6.65 | fail: balance_tt |
| 1.27 | 1.27 | 9.05 | 19 | 110% | 8.00 | 5.71 | 6.76 | fail: balance_tt |

rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure).
Time: 4040 s, the sum of the 36 points' wall times (each point runs its tools one after another,
one thread each: its CPU time when it has its core to itself).

