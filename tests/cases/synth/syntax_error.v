// benchwire test: a Verilog syntax error; yosys prints ERROR.
module syntax_error (a, y);
  input a
  output y;
endmodule
