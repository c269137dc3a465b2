// A chain of DLS cells for the sta_read check; each input of the
// two-input gates is on a path from `in` (sta_read times one through each).
module dls_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  lasso__dls_inv_1 u1 (.A(in), .Y(n1));
  lasso__dls_buf_2 u2 (.A(n1), .Y(n2));
  lasso__dls_nand2_1 u5 (.A(n1), .B(n2), .Y(n4));
  lasso__dls_nor2_1 u6 (.A(n4), .B(n2), .Y(n5));
  lasso__dls_clkbuf_4 u3 (.A(n5), .Y(n3));
  lasso__dls_inv_8 u4 (.A(n3), .Y(out));
endmodule
