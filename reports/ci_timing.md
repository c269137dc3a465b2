# CI timing

Measured by `tests/time_stages.sh` on 2026-12-18 at commit ee426f7: `make test` from an empty build/ with
2 make jobs on 2 cores (AMD EPYC): 33 min 19 s,
closing line "1621 passed, 0 failed".

## Stages

Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each.

Beside each, the core-minutes of ci_timing_before.md, the run before (commit 9925fbc, 31 min 13 s on its cores).

| stage | recipe lines | core-min | CPU-min | before core-min |
| --- | --- | --- | --- | --- |
| liberty | 817 | 20.3 | 20.0 | 20.5 |
| benches | 514 | 17.8 | 17.8 | 14.6 |
| abutment | 51 | 7.1 | 7.1 | 6.7 |
| layout | 255 | 4.8 | 4.8 | 4.4 |
| clkcmp | 26 | 2.9 | 2.9 | 3.4 |
| cells | 110 | 2.6 | 2.5 | 2.4 |
| blocks | 166 | 2.5 | 2.5 | 2.4 |
| kitcmp | 158 | 2.3 | 2.3 | 2.6 |
| generator | 81 | 2.1 | 2.1 | 2.2 |
| lef | 191 | 1.4 | 1.3 | 1.1 |
| datasheets | 713 | 1.3 | 1.4 | 1.1 |
| extraction | 212 | 0.5 | 0.5 | 0.5 |
| midway | 36 | 0.1 | 0.1 | - |
| verilog | 150 | 0.1 | 0.1 | 0.1 |
| gate | 64 | 0.0 | 0.0 | 0.0 |
| synthesis | 8 | 0.0 | 0.0 | 0.0 |
| figures | 13 | 0.0 | 0.0 | 0.0 |
| readme | 4 | 0.0 | 0.0 | 0.0 |
| all | 3569 | 66.0 | 65.4 | 62.0 |

## ngspice

Every ngspice process of the run, by kind (seconds; netlist load, analyses and elapsed as its `rusage`
tells them; the rest is the control language around the analyses: alters, measures, echoes).

| kind | processes | wall s | netlist load s | analyses s | rest s | transient points |
| --- | --- | --- | --- | --- | --- | --- |
| characterization | 134 | 651 | 26 | 582 | 44 | 3072356 |
| arc | 58 | 488 | 10 | 472 | 6 | 3256793 |
| bench: vectors (transient) | 86 | 365 | 15 | 332 | 18 | 826214 |
| limits | 361 | 347 | 58 | 268 | 21 | 2449763 |
| skew sweep | 38 | 192 | 6 | 180 | 6 | 389176 |
| clkcmp | 4 | 154 | 1 | 138 | 16 | 7416 |
| kitcmp | 56 | 126 | 9 | 93 | 24 | 25352 |
| damage | 47 | 53 | 7 | 32 | 14 | 199160 |
| bench: switch-point ramp | 74 | 53 | 12 | 37 | 3 | 304726 |
| simdamage | 60 | 42 | 9 | 30 | 3 | 190918 |
| bench: leakage (op) | 58 | 17 | 10 | 1 | 6 | 0 |
| char_accuracy reference | 2 | 15 | 0 | 14 | 1 | 501190 |
| gen | 12 | 4 | 2 | 1 | 0 | 34660 |
| all | 990 | 2506 | 165 | 2179 | 162 | 11257724 |

