// Critical-path replica, DLS family at 0.40 V (block_dls).
// clk feeds an explicit clock tree of our clock buffers (8 -> 2x4 -> 4x2);
// each leaf launches a delay line whose end is an output, captured outside
// the block by the same clock (its output delay in flow/constraints.tcl).  Together
// the tree and the lines use every DLS row cell; line 0 is the long one.
// A two-input gate's side input B is held where A controls the output (a
// nand's at 1, a nor's at 0), as in block_cmos.  Every port q is driven
// by a buffer of two fingers or more: with the two-input gates in line 0
// the flow placed q3's port 43 um from line 3's dls_buf_1, whose edge at ss
// then took 577 ms, past the 475 ms limit (dls_buf_1 drives a5 in line 0).
// `held` is a line whose input is a constant, as a replica's side input
// is held to sensitize the path: the flow ties it with a tie cell.
// f0..f3 cross the block (inputs pinned left, g0..g3 right): each input
// net reaches one minimum gate from far away, the long gate-only wire that
// antenna repair must protect with the library's diode.
module block_dls (clk, q0, q1, q2, q3, held, f0, f1, f2, f3, g0, g1, g2, g3);
  input clk, f0, f1, f2, f3;
  output q0, q1, q2, q3, held, g0, g1, g2, g3;
  wire h0, h1, h2, h3;
  wire ck0, ck1a, ck1b, ck2a, ck2b, ck2c, ck2d;
  wire a1, a2, a3, a4, a5, b1, b2, c1, c2;

  lasso__dls_clkbuf_8 ctr  (.A(clk),  .Y(ck0));
  lasso__dls_clkbuf_4 ct1a (.A(ck0),  .Y(ck1a));
  lasso__dls_clkbuf_4 ct1b (.A(ck0),  .Y(ck1b));
  lasso__dls_clkbuf_2 ct2a (.A(ck1a), .Y(ck2a));
  lasso__dls_clkbuf_2 ct2b (.A(ck1a), .Y(ck2b));
  lasso__dls_clkbuf_2 ct2c (.A(ck1b), .Y(ck2c));
  lasso__dls_clkbuf_2 ct2d (.A(ck1b), .Y(ck2d));

  lasso__dls_inv_1   l0a (.A(ck2a), .Y(a1));
  lasso__dls_nand2_1 l0b (.A(a1), .B(1'b1), .Y(a2));
  lasso__dls_inv_2   l0c (.A(a2),   .Y(a3));
  lasso__dls_nor2_1  l0d (.A(a3), .B(1'b0), .Y(a4));
  lasso__dls_buf_1 l0e (.A(a4),   .Y(a5));
  lasso__dls_buf_2 l0f (.A(a5),   .Y(q0));

  lasso__dls_inv_4 l1a (.A(ck2b), .Y(b1));
  lasso__dls_nand2_2 l1b (.A(b1), .B(1'b1), .Y(b2));
  lasso__dls_buf_4 l1c (.A(b2),   .Y(q1));

  lasso__dls_inv_8 l2a (.A(ck2c), .Y(c1));
  lasso__dls_nor2_2 l2b (.A(c1), .B(1'b0), .Y(c2));
  lasso__dls_buf_8 l2c (.A(c2),   .Y(q2));

  lasso__dls_buf_2 l3a (.A(ck2d), .Y(q3));

  lasso__dls_inv_1 lh  (.A(1'b0), .Y(held));

  lasso__dls_inv_1 fa0 (.A(f0), .Y(h0));
  lasso__dls_buf_8 fb0 (.A(h0), .Y(g0));
  lasso__dls_inv_1 fa1 (.A(f1), .Y(h1));
  lasso__dls_buf_8 fb1 (.A(h1), .Y(g1));
  lasso__dls_inv_1 fa2 (.A(f2), .Y(h2));
  lasso__dls_buf_8 fb2 (.A(h2), .Y(g2));
  lasso__dls_inv_1 fa3 (.A(f3), .Y(h3));
  lasso__dls_buf_8 fb3 (.A(h3), .Y(g3));
endmodule
