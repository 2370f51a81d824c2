// 5-stage ring of bw_inv_1, opened at ring_out -> ring_in (written by benchwire)
module ring5_open (ring_in, ring_out);
  input ring_in;
  output ring_out;
  wire n1, n2, n3, n4;
  wire load_y;
  bw_inv_1 x0 (.A(ring_in), .Y(n1));
  bw_inv_1 x1 (.A(n1), .Y(n2));
  bw_inv_1 x2 (.A(n2), .Y(n3));
  bw_inv_1 x3 (.A(n3), .Y(n4));
  bw_inv_1 x4 (.A(n4), .Y(ring_out));
  bw_inv_1 xload (.A(ring_out), .Y(load_y));
endmodule