Benches (tclsh sim/bench.tcl, build/test/res/*.sim) and characterization (tclsh sim/char.tcl,
build/char/*.dat): recipe time against their ngspice processes' (the rest is our Tcl around them).

| stage | recipe s | ngspice s | Tcl around s |
| --- | --- | --- | --- |
| bench | 447 | 434 | 13 |
| char | 661 | 651 | 10 |

Per logic cell and corner: the benches' processes (vectors, one ramp per input, leakage) and the
characterization's (one per cell and corner; its table points are alters in one deck).

| cell | corner | bench processes | bench s | of it netlist load s | bench transient points | char processes | char s | of it netlist load s | char transient points |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 3 | 8.2 | 0.6 | 8637 | 1 | 31.2 | 0.4 | 52880 |
| lasso__buf_16 | tt | 3 | 8.8 | 0.6 | 8665 | 1 | 27.4 | 0.2 | 51504 |
| lasso__buf_2 | ss | 3 | 1.4 | 0.5 | 8637 | 1 | 3.3 | 0.2 | 56692 |
| lasso__buf_2 | tt | 3 | 1.5 | 0.5 | 8665 | 1 | 3.1 | 0.2 | 55965 |
| lasso__buf_8 | ss | 3 | 3.8 | 0.5 | 8637 | 1 | 12.8 | 0.2 | 54340 |
| lasso__buf_8 | tt | 3 | 4.0 | 0.5 | 8665 | 1 | 11.0 | 0.2 | 53143 |
| lasso__clkbuf_16 | ss | 3 | 8.1 | 0.5 | 8637 | 1 | 30.2 | 0.2 | 52880 |
| lasso__clkbuf_16 | tt | 3 | 8.9 | 0.6 | 8665 | 1 | 27.5 | 0.2 | 51504 |
| lasso__clkbuf_4 | ss | 3 | 1.9 | 0.5 | 8637 | 1 | 5.7 | 0.3 | 55564 |
| lasso__clkbuf_4 | tt | 3 | 2.4 | 0.5 | 8665 | 1 | 5.0 | 0.2 | 54455 |
| lasso__dls_buf_1 | ss | 3 | 3.7 | 0.5 | 17764 | 1 | 3.3 | 0.2 | 52066 |
| lasso__dls_buf_1 | tt | 3 | 3.6 | 0.5 | 17677 | 1 | 5.1 | 0.2 | 76784 |
| lasso__dls_buf_2 | ss | 3 | 5.1 | 0.5 | 17765 | 2 | 6.6 | 0.4 | 62622 |
| lasso__dls_buf_2 | tt | 3 | 5.3 | 0.5 | 17677 | 1 | 6.2 | 0.2 | 69363 |
| lasso__dls_buf_4 | ss | 3 | 8.5 | 0.5 | 17761 | 1 | 9.3 | 0.3 | 51994 |
| lasso__dls_buf_4 | tt | 3 | 8.9 | 0.6 | 17677 | 1 | 12.0 | 0.2 | 72286 |
| lasso__dls_buf_8 | ss | 3 | 17.9 | 0.6 | 17781 | 1 | 18.2 | 0.2 | 48345 |
| lasso__dls_buf_8 | tt | 3 | 19.2 | 0.6 | 17677 | 1 | 28.8 | 0.2 | 70385 |
| lasso__dls_clkbuf_2 | ss | 3 | 6.9 | 0.5 | 17765 | 1 | 6.3 | 0.2 | 51519 |
| lasso__dls_clkbuf_2 | tt | 3 | 7.4 | 0.5 | 17677 | 1 | 12.0 | 0.2 | 76747 |
| lasso__dls_clkbuf_4 | ss | 3 | 10.6 | 0.5 | 17751 | 1 | 11.0 | 0.2 | 49687 |
| lasso__dls_clkbuf_4 | tt | 3 | 10.9 | 0.6 | 17677 | 1 | 17.9 | 0.3 | 72625 |
| lasso__dls_clkbuf_8 | ss | 3 | 23.0 | 0.6 | 17767 | 1 | 27.4 | 0.2 | 49601 |
| lasso__dls_clkbuf_8 | tt | 3 | 23.3 | 0.6 | 17677 | 1 | 39.9 | 0.2 | 70129 |
| lasso__dls_inv_1 | ff | 0 | 0.0 | 0.0 | 0 | 1 | 1.3 | 0.2 | 27435 |
| lasso__dls_inv_1 | ss | 3 | 2.2 | 0.5 | 17761 | 1 | 1.4 | 0.2 | 24837 |
| lasso__dls_inv_1 | tt | 3 | 2.3 | 0.5 | 17680 | 1 | 1.3 | 0.2 | 28435 |
| lasso__dls_inv_2 | ss | 3 | 3.6 | 0.5 | 17764 | 1 | 2.0 | 0.2 | 24913 |
| lasso__dls_inv_2 | tt | 3 | 3.7 | 0.5 | 17677 | 1 | 2.2 | 0.2 | 29029 |
| lasso__dls_inv_4 | ss | 3 | 7.0 | 0.5 | 17780 | 2 | 13.5 | 0.4 | 48409 |
| lasso__dls_inv_4 | tt | 3 | 6.9 | 0.5 | 17680 | 1 | 4.0 | 0.2 | 29794 |
| lasso__dls_inv_8 | ss | 3 | 14.8 | 0.5 | 17767 | 1 | 7.7 | 0.2 | 25458 |
| lasso__dls_inv_8 | tt | 3 | 14.4 | 0.5 | 17677 | 1 | 9.4 | 0.2 | 30418 |
| lasso__dls_nand2_1 | ss | 4 | 8.5 | 0.7 | 49139 | 2 | 11.5 | 0.4 | 227219 |
| lasso__dls_nand2_1 | tt | 4 | 8.7 | 0.7 | 49154 | 1 | 3.7 | 0.3 | 54824 |
| lasso__dls_nand2_2 | ss | 4 | 16.2 | 0.6 | 49138 | 1 | 5.2 | 0.2 | 49525 |
| lasso__dls_nand2_2 | tt | 4 | 15.3 | 0.6 | 49160 | 1 | 6.6 | 0.2 | 55598 |
| lasso__dls_nor2_1 | ss | 4 | 8.2 | 0.6 | 49139 | 1 | 3.0 | 0.2 | 49373 |
| lasso__dls_nor2_1 | tt | 4 | 8.3 | 0.6 | 49160 | 1 | 3.5 | 0.2 | 55351 |
| lasso__dls_nor2_2 | ss | 4 | 15.3 | 0.7 | 49139 | 1 | 5.2 | 0.2 | 49803 |
| lasso__dls_nor2_2 | tt | 4 | 15.3 | 0.7 | 49154 | 1 | 6.3 | 0.2 | 56301 |
| lasso__inv_1 | ss | 3 | 0.9 | 0.5 | 8637 | 1 | 1.1 | 0.2 | 26527 |
| lasso__inv_1 | tt | 3 | 0.8 | 0.5 | 8665 | 2 | 1.9 | 0.4 | 53244 |
| lasso__inv_16 | ss | 3 | 8.3 | 0.6 | 8727 | 1 | 12.1 | 0.2 | 27230 |
| lasso__inv_16 | tt | 3 | 7.2 | 0.6 | 8665 | 1 | 11.1 | 0.2 | 27170 |
| lasso__inv_2 | ss | 3 | 1.1 | 0.5 | 8637 | 1 | 1.6 | 0.2 | 27084 |
| lasso__inv_2 | tt | 3 | 1.1 | 0.5 | 8665 | 1 | 1.4 | 0.2 | 27052 |
| lasso__inv_4 | ss | 3 | 1.8 | 0.5 | 8637 | 1 | 2.6 | 0.3 | 27336 |
| lasso__inv_4 | tt | 3 | 1.8 | 0.5 | 8665 | 1 | 2.3 | 0.2 | 27279 |
| lasso__inv_8 | ss | 3 | 3.4 | 0.5 | 8637 | 1 | 5.2 | 0.2 | 27335 |
| lasso__inv_8 | tt | 3 | 3.3 | 0.5 | 8665 | 1 | 4.7 | 0.2 | 27286 |
| lasso__nand2_1 | ss | 4 | 2.5 | 0.6 | 21790 | 1 | 2.8 | 0.2 | 52761 |
| lasso__nand2_1 | tt | 4 | 2.7 | 0.7 | 21902 | 1 | 2.7 | 0.2 | 52889 |
| lasso__nand2_2 | ss | 4 | 4.3 | 0.6 | 21790 | 1 | 4.5 | 0.2 | 53273 |
| lasso__nand2_2 | tt | 4 | 4.9 | 0.7 | 21902 | 1 | 4.4 | 0.2 | 53406 |
| lasso__nor2_1 | ss | 4 | 5.2 | 0.6 | 21790 | 1 | 4.5 | 0.2 | 52823 |
| lasso__nor2_1 | tt | 4 | 5.6 | 0.7 | 21902 | 1 | 4.5 | 0.2 | 52802 |
| lasso__nor2_2 | ss | 4 | 10.0 | 0.7 | 21790 | 1 | 9.6 | 0.2 | 53333 |
| lasso__nor2_2 | tt | 4 | 10.3 | 0.7 | 21902 | 1 | 10.2 | 0.3 | 53308 |

Benches plus characterization per logic cell and corner (seconds), against ci_timing_before.md.

| cell | corner | before s | now s | now / before |
| --- | --- | --- | --- | --- |
| lasso__buf_16 | ss | 48.6 | 39.4 | 0.81 |
| lasso__buf_16 | tt | 47.3 | 36.2 | 0.77 |
| lasso__buf_2 | ss | 5.9 | 4.7 | 0.80 |
| lasso__buf_2 | tt | 5.9 | 4.6 | 0.78 |
| lasso__buf_8 | ss | 19.8 | 16.6 | 0.84 |
| lasso__buf_8 | tt | 19.8 | 15.0 | 0.76 |
| lasso__clkbuf_16 | ss | 48.3 | 38.3 | 0.79 |
| lasso__clkbuf_16 | tt | 46.9 | 36.4 | 0.78 |
| lasso__clkbuf_4 | ss | 9.2 | 7.6 | 0.83 |
| lasso__clkbuf_4 | tt | 9.2 | 7.4 | 0.80 |
| lasso__dls_buf_1 | ss | 8.7 | 7.0 | 0.80 |
| lasso__dls_buf_1 | tt | 10.7 | 8.7 | 0.81 |
| lasso__dls_buf_2 | ss | 12.1 | 11.7 | 0.97 |
| lasso__dls_buf_2 | tt | 14.4 | 11.5 | 0.80 |
| lasso__dls_buf_4 | ss | 21.8 | 17.8 | 0.82 |
| lasso__dls_buf_4 | tt | 25.8 | 20.9 | 0.81 |
| lasso__dls_buf_8 | ss | 45.9 | 36.1 | 0.79 |
| lasso__dls_buf_8 | tt | 58.2 | 48.0 | 0.82 |
| lasso__dls_clkbuf_2 | ss | 16.6 | 13.2 | 0.80 |
| lasso__dls_clkbuf_2 | tt | 20.5 | 19.4 | 0.95 |
| lasso__dls_clkbuf_4 | ss | 27.2 | 21.6 | 0.79 |
| lasso__dls_clkbuf_4 | tt | 32.6 | 28.8 | 0.88 |
| lasso__dls_clkbuf_8 | ss | 60.3 | 50.4 | 0.84 |
| lasso__dls_clkbuf_8 | tt | 73.1 | 63.2 | 0.86 |
| lasso__dls_inv_1 | ss | 3.8 | 3.6 | 0.95 |
| lasso__dls_inv_1 | tt | 4.0 | 3.6 | 0.90 |
| lasso__dls_inv_2 | ss | 6.3 | 5.6 | 0.89 |
| lasso__dls_inv_2 | tt | 6.6 | 5.9 | 0.89 |
| lasso__dls_inv_4 | ss | 11.9 | 20.5 | 1.72 |
| lasso__dls_inv_4 | tt | 12.9 | 10.9 | 0.84 |
| lasso__dls_inv_8 | ss | 25.5 | 22.5 | 0.88 |
| lasso__dls_inv_8 | tt | 28.1 | 23.8 | 0.85 |
| lasso__dls_nand2_1 | ss | 12.2 | 20.0 | 1.64 |
| lasso__dls_nand2_1 | tt | 12.9 | 12.4 | 0.96 |
| lasso__dls_nand2_2 | ss | 23.2 | 21.4 | 0.92 |
| lasso__dls_nand2_2 | tt | 24.1 | 21.9 | 0.91 |
| lasso__dls_nor2_1 | ss | 12.4 | 11.2 | 0.90 |
| lasso__dls_nor2_1 | tt | 12.8 | 11.8 | 0.92 |
| lasso__dls_nor2_2 | ss | 23.0 | 20.5 | 0.89 |
| lasso__dls_nor2_2 | tt | 24.3 | 21.6 | 0.89 |
| lasso__inv_1 | ss | 2.1 | 2.0 | 0.95 |
| lasso__inv_1 | tt | 2.1 | 2.7 | 1.29 |
| lasso__inv_16 | ss | 25.1 | 20.4 | 0.81 |
| lasso__inv_16 | tt | 22.9 | 18.3 | 0.80 |
| lasso__inv_2 | ss | 2.9 | 2.7 | 0.93 |
| lasso__inv_2 | tt | 2.9 | 2.5 | 0.86 |
| lasso__inv_4 | ss | 5.1 | 4.4 | 0.86 |
| lasso__inv_4 | tt | 5.1 | 4.1 | 0.80 |
| lasso__inv_8 | ss | 10.0 | 8.6 | 0.86 |
| lasso__inv_8 | tt | 10.4 | 8.0 | 0.77 |
| lasso__nand2_1 | ss | 6.1 | 5.3 | 0.87 |
| lasso__nand2_1 | tt | 6.1 | 5.4 | 0.89 |
| lasso__nand2_2 | ss | 10.5 | 8.8 | 0.84 |
| lasso__nand2_2 | tt | 10.5 | 9.3 | 0.89 |
| lasso__nor2_1 | ss | 11.4 | 9.7 | 0.85 |
| lasso__nor2_1 | tt | 11.6 | 10.1 | 0.87 |
| lasso__nor2_2 | ss | 23.7 | 19.6 | 0.83 |
| lasso__nor2_2 | tt | 23.8 | 20.5 | 0.86 |
| all | | 1125.1 | 964.1 | 0.86 |
