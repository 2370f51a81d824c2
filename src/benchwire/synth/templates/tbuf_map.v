// benchwire: techmap of yosys's tri-state buffer $$_TBUF_ (Y = A while E is 1, else z) onto the
// library's three-state buffer ${cell}, whose ${output} copies ${data} while ${enable_b} is 0 and is
// high impedance while it is 1: ${enable_b} = !E, through a $$_NOT_ that abc maps onto the
// library's inverter.
// Placeholders: cell data enable_b output
module \$$_TBUF_ (A, E, Y);
  input A, E;
  output Y;
  wire enable_b;
  \$$_NOT_ enable_inv (.A(E), .Y(enable_b));
  ${cell} _TECHMAP_REPLACE_ (.${data}(A), .${enable_b}(enable_b), .${output}(Y));
endmodule
