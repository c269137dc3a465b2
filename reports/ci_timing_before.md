# CI timing

Measured by `tests/time_stages.sh` on 2026-12-18 at commit 9925fbc: `make test` from an empty build/ with
2 make jobs on 2 cores (AMD EPYC): 31 min 13 s,
closing line "1358 passed, 0 failed".

## Stages

Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each.

Beside each, the core-minutes of ci_timing_before.md, the run before (commit 970449f, 34 min 41 s on its cores).

| stage | recipe lines | core-min | CPU-min | before core-min |
| --- | --- | --- | --- | --- |
| liberty | 666 | 20.5 | 20.5 | 14.5 |
| benches | 452 | 14.6 | 14.6 | 15.7 |
| abutment | 51 | 6.7 | 6.7 | 8.4 |
| layout | 251 | 4.4 | 4.4 | 6.5 |
| clkcmp | 26 | 3.4 | 3.4 | 5.6 |
| kitcmp | 152 | 2.6 | 2.6 | 4.1 |
| blocks | 111 | 2.4 | 2.4 | 3.2 |
| cells | 110 | 2.4 | 2.3 | 3.4 |
| generator | 81 | 2.2 | 2.2 | 3.5 |
| datasheets | 409 | 1.1 | 1.1 | 1.6 |
| lef | 175 | 1.1 | 1.1 | 1.5 |
| extraction | 208 | 0.5 | 0.5 | 0.6 |
| verilog | 148 | 0.1 | 0.1 | 0.1 |
| gate | 64 | 0.0 | 0.0 | 0.0 |
| synthesis | 8 | 0.0 | 0.0 | 0.0 |
| readme | 4 | 0.0 | 0.0 | - |
| figures | 13 | 0.0 | 0.0 | 0.0 |
| all | 2929 | 61.9 | 61.8 | 68.7 |

## ngspice

Every ngspice process of the run, by kind (seconds; netlist load, analyses and elapsed as its `rusage`
tells them; the rest is the control language around the analyses: alters, measures, echoes).

| kind | processes | wall s | netlist load s | analyses s | rest s | transient points |
| --- | --- | --- | --- | --- | --- | --- |
| characterization | 62 | 717 | 12 | 667 | 38 | 2737076 |
| arc | 58 | 458 | 9 | 443 | 6 | 3212579 |
| bench: vectors (transient) | 86 | 348 | 14 | 316 | 18 | 826211 |
| limits | 217 | 198 | 34 | 150 | 13 | 1436919 |
| clkcmp | 4 | 179 | 1 | 163 | 15 | 7416 |
| skew sweep | 32 | 175 | 5 | 164 | 6 | 332168 |
| kitcmp | 56 | 143 | 10 | 110 | 24 | 25352 |
| bench: switch-point ramp | 74 | 50 | 12 | 35 | 3 | 304726 |
| simdamage | 64 | 47 | 10 | 35 | 3 | 240072 |
| damage | 13 | 45 | 2 | 38 | 5 | 197950 |
| char_accuracy reference | 1 | 21 | 0 | 20 | 1 | 500613 |
| bench: leakage (op) | 58 | 16 | 9 | 0 | 6 | 0 |
| gen | 12 | 4 | 2 | 1 | 0 | 34660 |
| all | 737 | 2400 | 120 | 2143 | 137 | 9855742 |

