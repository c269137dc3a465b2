# Figures not yet met

Goals that a measurement misses, one row each, written by `make figures` (sim/figures.tcl)
from the benches of the run, then each part of the brief not built yet, "not built" and why
(sim/brief.tcl: the checklist tests/cases/brief.tcl probed in the run).  CI prints the run's list
and checks that it names the same rows as the committed one (`figures_current`).  No release
is tagged while a row stands.

| figure | goal | measured | command |
| --- | --- | --- | --- |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.72 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 4.10 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 5.55 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 6.31 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.24 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.92 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 3.59 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 4.06 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.05 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.59 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 2.89 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 3.22 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.31 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 2.66 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 2.78 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_buf_1 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 2.26 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_1 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 2.25 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_1 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 5.46 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_1 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 5.48 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_1 threshold-skew tolerance, rise through A, tt 25 C 0.40 V: fail point / sigma-VTH | >= 4.0 | 3.09 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_1 threshold-skew tolerance, rise through A, ss 25 C 0.40 V: fail point / sigma-VTH | >= 4.0 | 3.44 | make figures CELLS=lasso__dls_buf_1 |
| lasso__dls_buf_2 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 2.13 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_2 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.85 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_2 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 4.33 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_2 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 4.61 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_2 threshold-skew tolerance, rise through A, tt 25 C 0.40 V: fail point / sigma-VTH | >= 4.0 | 3.40 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_2 threshold-skew tolerance, rise through A, ss 25 C 0.40 V: fail point / sigma-VTH | >= 4.0 | 2.43 | make figures CELLS=lasso__dls_buf_2 |
| lasso__dls_buf_4 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 2.29 | make figures CELLS=lasso__dls_buf_4 |
| lasso__dls_buf_4 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.35 | make figures CELLS=lasso__dls_buf_4 |
| lasso__dls_buf_4 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 3.82 | make figures CELLS=lasso__dls_buf_4 |
| lasso__dls_buf_4 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 3.46 | make figures CELLS=lasso__dls_buf_4 |
| lasso__dls_buf_8 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 1.98 | make figures CELLS=lasso__dls_buf_8 |
| lasso__dls_buf_8 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.16 | make figures CELLS=lasso__dls_buf_8 |
| lasso__dls_buf_8 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 3.04 | make figures CELLS=lasso__dls_buf_8 |
| lasso__dls_buf_8 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 3.09 | make figures CELLS=lasso__dls_buf_8 |
| lasso__dls_clkbuf_2 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 1.63 | make figures CELLS=lasso__dls_clkbuf_2 |
| lasso__dls_clkbuf_2 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.63 | make figures CELLS=lasso__dls_clkbuf_2 |
| lasso__dls_clkbuf_2 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 3.52 | make figures CELLS=lasso__dls_clkbuf_2 |
| lasso__dls_clkbuf_2 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 3.53 | make figures CELLS=lasso__dls_clkbuf_2 |
| lasso__dls_clkbuf_4 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 1.75 | make figures CELLS=lasso__dls_clkbuf_4 |
| lasso__dls_clkbuf_4 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.38 | make figures CELLS=lasso__dls_clkbuf_4 |
| lasso__dls_clkbuf_4 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 3.23 | make figures CELLS=lasso__dls_clkbuf_4 |
| lasso__dls_clkbuf_4 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 3.18 | make figures CELLS=lasso__dls_clkbuf_4 |
| lasso__dls_clkbuf_8 leakage / two-stack hvt buffer, A=0, tt 25 C 0.40 V | <= 1.00 | 1.58 | make figures CELLS=lasso__dls_clkbuf_8 |
| lasso__dls_clkbuf_8 leakage / two-stack hvt buffer, A=1, tt 25 C 0.40 V | <= 1.00 | 1.42 | make figures CELLS=lasso__dls_clkbuf_8 |
| lasso__dls_clkbuf_8 leakage / two-stack hvt buffer, A=0, ss 25 C 0.40 V | <= 1.00 | 2.66 | make figures CELLS=lasso__dls_clkbuf_8 |
| lasso__dls_clkbuf_8 leakage / two-stack hvt buffer, A=1, ss 25 C 0.40 V | <= 1.00 | 3.23 | make figures CELLS=lasso__dls_clkbuf_8 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=0,B=0, tt 25 C 0.40 V | <= 1.00 | 2.33 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=1,B=0, tt 25 C 0.40 V | <= 1.00 | 1.95 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=0,B=1, tt 25 C 0.40 V | <= 1.00 | 1.16 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=1,B=1, tt 25 C 0.40 V | <= 1.00 | 2.65 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=0,B=0, ss 25 C 0.40 V | <= 1.00 | 6.82 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=1,B=0, ss 25 C 0.40 V | <= 1.00 | 6.80 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=0,B=1, ss 25 C 0.40 V | <= 1.00 | 1.63 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_1 leakage / two-stack hvt NAND2, A=1,B=1, ss 25 C 0.40 V | <= 1.00 | 3.96 | make figures CELLS=lasso__dls_nand2_1 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=0,B=0, tt 25 C 0.40 V | <= 1.00 | 1.63 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=1,B=0, tt 25 C 0.40 V | <= 1.00 | 1.33 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=1,B=1, tt 25 C 0.40 V | <= 1.00 | 1.99 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=0,B=0, ss 25 C 0.40 V | <= 1.00 | 4.47 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=1,B=0, ss 25 C 0.40 V | <= 1.00 | 4.08 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=0,B=1, ss 25 C 0.40 V | <= 1.00 | 1.18 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nand2_2 leakage / two-stack hvt NAND2, A=1,B=1, ss 25 C 0.40 V | <= 1.00 | 2.59 | make figures CELLS=lasso__dls_nand2_2 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=0,B=0, tt 25 C 0.40 V | <= 1.00 | 1.09 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=1,B=0, tt 25 C 0.40 V | <= 1.00 | 1.91 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=0,B=1, tt 25 C 0.40 V | <= 1.00 | 5.16 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=1,B=1, tt 25 C 0.40 V | <= 1.00 | 4.98 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=0,B=0, ss 25 C 0.40 V | <= 1.00 | 3.57 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=1,B=0, ss 25 C 0.40 V | <= 1.00 | 1.89 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=0,B=1, ss 25 C 0.40 V | <= 1.00 | 8.18 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_1 leakage / two-stack hvt NOR2, A=1,B=1, ss 25 C 0.40 V | <= 1.00 | 8.53 | make figures CELLS=lasso__dls_nor2_1 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=1,B=0, tt 25 C 0.40 V | <= 1.00 | 1.41 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=0,B=1, tt 25 C 0.40 V | <= 1.00 | 3.65 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=1,B=1, tt 25 C 0.40 V | <= 1.00 | 3.53 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=0,B=0, ss 25 C 0.40 V | <= 1.00 | 2.36 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=1,B=0, ss 25 C 0.40 V | <= 1.00 | 1.38 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=0,B=1, ss 25 C 0.40 V | <= 1.00 | 5.02 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__dls_nor2_2 leakage / two-stack hvt NOR2, A=1,B=1, ss 25 C 0.40 V | <= 1.00 | 5.63 | make figures CELLS=lasso__dls_nor2_2 |
| lasso__inv_1 energy per transition at 50 fF / sky130_fd_sc_hd__inv_1, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.29 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=0, tt 25 C 1.80 V | <= 1.00 | 1.0002 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=1, tt 25 C 1.80 V | <= 1.00 | 221.42 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 energy per transition at 50 fF / sky130_fd_sc_hd__inv_1, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.29 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=0, ss 25 C 1.80 V | <= 1.00 | 1.0010 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=1, ss 25 C 1.80 V | <= 1.00 | 19.85 | make figures CELLS=lasso__inv_1 |
| lasso__inv_2 energy per transition at 50 fF / sky130_fd_sc_hd__inv_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.29 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 leakage / sky130_fd_sc_hd__inv_2, A=1, tt 25 C 1.80 V | <= 1.00 | 221.50 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 area / sky130_fd_sc_hd__inv_2 | <= 1.50 | 2.00 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 energy per transition at 50 fF / sky130_fd_sc_hd__inv_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.30 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 leakage / sky130_fd_sc_hd__inv_2, A=0, ss 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 leakage / sky130_fd_sc_hd__inv_2, A=1, ss 25 C 1.80 V | <= 1.00 | 19.86 | make figures CELLS=lasso__inv_2 |
| lasso__inv_4 energy per transition at 50 fF / sky130_fd_sc_hd__inv_4, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.22 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 leakage / sky130_fd_sc_hd__inv_4, A=1, tt 25 C 1.80 V | <= 1.00 | 221.51 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 area / sky130_fd_sc_hd__inv_4 | <= 1.50 | 1.80 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 energy per transition at 50 fF / sky130_fd_sc_hd__inv_4, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.23 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 leakage / sky130_fd_sc_hd__inv_4, A=0, ss 25 C 1.80 V | <= 1.00 | 1.06 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 leakage / sky130_fd_sc_hd__inv_4, A=1, ss 25 C 1.80 V | <= 1.00 | 19.86 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 A-to-gate resistance / sky130_fd_sc_hd__inv_4, mean over its gates | <= 1.00 | 1.04 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 A-to-gate resistance / sky130_fd_sc_hd__inv_4, max over its gates | <= 1.00 | 1.14 | make figures CELLS=lasso__inv_4 |
| lasso__inv_8 energy per transition at 50 fF / sky130_fd_sc_hd__inv_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.14 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 leakage / sky130_fd_sc_hd__inv_8, A=1, tt 25 C 1.80 V | <= 1.00 | 221.50 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 area / sky130_fd_sc_hd__inv_8 | <= 1.50 | 1.67 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 energy per transition at 50 fF / sky130_fd_sc_hd__inv_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.15 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 leakage / sky130_fd_sc_hd__inv_8, A=0, ss 25 C 1.80 V | <= 1.00 | 1.11 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 leakage / sky130_fd_sc_hd__inv_8, A=1, ss 25 C 1.80 V | <= 1.00 | 19.86 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 A-to-gate resistance / sky130_fd_sc_hd__inv_8, mean over its gates | <= 1.00 | 1.04 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 A-to-gate resistance / sky130_fd_sc_hd__inv_8, max over its gates | <= 1.00 | 1.18 | make figures CELLS=lasso__inv_8 |
| lasso__inv_16 energy per transition at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.13 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 leakage / sky130_fd_sc_hd__inv_16, A=1, tt 25 C 1.80 V | <= 1.00 | 221.50 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 area / sky130_fd_sc_hd__inv_16 | <= 1.50 | 1.69 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 energy per transition at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.13 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 leakage / sky130_fd_sc_hd__inv_16, A=1, ss 25 C 1.80 V | <= 1.00 | 19.86 | make figures CELLS=lasso__inv_16 |
| lasso__buf_2 energy per transition at 50 fF / sky130_fd_sc_hd__buf_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.23 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 area / sky130_fd_sc_hd__buf_2 | <= 1.50 | 2.25 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 energy per transition at 50 fF / sky130_fd_sc_hd__buf_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.22 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 leakage / sky130_fd_sc_hd__buf_2, A=0, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__buf_2 |
| lasso__buf_8 delay at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.23 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 energy per transition at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 area / sky130_fd_sc_hd__buf_8 | <= 1.50 | 1.63 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 delay at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.26 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 energy per transition at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 leakage / sky130_fd_sc_hd__buf_8, A=0, ss 25 C 1.80 V | <= 1.00 | 1.0017 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 A-to-gate resistance / sky130_fd_sc_hd__buf_8, mean over its gates | <= 1.00 | 1.07 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 A-to-gate resistance / sky130_fd_sc_hd__buf_8, max over its gates | <= 1.00 | 1.04 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 X-to-gate resistance / sky130_fd_sc_hd__buf_8, mean over its gates | <= 1.00 | 1.01 | make figures CELLS=lasso__buf_8 |
| lasso__buf_16 delay at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.30 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 energy per transition at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.04 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 area / sky130_fd_sc_hd__buf_16 | <= 1.50 | 1.64 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 delay at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.33 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 energy per transition at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.04 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 leakage / sky130_fd_sc_hd__buf_16, A=0, ss 25 C 1.80 V | <= 1.00 | 1.0018 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 A-to-gate resistance / sky130_fd_sc_hd__buf_16, max over its gates | <= 1.00 | 1.0025 | make figures CELLS=lasso__buf_16 |
| lasso__clkbuf_4 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_4, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.30 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 area / sky130_fd_sc_hd__clkbuf_4 | <= 1.50 | 2.00 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_4, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.30 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 leakage / sky130_fd_sc_hd__clkbuf_4, A=0, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 leakage / sky130_fd_sc_hd__clkbuf_4, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_16 delay at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.27 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 area / sky130_fd_sc_hd__clkbuf_16 | <= 1.50 | 1.80 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 delay at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.27 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 leakage / sky130_fd_sc_hd__clkbuf_16, A=0, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 leakage / sky130_fd_sc_hd__clkbuf_16, A=1, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__clkbuf_16 |
| lasso__nand2_1 energy per transition at 50 fF from A (B=1) / sky130_fd_sc_hd__nand2_1, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.43 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 area / sky130_fd_sc_hd__nand2_1 | <= 1.50 | 2.00 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 energy per transition at 50 fF from A (B=1) / sky130_fd_sc_hd__nand2_1, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.43 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 leakage / sky130_fd_sc_hd__nand2_1, A=1 B=0, ss 25 C 1.80 V | <= 1.00 | 1.48 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 leakage / sky130_fd_sc_hd__nand2_1, A=1 B=1, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 B-to-gate resistance / sky130_fd_sc_hd__nand2_1, mean over its gates | <= 1.00 | 1.11 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_1 B-to-gate resistance / sky130_fd_sc_hd__nand2_1, max over its gates | <= 1.00 | 1.22 | make figures CELLS=lasso__nand2_1 |
| lasso__nand2_2 energy per transition at 50 fF from A (B=1) / sky130_fd_sc_hd__nand2_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.69 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 leakage / sky130_fd_sc_hd__nand2_2, A=1 B=0, tt 25 C 1.80 V | <= 1.00 | 1.26 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 area / sky130_fd_sc_hd__nand2_2 | <= 1.50 | 1.80 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 energy per transition at 50 fF from A (B=1) / sky130_fd_sc_hd__nand2_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.71 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 leakage / sky130_fd_sc_hd__nand2_2, A=0 B=0, ss 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 leakage / sky130_fd_sc_hd__nand2_2, A=1 B=0, ss 25 C 1.80 V | <= 1.00 | 1.37 | make figures CELLS=lasso__nand2_2 |
| lasso__nand2_2 leakage / sky130_fd_sc_hd__nand2_2, A=1 B=1, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__nand2_2 |
| lasso__nor2_1 energy per transition at 50 fF from A (B=0) / sky130_fd_sc_hd__nor2_1, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 2.66 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 energy per transition at 50 fF from B (A=0) / sky130_fd_sc_hd__nor2_1, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 2.12 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=0 B=1, tt 25 C 1.80 V | <= 1.00 | 2.87 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=1 B=0, tt 25 C 1.80 V | <= 1.00 | 2.83 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=1 B=1, tt 25 C 1.80 V | <= 1.00 | 2.87 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 area / sky130_fd_sc_hd__nor2_1 | <= 1.50 | 4.00 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 energy per transition at 50 fF from A (B=0) / sky130_fd_sc_hd__nor2_1, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 2.50 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 energy per transition at 50 fF from B (A=0) / sky130_fd_sc_hd__nor2_1, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.96 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=0 B=1, ss 25 C 1.80 V | <= 1.00 | 3.01 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=1 B=0, ss 25 C 1.80 V | <= 1.00 | 3.02 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_1 leakage / sky130_fd_sc_hd__nor2_1, A=1 B=1, ss 25 C 1.80 V | <= 1.00 | 3.01 | make figures CELLS=lasso__nor2_1 |
| lasso__nor2_2 energy per transition at 50 fF from A (B=0) / sky130_fd_sc_hd__nor2_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 2.63 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 energy per transition at 50 fF from B (A=0) / sky130_fd_sc_hd__nor2_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 2.12 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=0 B=1, tt 25 C 1.80 V | <= 1.00 | 2.84 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=1 B=0, tt 25 C 1.80 V | <= 1.00 | 2.80 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=1 B=1, tt 25 C 1.80 V | <= 1.00 | 2.84 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 area / sky130_fd_sc_hd__nor2_2 | <= 1.50 | 4.20 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 energy per transition at 50 fF from A (B=0) / sky130_fd_sc_hd__nor2_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 2.59 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 energy per transition at 50 fF from B (A=0) / sky130_fd_sc_hd__nor2_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 2.10 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=0 B=1, ss 25 C 1.80 V | <= 1.00 | 3.02 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=1 B=0, ss 25 C 1.80 V | <= 1.00 | 3.02 | make figures CELLS=lasso__nor2_2 |
| lasso__nor2_2 leakage / sky130_fd_sc_hd__nor2_2, A=1 B=1, ss 25 C 1.80 V | <= 1.00 | 3.02 | make figures CELLS=lasso__nor2_2 |
| next release, DLS: lasso__dls_dfrtp_1 | built | not built: no macro lasso__dls_dfrtp_1 in the LEF | make test CELLS=lasso__dls_dfrtp_1 |
| next release: make mep fits leakage to aV^b on an extracted DLS ring and reports b/2 | built | not built: no make target mep; no PASS of mep | make mep |
| corners: the DLS library at ss, -5 C (make corners stops on dls_nand2_1 there, its levels moved by the solver's floor) | built | not built: no PASS of char_ss_n05C for lasso__dls_nand2_1 | make corners |
