# Feedback-pair sweep: lasso__dls_inv_1

Written by `make sweep CELLS=lasso__dls_inv_1` (sim/sweep.tcl, sim/sweep_report.tcl).  MNT (nfet_01v8_lvt) against
MPB (pfet_01v8), each from 0.42 to 1.27 um in 6 steps:
6 x 6 points, each drawn by the generator with those widths (its self-check:
DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance
measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/lasso__dls_inv_1/).
The other devices keep the table's widths.

Rule: a point is valid when every check of its benches and skew runs passes but
balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input,
within 25%).  dLH: the least fail point of the rise (the pull-up nfets' gates
lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised),
in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of
the highest score (a tie within 0.01 sigma to the narrower pair), or, when none is
balanced, the valid one.  Its widths are written into the table's `lasso::size` row.

![score over the grid](sweep_lasso__dls_inv_1.svg)

## Chosen

MNT=0.76 MPB=1.27 (balanced).

dLH 4.54 sigma (A tt), dHL 10.36 sigma (A ss), score 6.86; goal 4.0 sigma in both: met.
For comparison, the balanced point whose worse margin min(dLH, dHL) is largest: MNT=0.93 MPB=0.59, 4.81 sigma.

| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |
| --- | --- | --- | --- | --- | --- |
| tt | A | 73.4 | 4.54 | 142.2 | 10.60 |
| ss | A | 89.1 | 5.51 | 139.1 | 10.36 |

Search resolution 1.56 mV.  sigma-VTH: rise 16.2 mV (nfet_01v8_lvt, W 0.76 um), fall 13.4 mV (pfet_01v8, W 1.27 um).

## Every point

| MNT (um) | MPB (um) | rise tt (ms) | fall tt (ms) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.42 | 0.42 | 22.3 | 14.8 | 50% | 2.23 | 6.30 | 3.75 | fail: balance_tt |
| 0.42 | 0.59 | 23.9 | 12.8 | 87% | 1.58 | 8.33 | 3.63 | fail: balance_tt |
| 0.42 | 0.76 | 23.5 | 13 | 80% | 1.65 | 9.28 | 3.92 | fail: balance_tt |
| 0.42 | 0.93 | 23 | 13.6 | 69% | 1.87 | 9.87 | 4.29 | fail: balance_tt |
| 0.42 | 1.10 | 23.1 | 14 | 66% | 2.08 | 10.51 | 4.68 | fail: balance_tt |
| 0.42 | 1.27 | 23.5 | 14.1 | 67% | 2.16 | 11.30 | 4.94 | fail: balance_tt |
| 0.59 | 0.42 | 16 | 15.4 | 4% | 3.24 | 5.49 | 4.22 | all pass |
| 0.59 | 0.59 | 16.9 | 13.2 | 28% | 2.98 | 8.02 | 4.89 | fail: balance_tt |
| 0.59 | 0.76 | 16.8 | 13.5 | 24% | 3.24 | 8.92 | 5.37 | all pass |
| 0.59 | 0.93 | 16.6 | 14.1 | 18% | 3.49 | 9.47 | 5.75 | all pass |
| 0.59 | 1.10 | 16.8 | 14.5 | 16% | 3.58 | 10.19 | 6.04 | all pass |
| 0.59 | 1.27 | 17.1 | 14.6 | 17% | 3.58 | 10.83 | 6.23 | all pass |
| 0.76 | 0.42 | 12.9 | 16 | 23% | 4.25 | 4.89 | 4.56 | all pass |
| 0.76 | 0.59 | 13.5 | 13.7 | 2% | 3.96 | 7.70 | 5.52 | all pass |
| 0.76 | 0.76 | 13.5 | 14 | 4% | 4.16 | 8.65 | 6.00 | all pass |
| 0.76 | 0.93 | 13.4 | 14.6 | 9% | 4.45 | 9.17 | 6.39 | all pass |
| 0.76 | 1.10 | 13.6 | 14.9 | 10% | 4.54 | 9.86 | 6.69 | all pass |
| 0.76 | 1.27 | 13.8 | 15 | 9% | 4.54 | 10.36 | 6.86 | all pass (chosen) |
| 0.93 | 0.42 | 11 | 16.5 | 50% | 5.13 | 4.35 | 4.73 | fail: balance_tt |
| 0.93 | 0.59 | 11.5 | 14.2 | 24% | 4.81 | 7.54 | 6.02 | all pass |
| 0.93 | 0.76 | 11.5 | 14.4 | 26% | 5.13 | 8.38 | 6.56 | fail: balance_tt |
| 0.93 | 0.93 | 11.5 | 15.1 | 31% | 5.46 | 8.97 | 6.99 | fail: balance_tt |
| 0.93 | 1.10 | 11.6 | 15.4 | 33% | 5.56 | 9.32 | 7.20 | fail: balance_tt |
| 0.93 | 1.27 | 11.8 | 15.5 | 32% | 5.56 | 9.78 | 7.38 | fail: balance_tt |
| 1.10 | 0.42 | 9.06 | 17.3 | 91% | 6.28 | 3.75 | 4.85 | fail: balance_tt |
| 1.10 | 0.59 | 9.37 | 14.8 | 58% | 5.93 | 6.83 | 6.36 | fail: balance_tt |
| 1.10 | 0.76 | 9.4 | 15.1 | 60% | 6.28 | 7.66 | 6.94 | fail: balance_tt |
| 1.10 | 0.93 | 9.42 | 15.7 | 67% | 6.63 | 8.07 | 7.32 | fail: balance_tt |
| 1.10 | 1.10 | 9.52 | 16.1 | 69% | 6.75 | 8.45 | 7.55 | fail: balance_tt |
| 1.10 | 1.27 | 9.66 | 16.2 | 67% | 6.75 | 8.85 | 7.73 | fail: balance_tt |
| 1.27 | 0.42 | 7.52 | 18.2 | 142% | 7.62 | 3.15 | 4.90 | fail: balance_tt |
| 1.27 | 0.59 | 7.75 | 15.6 | 101% | 7.25 | 6.11 | 6.66 | fail: balance_tt |
| 1.27 | 0.76 | 7.78 | 15.8 | 103% | 7.50 | 6.85 | 7.17 | fail: balance_tt |
| 1.27 | 0.93 | 7.8 | 16.5 | 111% | 7.87 | 7.18 | 7.52 | fail: balance_tt |
| 1.27 | 1.10 | 7.89 | 16.8 | 113% | 8.00 | 7.48 | 7.73 | fail: balance_tt |
| 1.27 | 1.27 | 7.99 | 16.9 | 112% | 8.00 | 7.80 | 7.90 | fail: balance_tt |

rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure).
Time: 2945 s, the sum of the 36 points' wall times (each point runs its tools one after another,
one thread each: its CPU time when it has its core to itself).

