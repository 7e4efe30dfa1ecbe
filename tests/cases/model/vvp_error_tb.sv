// Testbench that vvp faults at run time and still exits with 0
module vvp_error_tb;
  string name = "params";
  initial begin
    case (name)
      "params": $display("matched");
      default: $display("no match");
    endcase
    $finish;
  end
endmodule
