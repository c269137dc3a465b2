# CI timing

Measured by `tests/time_stages.sh` on 2026-12-17 at commit 970449f: `make test` from an empty build/ with
2 make jobs on 2 cores (AMD EPYC): 34 min 41 s,
closing line "1137 passed, 0 failed".

## Stages

Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each.

Beside each, the core-minutes of ci_timing_before.md, the run before (commit e9b9652, 70 min 46 s on its cores).

| stage | recipe lines | core-min | CPU-min | before core-min |
| --- | --- | --- | --- | --- |
| benches | 386 | 15.7 | 15.6 | 46.0 |
| liberty | 468 | 14.5 | 14.5 | 29.7 |
| abutment | 51 | 8.4 | 8.4 | 22.3 |
| layout | 245 | 6.5 | 6.5 | 6.8 |
| clkcmp | 26 | 5.6 | 5.5 | 7.2 |
| kitcmp | 152 | 4.1 | 4.2 | 12.1 |
| generator | 79 | 3.5 | 3.4 | 5.2 |
| cells | 110 | 3.4 | 3.3 | 4.1 |
| blocks | 92 | 3.2 | 3.2 | 3.0 |
| datasheets | 409 | 1.6 | 1.6 | 1.8 |
| lef | 175 | 1.5 | 1.5 | 1.6 |
| extraction | 208 | 0.6 | 0.6 | 0.9 |
| verilog | 148 | 0.1 | 0.1 | 0.1 |
| gate | 64 | 0.0 | 0.0 | 0.0 |
| synthesis | 8 | 0.0 | 0.0 | 0.0 |
| figures | 11 | 0.0 | 0.0 | 0.0 |
| all | 2632 | 68.8 | 68.5 | 140.8 |

## ngspice

Every ngspice process of the run, by kind (seconds; netlist load, analyses and elapsed as its `rusage`
tells them; the rest is the control language around the analyses: alters, measures, echoes).

| kind | processes | wall s | netlist load s | analyses s | rest s | transient points |
| --- | --- | --- | --- | --- | --- | --- |
| characterization | 62 | 696 | 16 | 640 | 41 | 2084179 |
| bench: vectors (transient) | 86 | 480 | 20 | 435 | 25 | 826179 |
| clkcmp | 4 | 289 | 1 | 266 | 21 | 7416 |
| skew sweep | 32 | 255 | 8 | 239 | 8 | 327440 |
| kitcmp | 56 | 236 | 12 | 192 | 31 | 25352 |
| arc | 58 | 121 | 12 | 105 | 4 | 694320 |
| simdamage | 32 | 71 | 8 | 58 | 4 | 240072 |
| bench: switch-point ramp | 74 | 67 | 16 | 46 | 4 | 304726 |
| damage | 15 | 61 | 3 | 52 | 6 | 96806 |
| char_accuracy reference | 1 | 29 | 0 | 28 | 1 | 671471 |
| bench: leakage (op) | 58 | 21 | 13 | 0 | 8 | 0 |
| gen | 12 | 4 | 2 | 2 | 0 | 34660 |
| all | 490 | 2330 | 111 | 2065 | 154 | 5312621 |

