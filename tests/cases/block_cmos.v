// Critical-path replica, CMOS family at 1.80 V (block_cmos).
// clk feeds an explicit clock tree of our clock buffers (16 -> 4x4); each
// leaf launches a delay line whose end is an output, captured outside the
// block by the same clock (its output delay in flow/constraints.tcl).  Together the
// tree and the lines use every CMOS row cell; line 0 is the long one.  Each
// line ends in a buffer: OpenROAD 26Q2's clock_tree_synthesis crashes
// (SIGSEGV in TritonCTS::separateMacroRegSinks) on a clock-network inverter
// driving an output port, with the kit's cells as with ours.
// A two-input gate's side input B is held where A controls the output (a
// nand's at 1, a nor's at 0), as a replica sensitizes its path; fed from
// the line as well it made a net of two clock sinks, on which CTS built a
// tree of its own.  `held` is a line whose input is a constant.  The flow
// ties constants with tie cells.
module block_cmos (clk, q0, q1, q2, q3, held);
  input clk;
  output q0, q1, q2, q3, held;
  wire ck0, ck1a, ck1b, ck1c, ck1d;
  wire a1, a2, a3, a4, b1, b2, c1, c2, d1, d2;

  lasso__clkbuf_16 ctr  (.A(clk), .Y(ck0));
  lasso__clkbuf_4  ct1a (.A(ck0), .Y(ck1a));
  lasso__clkbuf_4  ct1b (.A(ck0), .Y(ck1b));
  lasso__clkbuf_4  ct1c (.A(ck0), .Y(ck1c));
  lasso__clkbuf_4  ct1d (.A(ck0), .Y(ck1d));

  lasso__inv_1   l0a (.A(ck1a), .Y(a1));
  lasso__nand2_1 l0b (.A(a1), .B(1'b1), .Y(a2));
  lasso__inv_2   l0c (.A(a2),   .Y(a3));
  lasso__nor2_1  l0d (.A(a3), .B(1'b0), .Y(a4));
  lasso__buf_2   l0e (.A(a4),   .Y(q0));

  lasso__inv_4   l1a (.A(ck1b), .Y(b1));
  lasso__nand2_2 l1b (.A(b1), .B(1'b1), .Y(b2));
  lasso__buf_8   l1c (.A(b2),   .Y(q1));

  lasso__inv_8   l2a (.A(ck1c), .Y(c1));
  lasso__nor2_2  l2b (.A(c1), .B(1'b0), .Y(c2));
  lasso__buf_16  l2c (.A(c2),   .Y(q2));

  lasso__inv_16 l3a (.A(ck1d), .Y(d1));
  lasso__inv_16 l3b (.A(d1),   .Y(d2));
  lasso__buf_2  l3c (.A(d2),   .Y(q3));

  lasso__inv_1  lh  (.A(1'b1), .Y(held));
endmodule
