// benchwire: two tri-state drivers on one bus and a 2:1 multiplexer. Yosys maps the drivers
// (tribuf, then a techmap) onto the library's three-state buffer and leaves the multiplexer to
// abc -liberty (see benchwire.synth.tristate).
module tribus (a, b, en_a, en_b, d0, d1, s, bus, y);
  input a, b, en_a, en_b, d0, d1, s;
  output bus;
  output y;
  assign bus = en_a ? a : 1'bz;
  assign bus = en_b ? b : 1'bz;
  assign y = s ? d1 : d0;
endmodule
