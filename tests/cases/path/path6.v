// benchwire: 6-stage path path_in -> path_out with fanout loads of bw_inv_1 (written by benchwire.path.chain)
module path6 (path_in, path_out);
  input path_in;
  output path_out;
  wire n1, n2, n3, n4, n5;
  wire l1_0_y, l2_0_y, l2_1_y, l3_0_y, l4_0_y, l4_1_y, l5_0_y;
  bw_inv_1 x0 (.A(path_in), .Y(n1));
  bw_nand2_1 x1 (.A(n1), .B(1'b1), .Y(n2));
  bw_nor2_1 x2 (.A(n2), .B(1'b0), .Y(n3));
  bw_inv_4 x3 (.A(n3), .Y(n4));
  bw_buf_1 x4 (.A(n4), .X(n5));
  bw_inv_2 x5 (.A(n5), .Y(path_out));
  bw_inv_1 l1_0 (.A(n1), .Y(l1_0_y));
  bw_inv_1 l2_0 (.A(n2), .Y(l2_0_y));
  bw_inv_1 l2_1 (.A(n2), .Y(l2_1_y));
  bw_inv_1 l3_0 (.A(n3), .Y(l3_0_y));
  bw_inv_1 l4_0 (.A(n4), .Y(l4_0_y));
  bw_inv_1 l4_1 (.A(n4), .Y(l4_1_y));
  bw_inv_1 l5_0 (.A(n5), .Y(l5_0_y));
endmodule
