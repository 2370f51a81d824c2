// benchwire: techmap rule, yosys inverter -> library inverter.
// Placeholders: cell in_pin out_pin
module \$$_NOT_ (A, Y);
  input A;
  output Y;
  ${cell} _TECHMAP_REPLACE_ (.${in_pin}(A), .${out_pin}(Y));
endmodule
