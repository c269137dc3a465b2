# CI timing

Measured by `tests/time_stages.sh` on 2026-12-17 at commit e9b9652: `make test` from an empty build/ with
2 make jobs on 2 cores (AMD EPYC): 70 min 46 s,
closing line "1119 passed, 0 failed".

## Stages

Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each.

| stage | recipe lines | core-min | CPU-min |
| --- | --- | --- | --- |
| benches | 386 | 46.0 | 45.9 |
| liberty | 460 | 29.7 | 29.7 |
| abutment | 51 | 22.3 | 22.2 |
| kitcmp | 152 | 12.1 | 12.1 |
| clkcmp | 26 | 7.2 | 7.2 |
| layout | 245 | 6.8 | 6.7 |
| generator | 79 | 5.2 | 5.2 |
| cells | 110 | 4.1 | 4.0 |
| blocks | 92 | 3.0 | 3.0 |
| datasheets | 409 | 1.8 | 1.8 |
| lef | 175 | 1.6 | 1.6 |
| extraction | 208 | 0.9 | 0.9 |
| verilog | 148 | 0.1 | 0.1 |
| gate | 64 | 0.0 | 0.0 |
| synthesis | 8 | 0.0 | 0.0 |
| figures | 11 | 0.0 | 0.0 |
| all | 2624 | 141.0 | 140.6 |

## ngspice

Every ngspice process of the run, by kind (seconds; netlist load, analyses and elapsed as its `rusage`
tells them; the rest is the control language around the analyses: alters, measures, echoes).

| kind | processes | wall s | netlist load s | analyses s | rest s | transient points |
| --- | --- | --- | --- | --- | --- | --- |
| characterization | 62 | 1236 | 410 | 778 | 49 | 2084179 |
| bench: vectors (transient) | 86 | 1163 | 193 | 281 | 689 | 408428 |
| kitcmp | 56 | 670 | 386 | 246 | 38 | 25352 |
| bench: switch-point ramp | 74 | 520 | 460 | 55 | 5 | 304726 |
| arc | 58 | 504 | 366 | 134 | 4 | 694320 |
| clkcmp | 4 | 382 | 25 | 334 | 22 | 7416 |
| bench: leakage (op) | 58 | 378 | 369 | 1 | 9 | 0 |
| skew sweep | 32 | 362 | 159 | 197 | 6 | 327339 |
| simdamage | 32 | 291 | 162 | 26 | 103 | 122072 |
| damage | 14 | 142 | 83 | 53 | 6 | 81270 |
| gen | 12 | 89 | 57 | 2 | 29 | 34660 |
| all | 488 | 5737 | 2669 | 2108 | 960 | 4089762 |

