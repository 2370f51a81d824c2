// benchwire test: a design that needs an AND; the inverter-only library cannot map it.
module needs_and (a, b, y);
  input a, b;
  output y;
  assign y = a & b;
endmodule
