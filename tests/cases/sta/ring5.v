// 5-stage closed ring of bw_inv_1 (written by benchwire)
module ring5 ();
  wire n0, n1, n2, n3, n4;
  bw_inv_1 x0 (.A(n0), .Y(n1));
  bw_inv_1 x1 (.A(n1), .Y(n2));
  bw_inv_1 x2 (.A(n2), .Y(n3));
  bw_inv_1 x3 (.A(n3), .Y(n4));
  bw_inv_1 x4 (.A(n4), .Y(n0));
endmodule