Benches (tclsh sim/bench.tcl, build/test/res/*.sim) and characterization (tclsh sim/char.tcl,
build/char/*.dat): recipe time against their ngspice processes' (the rest is our Tcl around them).

| stage | recipe s | ngspice s | Tcl around s |
| --- | --- | --- | --- |
| bench | 585 | 568 | 17 |
| char | 704 | 696 | 8 |

Per logic cell and corner: the benches' processes (vectors, one ramp per input, leakage) and the
characterization's (one per cell and corner; its table points are alters in one deck).

| cell | corner | bench processes | bench s | of it netlist load s | bench transient points | char processes | char s | of it netlist load s | char transient points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 3 | 8.9 | 0.6 | 8637 | 1 | 45.6 | 0.4 | 38890 |
| lasso__buf_16 | tt | 3 | 10.3 | 0.8 | 8665 | 1 | 31.1 | 0.2 | 37930 |
| lasso__buf_2 | ss | 3 | 1.5 | 0.5 | 8637 | 1 | 5.1 | 0.2 | 41190 |
| lasso__buf_2 | tt | 3 | 1.9 | 0.7 | 8665 | 1 | 3.6 | 0.2 | 40932 |
| lasso__buf_8 | ss | 3 | 4.0 | 0.6 | 8637 | 1 | 15.0 | 0.2 | 39795 |
| lasso__buf_8 | tt | 3 | 5.9 | 0.7 | 8665 | 1 | 12.6 | 0.2 | 39074 |
| lasso__clkbuf_16 | ss | 3 | 9.4 | 0.6 | 8637 | 1 | 40.4 | 0.4 | 38890 |
| lasso__clkbuf_16 | tt | 3 | 12.4 | 0.8 | 8665 | 1 | 32.9 | 0.2 | 37930 |
| lasso__clkbuf_4 | ss | 3 | 2.1 | 0.6 | 8637 | 1 | 7.5 | 0.2 | 40596 |
| lasso__clkbuf_4 | tt | 3 | 2.5 | 0.6 | 8665 | 1 | 5.8 | 0.2 | 39933 |
| lasso__dls_buf_1 | ss | 3 | 3.9 | 0.5 | 17764 | 1 | 4.1 | 0.2 | 38509 |
| lasso__dls_buf_1 | tt | 3 | 6.4 | 0.8 | 17677 | 1 | 6.4 | 0.2 | 54807 |
| lasso__dls_buf_2 | ss | 3 | 6.0 | 0.7 | 17765 | 1 | 6.8 | 0.2 | 36560 |
| lasso__dls_buf_2 | tt | 3 | 6.9 | 0.7 | 17677 | 1 | 8.8 | 0.3 | 49975 |
| lasso__dls_buf_4 | ss | 3 | 10.2 | 0.7 | 17761 | 1 | 13.1 | 0.3 | 38686 |
| lasso__dls_buf_4 | tt | 3 | 12.8 | 0.8 | 17677 | 1 | 16.5 | 0.2 | 51937 |
| lasso__dls_buf_8 | ss | 3 | 22.9 | 0.6 | 17765 | 1 | 24.3 | 0.2 | 36351 |
| lasso__dls_buf_8 | tt | 3 | 22.8 | 0.8 | 17683 | 1 | 43.8 | 0.2 | 50867 |
| lasso__dls_clkbuf_2 | ss | 3 | 10.0 | 0.7 | 17765 | 1 | 7.5 | 0.2 | 38049 |
| lasso__dls_clkbuf_2 | tt | 3 | 8.8 | 0.7 | 17677 | 1 | 14.9 | 0.4 | 55066 |
| lasso__dls_clkbuf_4 | ss | 3 | 14.1 | 0.7 | 17777 | 1 | 13.1 | 0.2 | 37145 |
| lasso__dls_clkbuf_4 | tt | 3 | 16.4 | 0.9 | 17677 | 1 | 23.9 | 0.4 | 52270 |
| lasso__dls_clkbuf_8 | ss | 3 | 29.3 | 0.6 | 17767 | 1 | 35.8 | 0.2 | 36670 |
| lasso__dls_clkbuf_8 | tt | 3 | 33.5 | 0.9 | 17677 | 1 | 56.2 | 0.3 | 50399 |
| lasso__dls_inv_1 | ss | 3 | 2.3 | 0.6 | 17761 | 1 | 2.1 | 0.2 | 20147 |
| lasso__dls_inv_1 | tt | 3 | 3.5 | 0.8 | 17680 | 1 | 1.5 | 0.2 | 22499 |
| lasso__dls_inv_2 | ss | 3 | 3.9 | 0.5 | 17764 | 1 | 2.7 | 0.3 | 20398 |
| lasso__dls_inv_2 | tt | 3 | 6.5 | 0.9 | 17677 | 1 | 3.2 | 0.2 | 23171 |
| lasso__dls_inv_4 | ss | 3 | 7.5 | 0.6 | 17780 | 1 | 6.7 | 0.2 | 20506 |
| lasso__dls_inv_4 | tt | 3 | 9.7 | 0.7 | 17680 | 1 | 5.2 | 0.2 | 23654 |
| lasso__dls_inv_8 | ss | 3 | 18.6 | 0.6 | 17741 | 1 | 12.4 | 0.3 | 20772 |
| lasso__dls_inv_8 | tt | 3 | 19.8 | 0.8 | 17677 | 1 | 12.4 | 0.3 | 23963 |
| lasso__dls_nand2_1 | ss | 4 | 10.7 | 0.8 | 49139 | 1 | 4.9 | 0.2 | 39549 |
| lasso__dls_nand2_1 | tt | 4 | 13.3 | 0.8 | 49154 | 1 | 5.4 | 0.4 | 43407 |
| lasso__dls_nand2_2 | ss | 4 | 23.0 | 1.1 | 49143 | 1 | 7.5 | 0.3 | 40031 |
| lasso__dls_nand2_2 | tt | 4 | 20.1 | 0.9 | 49161 | 1 | 12.7 | 0.4 | 44191 |
| lasso__dls_nor2_1 | ss | 4 | 11.0 | 0.9 | 49139 | 1 | 3.6 | 0.2 | 39845 |
| lasso__dls_nor2_1 | tt | 4 | 11.6 | 1.0 | 49157 | 1 | 5.3 | 0.3 | 43872 |
| lasso__dls_nor2_2 | ss | 4 | 20.6 | 0.8 | 49139 | 1 | 6.8 | 0.2 | 40391 |
| lasso__dls_nor2_2 | tt | 4 | 18.8 | 0.8 | 49154 | 1 | 9.8 | 0.2 | 44712 |
| lasso__inv_1 | ss | 3 | 1.1 | 0.7 | 8637 | 1 | 2.2 | 0.3 | 21281 |
| lasso__inv_1 | tt | 3 | 1.0 | 0.6 | 8665 | 1 | 1.1 | 0.2 | 21297 |
| lasso__inv_16 | ss | 3 | 8.2 | 0.6 | 8699 | 1 | 15.9 | 0.3 | 21842 |
| lasso__inv_16 | tt | 3 | 12.4 | 0.9 | 8665 | 1 | 15.4 | 0.2 | 21806 |
| lasso__inv_2 | ss | 3 | 1.4 | 0.7 | 8637 | 1 | 2.5 | 0.3 | 21516 |
| lasso__inv_2 | tt | 3 | 1.2 | 0.5 | 8665 | 1 | 1.6 | 0.2 | 21571 |
| lasso__inv_4 | ss | 3 | 2.0 | 0.6 | 8637 | 1 | 4.2 | 0.4 | 21844 |
| lasso__inv_4 | tt | 3 | 3.4 | 0.8 | 8665 | 1 | 2.8 | 0.2 | 21724 |
| lasso__inv_8 | ss | 3 | 3.6 | 0.5 | 8637 | 1 | 6.9 | 0.2 | 21862 |
| lasso__inv_8 | tt | 3 | 6.1 | 0.9 | 8665 | 1 | 5.9 | 0.2 | 21769 |
| lasso__nand2_1 | ss | 4 | 2.6 | 0.7 | 21790 | 1 | 3.5 | 0.2 | 41284 |
| lasso__nand2_1 | tt | 4 | 3.6 | 1.0 | 21902 | 1 | 3.1 | 0.2 | 41581 |
| lasso__nand2_2 | ss | 4 | 4.5 | 0.7 | 21790 | 1 | 6.2 | 0.2 | 41640 |
| lasso__nand2_2 | tt | 4 | 6.0 | 1.0 | 21902 | 1 | 5.5 | 0.2 | 41948 |
| lasso__nor2_1 | ss | 4 | 5.3 | 0.7 | 21790 | 1 | 8.5 | 0.4 | 41301 |
| lasso__nor2_1 | tt | 4 | 7.3 | 0.9 | 21902 | 1 | 6.8 | 0.3 | 41354 |
| lasso__nor2_2 | ss | 4 | 12.2 | 0.9 | 21790 | 1 | 13.4 | 0.3 | 41689 |
| lasso__nor2_2 | tt | 4 | 15.0 | 0.7 | 21902 | 1 | 12.9 | 0.2 | 41655 |

Benches plus characterization per logic cell and corner (seconds), against ci_timing_before.md.

| cell | corner | before s | now s | now / before |
| --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 76.4 | 54.5 | 0.71 |
| lasso__buf_16 | tt | 77.3 | 41.4 | 0.54 |
| lasso__buf_2 | ss | 30.0 | 6.6 | 0.22 |
| lasso__buf_2 | tt | 30.3 | 5.5 | 0.18 |
| lasso__buf_8 | ss | 45.3 | 19.0 | 0.42 |
| lasso__buf_8 | tt | 57.5 | 18.5 | 0.32 |
| lasso__clkbuf_16 | ss | 72.3 | 49.8 | 0.69 |
| lasso__clkbuf_16 | tt | 95.2 | 45.3 | 0.48 |
| lasso__clkbuf_4 | ss | 29.8 | 9.6 | 0.32 |
| lasso__clkbuf_4 | tt | 43.5 | 8.3 | 0.19 |
| lasso__dls_buf_1 | ss | 29.7 | 8.0 | 0.27 |
| lasso__dls_buf_1 | tt | 43.9 | 12.8 | 0.29 |
| lasso__dls_buf_2 | ss | 42.1 | 12.8 | 0.30 |
| lasso__dls_buf_2 | tt | 44.9 | 15.7 | 0.35 |
| lasso__dls_buf_4 | ss | 54.0 | 23.3 | 0.43 |
| lasso__dls_buf_4 | tt | 61.6 | 29.3 | 0.48 |
| lasso__dls_buf_8 | ss | 98.0 | 47.2 | 0.48 |
| lasso__dls_buf_8 | tt | 101.7 | 66.6 | 0.65 |
| lasso__dls_clkbuf_2 | ss | 45.9 | 17.5 | 0.38 |
| lasso__dls_clkbuf_2 | tt | 46.0 | 23.7 | 0.52 |
| lasso__dls_clkbuf_4 | ss | 59.5 | 27.2 | 0.46 |
| lasso__dls_clkbuf_4 | tt | 71.1 | 40.3 | 0.57 |
| lasso__dls_clkbuf_8 | ss | 99.8 | 65.1 | 0.65 |
| lasso__dls_clkbuf_8 | tt | 131.9 | 89.7 | 0.68 |
| lasso__dls_inv_1 | ss | 34.6 | 4.4 | 0.13 |
| lasso__dls_inv_1 | tt | 30.9 | 5.0 | 0.16 |
| lasso__dls_inv_2 | ss | 33.6 | 6.6 | 0.20 |
| lasso__dls_inv_2 | tt | 40.4 | 9.7 | 0.24 |
| lasso__dls_inv_4 | ss | 41.1 | 14.2 | 0.35 |
| lasso__dls_inv_4 | tt | 48.1 | 14.9 | 0.31 |
| lasso__dls_inv_8 | ss | 58.7 | 31.0 | 0.53 |
| lasso__dls_inv_8 | tt | 71.5 | 32.2 | 0.45 |
| lasso__dls_nand2_1 | ss | 47.0 | 15.6 | 0.33 |
| lasso__dls_nand2_1 | tt | 46.9 | 18.7 | 0.40 |
| lasso__dls_nand2_2 | ss | 67.0 | 30.5 | 0.46 |
| lasso__dls_nand2_2 | tt | 63.7 | 32.8 | 0.51 |
| lasso__dls_nor2_1 | ss | 47.3 | 14.6 | 0.31 |
| lasso__dls_nor2_1 | tt | 47.7 | 16.9 | 0.35 |
| lasso__dls_nor2_2 | ss | 70.6 | 27.4 | 0.39 |
| lasso__dls_nor2_2 | tt | 65.8 | 28.6 | 0.43 |
| lasso__inv_1 | ss | 23.9 | 3.3 | 0.14 |
| lasso__inv_1 | tt | 27.0 | 2.1 | 0.08 |
| lasso__inv_16 | ss | 55.1 | 24.1 | 0.44 |
| lasso__inv_16 | tt | 57.4 | 27.8 | 0.48 |
| lasso__inv_2 | ss | 27.9 | 3.9 | 0.14 |
| lasso__inv_2 | tt | 30.0 | 2.8 | 0.09 |
| lasso__inv_4 | ss | 32.6 | 6.2 | 0.19 |
| lasso__inv_4 | tt | 29.3 | 6.2 | 0.21 |
| lasso__inv_8 | ss | 43.0 | 10.5 | 0.24 |
| lasso__inv_8 | tt | 37.0 | 12.0 | 0.32 |
| lasso__nand2_1 | ss | 37.4 | 6.1 | 0.16 |
| lasso__nand2_1 | tt | 46.6 | 6.7 | 0.14 |
| lasso__nand2_2 | ss | 35.0 | 10.7 | 0.31 |
| lasso__nand2_2 | tt | 54.3 | 11.5 | 0.21 |
| lasso__nor2_1 | ss | 44.9 | 13.8 | 0.31 |
| lasso__nor2_1 | tt | 53.8 | 14.1 | 0.26 |
| lasso__nor2_2 | ss | 64.9 | 25.6 | 0.39 |
| lasso__nor2_2 | tt | 72.0 | 27.9 | 0.39 |
| all | | 3074.7 | 1256.1 | 0.41 |
