// A source that does not compile
module garbled (input logic clk;
    assign = clk
endmodule
