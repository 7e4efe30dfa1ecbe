// Testbench that does not compile
module broken_tb;
  wire [3:0] value;
  assign value = missing_signal +;
endmodule
