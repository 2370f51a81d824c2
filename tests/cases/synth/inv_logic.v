// benchwire: small design that needs only inversion (test copy).
module inv_logic (a, b, c, y, z, w);
  input a, b, c;
  output y, z, w;
  wire t;
  assign y = ~a;
  assign t = ~(~b);
  assign z = ~t;
  assign w = ~(~(~c));
endmodule