Benches (tclsh sim/bench.tcl, build/test/res/*.sim) and characterization (tclsh sim/char.tcl,
build/char/*.dat): recipe time against their ngspice processes' (the rest is our Tcl around them).

| stage | recipe s | ngspice s | Tcl around s |
| --- | --- | --- | --- |
| bench | 425 | 413 | 12 |
| char | 723 | 717 | 6 |

Per logic cell and corner: the benches' processes (vectors, one ramp per input, leakage) and the
characterization's (one per cell and corner; its table points are alters in one deck).

| cell | corner | bench processes | bench s | of it netlist load s | bench transient points | char processes | char s | of it netlist load s | char transient points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 3 | 7.5 | 0.5 | 8637 | 1 | 41.1 | 0.2 | 54316 |
| lasso__buf_16 | tt | 3 | 7.8 | 0.5 | 8665 | 1 | 39.5 | 0.2 | 51505 |
| lasso__buf_2 | ss | 3 | 1.4 | 0.5 | 8637 | 1 | 4.5 | 0.2 | 56694 |
| lasso__buf_2 | tt | 3 | 1.4 | 0.5 | 8665 | 1 | 4.5 | 0.2 | 57444 |
| lasso__buf_8 | ss | 3 | 3.7 | 0.5 | 8637 | 1 | 16.1 | 0.2 | 54339 |
| lasso__buf_8 | tt | 3 | 3.7 | 0.5 | 8665 | 1 | 16.1 | 0.2 | 53721 |
| lasso__clkbuf_16 | ss | 3 | 7.6 | 0.5 | 8637 | 1 | 40.7 | 0.2 | 54316 |
| lasso__clkbuf_16 | tt | 3 | 7.8 | 0.5 | 8665 | 1 | 39.1 | 0.2 | 51505 |
| lasso__clkbuf_4 | ss | 3 | 1.9 | 0.5 | 8637 | 1 | 7.3 | 0.2 | 55565 |
| lasso__clkbuf_4 | tt | 3 | 2.0 | 0.5 | 8665 | 1 | 7.2 | 0.2 | 54455 |
| lasso__dls_buf_1 | ss | 3 | 3.6 | 0.5 | 17764 | 1 | 5.1 | 0.2 | 52182 |
| lasso__dls_buf_1 | tt | 3 | 3.6 | 0.5 | 17677 | 1 | 7.1 | 0.2 | 76919 |
| lasso__dls_buf_2 | ss | 3 | 5.0 | 0.5 | 17765 | 1 | 7.1 | 0.2 | 49025 |
| lasso__dls_buf_2 | tt | 3 | 5.0 | 0.5 | 17677 | 1 | 9.4 | 0.2 | 69311 |
| lasso__dls_buf_4 | ss | 3 | 8.2 | 0.5 | 17761 | 1 | 13.6 | 0.2 | 51909 |
| lasso__dls_buf_4 | tt | 3 | 8.0 | 0.5 | 17677 | 1 | 17.8 | 0.2 | 72331 |
| lasso__dls_buf_8 | ss | 3 | 16.9 | 0.5 | 17761 | 1 | 29.0 | 0.2 | 48328 |
| lasso__dls_buf_8 | tt | 3 | 16.9 | 0.5 | 17680 | 1 | 41.3 | 0.2 | 70314 |
| lasso__dls_clkbuf_2 | ss | 3 | 6.8 | 0.5 | 17765 | 1 | 9.8 | 0.2 | 51300 |
| lasso__dls_clkbuf_2 | tt | 3 | 6.7 | 0.5 | 17677 | 1 | 13.8 | 0.2 | 76814 |
| lasso__dls_clkbuf_4 | ss | 3 | 10.5 | 0.5 | 17777 | 1 | 16.7 | 0.2 | 49699 |
| lasso__dls_clkbuf_4 | tt | 3 | 10.2 | 0.5 | 17677 | 1 | 22.4 | 0.2 | 72786 |
| lasso__dls_clkbuf_8 | ss | 3 | 21.6 | 0.5 | 17767 | 1 | 38.7 | 0.2 | 49326 |
| lasso__dls_clkbuf_8 | tt | 3 | 21.6 | 0.6 | 17677 | 1 | 51.5 | 0.2 | 70017 |
| lasso__dls_inv_1 | ss | 3 | 2.1 | 0.5 | 17761 | 1 | 1.7 | 0.2 | 24883 |
| lasso__dls_inv_1 | tt | 3 | 2.2 | 0.5 | 17680 | 1 | 1.8 | 0.2 | 28412 |
| lasso__dls_inv_2 | ss | 3 | 3.7 | 0.5 | 17764 | 1 | 2.6 | 0.2 | 24923 |
| lasso__dls_inv_2 | tt | 3 | 3.6 | 0.5 | 17677 | 1 | 3.0 | 0.2 | 29000 |
| lasso__dls_inv_4 | ss | 3 | 6.8 | 0.5 | 17780 | 1 | 5.1 | 0.2 | 25141 |
| lasso__dls_inv_4 | tt | 3 | 6.9 | 0.5 | 17680 | 1 | 6.0 | 0.2 | 29863 |
| lasso__dls_inv_8 | ss | 3 | 14.3 | 0.5 | 17767 | 1 | 11.2 | 0.2 | 25500 |
| lasso__dls_inv_8 | tt | 3 | 14.7 | 0.5 | 17677 | 1 | 13.4 | 0.2 | 30417 |
| lasso__dls_nand2_1 | ss | 4 | 8.0 | 0.6 | 49139 | 1 | 4.2 | 0.2 | 48695 |
| lasso__dls_nand2_1 | tt | 4 | 8.2 | 0.6 | 49154 | 1 | 4.7 | 0.2 | 54376 |
| lasso__dls_nand2_2 | ss | 4 | 15.6 | 0.6 | 49141 | 1 | 7.6 | 0.2 | 49117 |
| lasso__dls_nand2_2 | tt | 4 | 15.3 | 0.7 | 49160 | 1 | 8.8 | 0.2 | 55216 |
| lasso__dls_nor2_1 | ss | 4 | 8.0 | 0.6 | 49139 | 1 | 4.4 | 0.2 | 48962 |
| lasso__dls_nor2_1 | tt | 4 | 8.0 | 0.6 | 49157 | 1 | 4.8 | 0.2 | 54914 |
| lasso__dls_nor2_2 | ss | 4 | 15.1 | 0.6 | 49139 | 1 | 7.9 | 0.2 | 49425 |
| lasso__dls_nor2_2 | tt | 4 | 15.2 | 0.7 | 49154 | 1 | 9.1 | 0.2 | 55913 |
| lasso__inv_1 | ss | 3 | 0.8 | 0.5 | 8637 | 1 | 1.3 | 0.2 | 26528 |
| lasso__inv_1 | tt | 3 | 0.9 | 0.5 | 8665 | 1 | 1.2 | 0.2 | 26570 |
| lasso__inv_16 | ss | 3 | 7.7 | 0.5 | 8715 | 1 | 17.4 | 0.2 | 29207 |
| lasso__inv_16 | tt | 3 | 6.8 | 0.5 | 8665 | 1 | 16.1 | 0.2 | 27170 |
| lasso__inv_2 | ss | 3 | 1.1 | 0.5 | 8637 | 1 | 1.8 | 0.2 | 27086 |
| lasso__inv_2 | tt | 3 | 1.1 | 0.5 | 8665 | 1 | 1.8 | 0.2 | 27054 |
| lasso__inv_4 | ss | 3 | 1.8 | 0.5 | 8637 | 1 | 3.3 | 0.2 | 27337 |
| lasso__inv_4 | tt | 3 | 1.8 | 0.5 | 8665 | 1 | 3.3 | 0.2 | 27281 |
| lasso__inv_8 | ss | 3 | 3.2 | 0.5 | 8637 | 1 | 6.8 | 0.2 | 27336 |
| lasso__inv_8 | tt | 3 | 3.2 | 0.5 | 8665 | 1 | 7.2 | 0.2 | 28372 |
| lasso__nand2_1 | ss | 4 | 2.5 | 0.6 | 21790 | 1 | 3.6 | 0.2 | 52337 |
| lasso__nand2_1 | tt | 4 | 2.5 | 0.6 | 21902 | 1 | 3.6 | 0.2 | 53084 |
| lasso__nand2_2 | ss | 4 | 4.2 | 0.6 | 21790 | 1 | 6.3 | 0.2 | 52864 |
| lasso__nand2_2 | tt | 4 | 4.2 | 0.6 | 21902 | 1 | 6.3 | 0.2 | 52982 |
| lasso__nor2_1 | ss | 4 | 5.1 | 0.6 | 21790 | 1 | 6.3 | 0.2 | 52426 |
| lasso__nor2_1 | tt | 4 | 5.1 | 0.6 | 21902 | 1 | 6.5 | 0.2 | 52378 |
| lasso__nor2_2 | ss | 4 | 10.0 | 0.6 | 21790 | 1 | 13.7 | 0.2 | 53650 |
| lasso__nor2_2 | tt | 4 | 10.0 | 0.6 | 21902 | 1 | 13.8 | 0.2 | 52880 |

Benches plus characterization per logic cell and corner (seconds), against ci_timing_before.md.

| cell | corner | before s | now s | now / before |
| --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 54.5 | 48.6 | 0.89 |
| lasso__buf_16 | tt | 41.4 | 47.3 | 1.14 |
| lasso__buf_2 | ss | 6.6 | 5.9 | 0.89 |
| lasso__buf_2 | tt | 5.5 | 5.9 | 1.07 |
| lasso__buf_8 | ss | 19.0 | 19.8 | 1.04 |
| lasso__buf_8 | tt | 18.5 | 19.8 | 1.07 |
| lasso__clkbuf_16 | ss | 49.8 | 48.3 | 0.97 |
| lasso__clkbuf_16 | tt | 45.3 | 46.9 | 1.04 |
| lasso__clkbuf_4 | ss | 9.6 | 9.2 | 0.96 |
| lasso__clkbuf_4 | tt | 8.3 | 9.2 | 1.11 |
| lasso__dls_buf_1 | ss | 8.0 | 8.7 | 1.09 |
| lasso__dls_buf_1 | tt | 12.8 | 10.7 | 0.84 |
| lasso__dls_buf_2 | ss | 12.8 | 12.1 | 0.95 |
| lasso__dls_buf_2 | tt | 15.7 | 14.4 | 0.92 |
| lasso__dls_buf_4 | ss | 23.3 | 21.8 | 0.94 |
| lasso__dls_buf_4 | tt | 29.3 | 25.8 | 0.88 |
| lasso__dls_buf_8 | ss | 47.2 | 45.9 | 0.97 |
| lasso__dls_buf_8 | tt | 66.6 | 58.2 | 0.87 |
| lasso__dls_clkbuf_2 | ss | 17.5 | 16.6 | 0.95 |
| lasso__dls_clkbuf_2 | tt | 23.7 | 20.5 | 0.86 |
| lasso__dls_clkbuf_4 | ss | 27.2 | 27.2 | 1.00 |
| lasso__dls_clkbuf_4 | tt | 40.3 | 32.6 | 0.81 |
| lasso__dls_clkbuf_8 | ss | 65.1 | 60.3 | 0.93 |
| lasso__dls_clkbuf_8 | tt | 89.7 | 73.1 | 0.81 |
| lasso__dls_inv_1 | ss | 4.4 | 3.8 | 0.86 |
| lasso__dls_inv_1 | tt | 5.0 | 4.0 | 0.80 |
| lasso__dls_inv_2 | ss | 6.6 | 6.3 | 0.95 |
| lasso__dls_inv_2 | tt | 9.7 | 6.6 | 0.68 |
| lasso__dls_inv_4 | ss | 14.2 | 11.9 | 0.84 |
| lasso__dls_inv_4 | tt | 14.9 | 12.9 | 0.87 |
| lasso__dls_inv_8 | ss | 31.0 | 25.5 | 0.82 |
| lasso__dls_inv_8 | tt | 32.2 | 28.1 | 0.87 |
| lasso__dls_nand2_1 | ss | 15.6 | 12.2 | 0.78 |
| lasso__dls_nand2_1 | tt | 18.7 | 12.9 | 0.69 |
| lasso__dls_nand2_2 | ss | 30.5 | 23.2 | 0.76 |
| lasso__dls_nand2_2 | tt | 32.8 | 24.1 | 0.73 |
| lasso__dls_nor2_1 | ss | 14.6 | 12.4 | 0.85 |
| lasso__dls_nor2_1 | tt | 16.9 | 12.8 | 0.76 |
| lasso__dls_nor2_2 | ss | 27.4 | 23.0 | 0.84 |
| lasso__dls_nor2_2 | tt | 28.6 | 24.3 | 0.85 |
| lasso__inv_1 | ss | 3.3 | 2.1 | 0.64 |
| lasso__inv_1 | tt | 2.1 | 2.1 | 1.00 |
| lasso__inv_16 | ss | 24.1 | 25.1 | 1.04 |
| lasso__inv_16 | tt | 27.8 | 22.9 | 0.82 |
| lasso__inv_2 | ss | 3.9 | 2.9 | 0.74 |
| lasso__inv_2 | tt | 2.8 | 2.9 | 1.04 |
| lasso__inv_4 | ss | 6.2 | 5.1 | 0.82 |
| lasso__inv_4 | tt | 6.2 | 5.1 | 0.82 |
| lasso__inv_8 | ss | 10.5 | 10.0 | 0.95 |
| lasso__inv_8 | tt | 12.0 | 10.4 | 0.87 |
| lasso__nand2_1 | ss | 6.1 | 6.1 | 1.00 |
| lasso__nand2_1 | tt | 6.7 | 6.1 | 0.91 |
| lasso__nand2_2 | ss | 10.7 | 10.5 | 0.98 |
| lasso__nand2_2 | tt | 11.5 | 10.5 | 0.91 |
| lasso__nor2_1 | ss | 13.8 | 11.4 | 0.83 |
| lasso__nor2_1 | tt | 14.1 | 11.6 | 0.82 |
| lasso__nor2_2 | ss | 25.6 | 23.7 | 0.93 |
| lasso__nor2_2 | tt | 27.9 | 23.8 | 0.85 |
| all | | 1256.1 | 1125.1 | 0.90 |
