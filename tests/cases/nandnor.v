module nandnor (input a, b, c, d, e, output y_nand, y_nor, y_aoi, y_oai, s0, s1, co);
  assign y_nand = ~(a & b);
  assign y_nor = ~(c | d);
  assign y_aoi = ~((a & b) | (c & d));
  assign y_oai = ~((a | b) & (c | e));
  // a two-bit adder, {b, a} + {d, c} + e, its sums in and-or form
  wire p0 = (a & ~c) | (~a & c);
  wire c1 = (a & c) | (e & p0);
  wire p1 = (b & ~d) | (~b & d);
  assign s0 = (p0 & ~e) | (~p0 & e);
  assign s1 = (p1 & ~c1) | (~p1 & c1);
  assign co = (b & d) | (c1 & p1);
endmodule