Benches (tclsh sim/bench.tcl, build/test/res/*.sim) and characterization (tclsh sim/char.tcl,
build/char/*.dat): recipe time against their ngspice processes' (the rest is our Tcl around them).

| stage | recipe s | ngspice s | Tcl around s |
| --- | --- | --- | --- |
| bench | 2078 | 2061 | 17 |
| char | 1245 | 1236 | 9 |

Per logic cell and corner: the benches' processes (vectors, one ramp per input, leakage) and the
characterization's (one per cell and corner; its table points are alters in one deck).

| cell | corner | bench processes | bench s | of it netlist load s | bench transient points | char processes | char s | of it netlist load s | char transient points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 3 | 26.2 | 10.0 | 8637 | 1 | 50.2 | 6.5 | 38890 |
| lasso__buf_16 | tt | 3 | 30.1 | 12.0 | 8665 | 1 | 47.2 | 6.1 | 37930 |
| lasso__buf_2 | ss | 3 | 18.1 | 11.5 | 8637 | 1 | 11.9 | 6.1 | 41190 |
| lasso__buf_2 | tt | 3 | 17.9 | 11.6 | 8665 | 1 | 12.4 | 6.0 | 40932 |
| lasso__buf_8 | ss | 3 | 23.8 | 13.5 | 8637 | 1 | 21.5 | 7.0 | 39795 |
| lasso__buf_8 | tt | 3 | 27.1 | 14.2 | 8665 | 1 | 30.4 | 7.2 | 39074 |
| lasso__clkbuf_16 | ss | 3 | 28.8 | 12.5 | 8637 | 1 | 43.5 | 5.0 | 38890 |
| lasso__clkbuf_16 | tt | 3 | 37.8 | 15.1 | 8665 | 1 | 57.4 | 9.2 | 37930 |
| lasso__clkbuf_4 | ss | 3 | 18.2 | 11.1 | 8637 | 1 | 11.6 | 5.3 | 40596 |
| lasso__clkbuf_4 | tt | 3 | 24.3 | 14.6 | 8665 | 1 | 19.2 | 8.1 | 39933 |
| lasso__dls_buf_1 | ss | 3 | 19.9 | 10.1 | 8668 | 1 | 9.8 | 5.3 | 38509 |
| lasso__dls_buf_1 | tt | 3 | 28.8 | 14.9 | 8637 | 1 | 15.1 | 6.3 | 54807 |
| lasso__dls_buf_2 | ss | 3 | 25.8 | 12.6 | 8665 | 1 | 16.3 | 7.0 | 36560 |
| lasso__dls_buf_2 | tt | 3 | 29.9 | 12.4 | 8637 | 1 | 15.0 | 6.9 | 49975 |
| lasso__dls_buf_4 | ss | 3 | 32.4 | 11.7 | 8665 | 1 | 21.6 | 4.5 | 38686 |
| lasso__dls_buf_4 | tt | 3 | 31.0 | 11.5 | 8637 | 1 | 30.6 | 7.1 | 51937 |
| lasso__dls_buf_8 | ss | 3 | 56.9 | 14.2 | 8672 | 1 | 41.1 | 7.8 | 36351 |
| lasso__dls_buf_8 | tt | 3 | 49.4 | 12.5 | 8637 | 1 | 52.3 | 5.7 | 50867 |
| lasso__dls_clkbuf_2 | ss | 3 | 30.1 | 12.7 | 8665 | 1 | 15.8 | 6.0 | 38049 |
| lasso__dls_clkbuf_2 | tt | 3 | 28.7 | 12.7 | 8637 | 1 | 17.3 | 5.1 | 55066 |
| lasso__dls_clkbuf_4 | ss | 3 | 36.4 | 12.2 | 8685 | 1 | 23.1 | 5.7 | 37145 |
| lasso__dls_clkbuf_4 | tt | 3 | 36.1 | 12.3 | 8637 | 1 | 35.0 | 7.3 | 52270 |
| lasso__dls_clkbuf_8 | ss | 3 | 58.7 | 15.5 | 8671 | 1 | 41.1 | 5.8 | 36670 |
| lasso__dls_clkbuf_8 | tt | 3 | 58.9 | 12.2 | 8637 | 1 | 73.0 | 7.3 | 50399 |
| lasso__dls_inv_1 | ss | 3 | 23.1 | 14.9 | 8665 | 1 | 11.5 | 9.2 | 20147 |
| lasso__dls_inv_1 | tt | 3 | 23.3 | 13.9 | 8640 | 1 | 7.6 | 6.1 | 22499 |
| lasso__dls_inv_2 | ss | 3 | 23.5 | 12.6 | 8668 | 1 | 10.1 | 6.6 | 20398 |
| lasso__dls_inv_2 | tt | 3 | 29.0 | 15.6 | 8637 | 1 | 11.4 | 7.2 | 23171 |
| lasso__dls_inv_4 | ss | 3 | 29.2 | 13.7 | 8684 | 1 | 11.9 | 6.4 | 20506 |
| lasso__dls_inv_4 | tt | 3 | 38.1 | 17.3 | 8640 | 1 | 10.0 | 4.7 | 23654 |
| lasso__dls_inv_8 | ss | 3 | 41.1 | 11.6 | 8671 | 1 | 17.6 | 6.0 | 20772 |
| lasso__dls_inv_8 | tt | 3 | 51.3 | 13.8 | 8637 | 1 | 20.2 | 5.1 | 23963 |
| lasso__dls_nand2_1 | ss | 4 | 36.9 | 18.4 | 21869 | 1 | 10.1 | 4.8 | 39549 |
| lasso__dls_nand2_1 | tt | 4 | 35.6 | 16.7 | 21874 | 1 | 11.3 | 7.2 | 43407 |
| lasso__dls_nand2_2 | ss | 4 | 49.4 | 19.1 | 21829 | 1 | 17.6 | 7.1 | 40031 |
| lasso__dls_nand2_2 | tt | 4 | 46.4 | 17.8 | 21877 | 1 | 17.3 | 6.7 | 44191 |
| lasso__dls_nor2_1 | ss | 4 | 36.3 | 16.3 | 21869 | 1 | 11.0 | 4.9 | 39845 |
| lasso__dls_nor2_1 | tt | 4 | 35.2 | 15.3 | 21877 | 1 | 12.5 | 6.6 | 43872 |
| lasso__dls_nor2_2 | ss | 4 | 54.3 | 17.8 | 21843 | 1 | 16.3 | 6.5 | 40391 |
| lasso__dls_nor2_2 | tt | 4 | 46.7 | 17.7 | 21874 | 1 | 19.1 | 7.6 | 44712 |
| lasso__inv_1 | ss | 3 | 16.6 | 9.9 | 8637 | 1 | 7.3 | 5.5 | 21281 |
| lasso__inv_1 | tt | 3 | 20.4 | 13.7 | 8665 | 1 | 6.6 | 5.2 | 21297 |
| lasso__inv_16 | ss | 3 | 30.6 | 12.3 | 8699 | 1 | 24.5 | 5.4 | 21842 |
| lasso__inv_16 | tt | 3 | 25.9 | 10.1 | 8665 | 1 | 31.5 | 7.8 | 21806 |
| lasso__inv_2 | ss | 3 | 16.6 | 10.4 | 8637 | 1 | 11.3 | 8.6 | 21516 |
| lasso__inv_2 | tt | 3 | 19.9 | 13.3 | 8665 | 1 | 10.1 | 7.7 | 21571 |
| lasso__inv_4 | ss | 3 | 21.7 | 12.1 | 8637 | 1 | 10.9 | 6.9 | 21844 |
| lasso__inv_4 | tt | 3 | 17.4 | 10.4 | 8665 | 1 | 11.9 | 6.7 | 21724 |
| lasso__inv_8 | ss | 3 | 26.6 | 14.6 | 8637 | 1 | 16.4 | 7.3 | 21862 |
| lasso__inv_8 | tt | 3 | 18.9 | 9.8 | 8665 | 1 | 18.1 | 8.0 | 21769 |
| lasso__nand2_1 | ss | 4 | 25.0 | 16.4 | 21790 | 1 | 12.4 | 6.7 | 41284 |
| lasso__nand2_1 | tt | 4 | 33.2 | 22.9 | 21902 | 1 | 13.4 | 8.5 | 41581 |
| lasso__nand2_2 | ss | 4 | 23.9 | 13.7 | 21790 | 1 | 11.1 | 5.5 | 41640 |
| lasso__nand2_2 | tt | 4 | 38.7 | 23.2 | 21902 | 1 | 15.6 | 7.3 | 41948 |
| lasso__nor2_1 | ss | 4 | 28.9 | 18.4 | 21790 | 1 | 16.0 | 6.6 | 41301 |
| lasso__nor2_1 | tt | 4 | 39.6 | 23.1 | 21902 | 1 | 14.2 | 6.4 | 41354 |
| lasso__nor2_2 | ss | 4 | 38.5 | 16.3 | 21790 | 1 | 26.4 | 6.8 | 41689 |
| lasso__nor2_2 | tt | 4 | 50.0 | 22.4 | 21902 | 1 | 22.0 | 6.5 | 41655 |
