# Figures not yet met

Goals that a measurement misses, one row each, written by `make figures` (sim/figures.tcl)
from the benches of the run.  CI prints the run's list and checks that it names the same
figures as the committed one (`figures_current`).  No release is tagged while a row stands.

| figure | goal | measured | command |
| --- | --- | --- | --- |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.73 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 4.03 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 5.34 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_1 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 6.10 | make figures CELLS=lasso__dls_inv_1 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.30 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.96 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 3.63 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_2 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 4.02 | make figures CELLS=lasso__dls_inv_2 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.15 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.68 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 2.71 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_4 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 2.53 | make figures CELLS=lasso__dls_inv_4 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=0, tt 25 C 0.40 V | <= 1.00 | 1.13 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=1, tt 25 C 0.40 V | <= 1.00 | 2.71 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=0, ss 25 C 0.40 V | <= 1.00 | 3.67 | make figures CELLS=lasso__dls_inv_8 |
| lasso__dls_inv_8 leakage / two-stack hvt inverter, A=1, ss 25 C 0.40 V | <= 1.00 | 3.72 | make figures CELLS=lasso__dls_inv_8 |
| lasso__inv_1 energy per transition at 50 fF / sky130_fd_sc_hd__inv_1, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.25 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=0, tt 25 C 1.80 V | <= 1.00 | 1.0003 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 energy per transition at 50 fF / sky130_fd_sc_hd__inv_1, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.25 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=0, ss 25 C 1.80 V | <= 1.00 | 1.0009 | make figures CELLS=lasso__inv_1 |
| lasso__inv_1 leakage / sky130_fd_sc_hd__inv_1, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__inv_1 |
| lasso__inv_2 energy per transition at 50 fF / sky130_fd_sc_hd__inv_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.22 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 area / sky130_fd_sc_hd__inv_2 | <= 1.50 | 2.00 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 energy per transition at 50 fF / sky130_fd_sc_hd__inv_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.22 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 leakage / sky130_fd_sc_hd__inv_2, A=0, ss 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__inv_2 |
| lasso__inv_2 leakage / sky130_fd_sc_hd__inv_2, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__inv_2 |
| lasso__inv_4 energy per transition at 50 fF / sky130_fd_sc_hd__inv_4, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.16 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 area / sky130_fd_sc_hd__inv_4 | <= 1.50 | 1.80 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 energy per transition at 50 fF / sky130_fd_sc_hd__inv_4, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.16 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 leakage / sky130_fd_sc_hd__inv_4, A=0, ss 25 C 1.80 V | <= 1.00 | 1.06 | make figures CELLS=lasso__inv_4 |
| lasso__inv_4 leakage / sky130_fd_sc_hd__inv_4, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__inv_4 |
| lasso__inv_8 delay at 50 fF / sky130_fd_sc_hd__inv_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.0013 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 energy per transition at 50 fF / sky130_fd_sc_hd__inv_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.11 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 area / sky130_fd_sc_hd__inv_8 | <= 1.50 | 1.67 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 energy per transition at 50 fF / sky130_fd_sc_hd__inv_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.12 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 leakage / sky130_fd_sc_hd__inv_8, A=0, ss 25 C 1.80 V | <= 1.00 | 1.05 | make figures CELLS=lasso__inv_8 |
| lasso__inv_8 leakage / sky130_fd_sc_hd__inv_8, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__inv_8 |
| lasso__inv_16 delay at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.52 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 energy per transition at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.14 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 leakage / sky130_fd_sc_hd__inv_16, A=0, tt 25 C 1.80 V | <= 1.00 | 1.0015 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 area / sky130_fd_sc_hd__inv_16 | <= 1.50 | 1.69 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 delay at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.45 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 energy per transition at 50 fF / sky130_fd_sc_hd__inv_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.14 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 leakage / sky130_fd_sc_hd__inv_16, A=0, ss 25 C 1.80 V | <= 1.00 | 1.0012 | make figures CELLS=lasso__inv_16 |
| lasso__inv_16 leakage / sky130_fd_sc_hd__inv_16, A=1, ss 25 C 1.80 V | <= 1.00 | 1.02 | make figures CELLS=lasso__inv_16 |
| lasso__buf_2 energy per transition at 50 fF / sky130_fd_sc_hd__buf_2, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.56 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 area / sky130_fd_sc_hd__buf_2 | <= 1.50 | 2.25 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 energy per transition at 50 fF / sky130_fd_sc_hd__buf_2, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.55 | make figures CELLS=lasso__buf_2 |
| lasso__buf_2 leakage / sky130_fd_sc_hd__buf_2, A=0, ss 25 C 1.80 V | <= 1.00 | 1.04 | make figures CELLS=lasso__buf_2 |
| lasso__buf_8 delay at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.18 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 energy per transition at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.28 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 area / sky130_fd_sc_hd__buf_8 | <= 1.50 | 1.63 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 delay at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.15 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 energy per transition at 50 fF / sky130_fd_sc_hd__buf_8, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.27 | make figures CELLS=lasso__buf_8 |
| lasso__buf_8 leakage / sky130_fd_sc_hd__buf_8, A=0, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__buf_8 |
| lasso__buf_16 delay at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.42 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 energy per transition at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.25 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 area / sky130_fd_sc_hd__buf_16 | <= 1.50 | 1.64 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 delay at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.38 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 energy per transition at 50 fF / sky130_fd_sc_hd__buf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.24 | make figures CELLS=lasso__buf_16 |
| lasso__buf_16 leakage / sky130_fd_sc_hd__buf_16, A=0, ss 25 C 1.80 V | <= 1.00 | 1.01 | make figures CELLS=lasso__buf_16 |
| lasso__clkbuf_4 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_4, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.76 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 leakage / sky130_fd_sc_hd__clkbuf_4, A=1, tt 25 C 1.80 V | <= 1.00 | 1.93 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 area / sky130_fd_sc_hd__clkbuf_4 | <= 1.50 | 2.25 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_4, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.76 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 leakage / sky130_fd_sc_hd__clkbuf_4, A=0, ss 25 C 1.80 V | <= 1.00 | 1.04 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_4 leakage / sky130_fd_sc_hd__clkbuf_4, A=1, ss 25 C 1.80 V | <= 1.00 | 2.16 | make figures CELLS=lasso__clkbuf_4 |
| lasso__clkbuf_16 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, tt 25 C 1.80 V | <= 1.00 | 1.71 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 leakage / sky130_fd_sc_hd__clkbuf_16, A=1, tt 25 C 1.80 V | <= 1.00 | 1.93 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 area / sky130_fd_sc_hd__clkbuf_16 | <= 1.50 | 2.10 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 energy per transition at 50 fF / sky130_fd_sc_hd__clkbuf_16, mean of rise and fall, ss 25 C 1.80 V | <= 1.00 | 1.72 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 leakage / sky130_fd_sc_hd__clkbuf_16, A=0, ss 25 C 1.80 V | <= 1.00 | 1.04 | make figures CELLS=lasso__clkbuf_16 |
| lasso__clkbuf_16 leakage / sky130_fd_sc_hd__clkbuf_16, A=1, ss 25 C 1.80 V | <= 1.00 | 2.16 | make figures CELLS=lasso__clkbuf_16 |
