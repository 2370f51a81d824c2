// benchwire: yosys's tri-state buffer as one of its two parts, for the proof of a three-state
// cell's logic (benchwire.synth.functions): its data (Y = A) or, with -D BW_ENABLE, its enable
// (Y = EN). A cell read by read_liberty is one $$tribuf(A = function, EN = !three_state).
// Placeholders: none
module \$$tribuf (A, EN, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A;
  input EN;
  output [WIDTH-1:0] Y;
`ifdef BW_ENABLE
  assign Y = {WIDTH{EN}};
`else
  assign Y = A;
`endif
endmodule

module \$$_TBUF_ (A, E, Y);
  input A, E;
  output Y;
`ifdef BW_ENABLE
  assign Y = E;
`else
  assign Y = A;
`endif
endmodule
