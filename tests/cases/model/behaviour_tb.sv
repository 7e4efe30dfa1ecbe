// Directed cases of the macro model
`timescale 1ns/1fs

module behaviour_tb;

  logic        clk = 0, ce = 0, we = 0, pd = 0;
  logic [3:0]  address = 0;
  logic [15:0] data = 0;
  wire  [15:0] q;

  zam_sram16x16 dut (
    .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .PD(pd), .Q(q));

  localparam realtime SETUP = 2.0;
  localparam realtime PERIOD = 20.0;
  localparam realtime PD_DELAY = 0.3;
  localparam realtime STEP = 0.001;
  localparam logic [15:0] UNKNOWN = 16'hxxxx;

  string   case_name;
  int      failures = 0;
  realtime edge_at, pd_fell_at;

  task automatic check(input logic [15:0] want, input string what);
    if (q !== want) begin
      failures++;
      $display("fail %s at %0.3f ns: Q is %b, expected %b", what, $realtime, q, want);
    end
  endtask

  task automatic check_word(input int word, input logic [15:0] want, input string what);
    if (dut.memory[word] !== want) begin
      failures++;
      $display("fail %s: word %0d is %b, expected %b", what, word, dut.memory[word], want);
    end
  endtask

  task automatic wait_until(input realtime target);
    if (target > $realtime) #(target - $realtime);
  endtask

  // Inputs, then the rising edge SETUP later
  task automatic edge_with(input logic enable, input logic write, input logic [3:0] word, input logic [15:0] value);
    ce = enable;
    we = write;
    address = word;
    data = value;
    #(SETUP);
    clk = 1;
    edge_at = $realtime;
  endtask

  // Rest of the cycle, up to SETUP before the next edge
  task automatic end_cycle();
    wait_until(edge_at + PERIOD / 2);
    clk = 0;
    wait_until(edge_at + PERIOD - SETUP);
  endtask

  task automatic idle_cycle();
    edge_with(0, 0, 0, 0);
    end_cycle();
  endtask

  task automatic write_cycle(input logic [3:0] word, input logic [15:0] value);
    edge_with(1, 1, word, value);
    end_cycle();
  endtask

  // Read with Q checked just before and just after its data arrive
  task automatic read_cycle(input logic [3:0] word, input logic [15:0] earlier, input logic [15:0] later, input string what);
    edge_with(1, 0, word, 0);
    wait_until(edge_at + dut.t_access - STEP);
    check(earlier, {what, ", before the data"});
    wait_until(edge_at + dut.t_access + STEP);
    check(later, {what, ", after the data"});
    end_cycle();
  endtask

  // PD from a flop on CLK, PD_DELAY after the edge
  task automatic power_cycle(input logic level);
    edge_with(0, 0, 0, 0);
    wait_until(edge_at + PD_DELAY);
    pd = level;
    if (level === 1'b0) pd_fell_at = $realtime;
    end_cycle();
  endtask

  // Sleep, wake and the idle first edge, leaving the second edge next
  task automatic sleep_and_wake();
    power_cycle(1);
    idle_cycle();
    power_cycle(0);
    idle_cycle();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "behaviour_tb: give +case=NAME");
    #(PERIOD - SETUP);

    if (case_name == "params") begin
      if (dut.t_access <= 0.0) begin failures++; $display("fail params: t_access %g", dut.t_access); end
      $display("t_access = %0.6f", dut.t_access);
    end else if (case_name == "write_read") begin
      check(UNKNOWN, "Q before any read");
      write_cycle(3, 16'h1234);
      write_cycle(4, 16'hBEEF);
      check(UNKNOWN, "Q after writes only");
      read_cycle(3, UNKNOWN, 16'h1234, "read of word 3");
      read_cycle(4, 16'h1234, 16'hBEEF, "read of word 4");
      write_cycle(4, 16'h0F0F);
      check(16'hBEEF, "Q after a write");
      read_cycle(4, 16'hBEEF, 16'h0F0F, "read of word 4 rewritten");
      read_cycle(9, 16'h0F0F, UNKNOWN, "read of an unwritten word");
    end else if (case_name == "retention") begin
      write_cycle(5, 16'hA5C3);
      write_cycle(6, 16'h3C5A);
      read_cycle(5, UNKNOWN, 16'hA5C3, "read before sleep");
      sleep_and_wake();
      read_cycle(6, UNKNOWN, 16'h3C5A, "read at the second edge after PD falls");
      read_cycle(5, 16'h3C5A, 16'hA5C3, "second read after wake");
    end else if (case_name == "hold_clamp") begin
      write_cycle(2, 16'hFFFF);
      read_cycle(2, UNKNOWN, 16'hFFFF, "read before sleep");
      power_cycle(1);
      check(16'h0000, "Q in power-down");
      idle_cycle();
      check(16'h0000, "Q in power-down, a cycle later");
      edge_with(0, 0, 0, 0);
      wait_until(edge_at + PD_DELAY);
      pd = 0;
      pd_fell_at = $realtime;
      wait_until(pd_fell_at + dut.hold_release_ns - STEP);
      check(16'h0000, "Q just before HOLD falls");
      wait_until(pd_fell_at + dut.hold_release_ns + STEP);
      check(UNKNOWN, "Q just after HOLD falls");
      end_cycle();
      idle_cycle();
      read_cycle(2, UNKNOWN, 16'hFFFF, "first read after wake");
    end else if (case_name == "first_edge_read") begin
      write_cycle(7, 16'h1357);
      sleep_and_wake_early();
      edge_with(1, 0, 7, 0);
      #(STEP);
      check(UNKNOWN, "Q at a read at the first edge after PD falls");
      wait_until(edge_at + dut.t_access + STEP);
      check(UNKNOWN, "Q after the data time of a read at the first edge");
      end_cycle();
      read_cycle(7, UNKNOWN, 16'h1357, "read at the next edge");
    end else if (case_name == "first_edge_write") begin
      write_cycle(7, 16'h1357);
      sleep_and_wake_early();
      write_cycle(7, 16'hFFFF);
      check_word(7, UNKNOWN, "write at the first edge after PD falls");
      read_cycle(7, UNKNOWN, UNKNOWN, "read of the spoiled word");
    end else if (case_name == "sleep_read") begin
      write_cycle(1, 16'h00FF);
      read_cycle(1, UNKNOWN, 16'h00FF, "read before sleep");
      power_cycle(1);
      check(16'h0000, "Q in power-down");
      edge_with(1, 0, 1, 0);
      #(STEP);
      check(UNKNOWN, "Q at a read while PD is high");
      end_cycle();
      idle_cycle();
      power_cycle(0);
      idle_cycle();
      read_cycle(1, UNKNOWN, 16'h00FF, "read after wake");
    end else if (case_name == "sleep_write") begin
      write_cycle(1, 16'h00FF);
      write_cycle(2, 16'hF0F0);
      power_cycle(1);
      write_cycle(1, 16'h1111);
      check_word(1, UNKNOWN, "write while PD is high");
      check_word(2, 16'hF0F0, "the word beside it");
      power_cycle(0);
      idle_cycle();
      read_cycle(2, UNKNOWN, 16'hF0F0, "read of the kept word");
    end else if (case_name == "pd_after_read") begin
      write_cycle(8, 16'hCAFE);
      edge_with(1, 0, 8, 0);
      wait_until(edge_at + PD_DELAY);
      pd = 1;
      #(STEP);
      check(UNKNOWN, "Q when PD rises after a read edge");
      wait_until(edge_at + dut.t_access + STEP);
      check(UNKNOWN, "Q after the data time of that read");
      end_cycle();
      idle_cycle();
      check(UNKNOWN, "Q in power-down after the broken read");
      check_word(8, 16'hCAFE, "word of the broken read");
    end else if (case_name == "pd_after_write") begin
      write_cycle(8, 16'hCAFE);
      write_cycle(9, 16'h0001);
      edge_with(1, 1, 8, 16'h1234);
      wait_until(edge_at + PD_DELAY);
      pd = 1;
      end_cycle();
      check_word(8, UNKNOWN, "word written at the edge before PD rises");
      check_word(9, 16'h0001, "the word beside it");
      idle_cycle();
      power_cycle(0);
      idle_cycle();
      read_cycle(9, UNKNOWN, 16'h0001, "read of the kept word after wake");
      read_cycle(8, 16'h0001, UNKNOWN, "read of the spoiled word after wake");
    end else if (case_name == "unknown_enable") begin
      write_cycle(0, 16'h5555);
      read_cycle(0, UNKNOWN, 16'h5555, "read");
      edge_with(1'bx, 0, 0, 0);
      #(STEP);
      check(UNKNOWN, "Q at an edge with CE unknown and WE low");
      end_cycle();
      check_word(0, 16'h5555, "word at an edge with CE unknown and WE low");
      edge_with(1'bx, 1, 0, 16'h0000);
      end_cycle();
      check_word(0, UNKNOWN, "word at an edge with CE unknown and WE high");
    end else if (case_name == "unknown_write_enable") begin
      write_cycle(0, 16'h5555);
      write_cycle(1, 16'hAAAA);
      read_cycle(1, UNKNOWN, 16'hAAAA, "read");
      edge_with(1, 1'bx, 0, 16'h0000);
      #(STEP);
      check(UNKNOWN, "Q at an access with WE unknown");
      end_cycle();
      check_word(0, UNKNOWN, "word at an access with WE unknown");
      check_word(1, 16'hAAAA, "the word beside it");
    end else if (case_name == "unknown_address") begin
      write_cycle(0, 16'h1111);
      write_cycle(1, 16'h2222);
      write_cycle(2, 16'h3333);
      read_cycle(2, UNKNOWN, 16'h3333, "read");
      edge_with(1, 0, 4'b000x, 0);
      #(STEP);
      check(UNKNOWN, "Q at a read with A unknown");
      end_cycle();
      write_cycle(4'b000x, 16'hFFFF);
      check_word(0, UNKNOWN, "word 0 at a write to 000x");
      check_word(1, UNKNOWN, "word 1 at a write to 000x");
      check_word(2, 16'h3333, "word 2 at a write to 000x");
    end else if (case_name == "unknown_data") begin
      write_cycle(3, 16'hxx00);
      check_word(3, 16'hxx00, "word written with D unknown in its top byte");
      read_cycle(3, UNKNOWN, 16'hxx00, "read of that word");
    end else if (case_name == "overlapping_reads") begin
      write_cycle(0, 16'h1111);
      write_cycle(1, 16'h2222);
      edge_with(1, 0, 0, 0);
      #(dut.t_access / 2);
      clk = 0;
      address = 1;
      #(STEP);
      clk = 1;
      edge_at = $realtime;
      wait_until(edge_at + dut.t_access + STEP);
      check(UNKNOWN, "Q after a read before the data of the read before");
      end_cycle();
      read_cycle(1, UNKNOWN, 16'h2222, "the next read");
    end else if (case_name == "fast_wake") begin
      write_cycle(6, 16'h6666);
      power_cycle(1);
      edge_with(0, 0, 0, 0);
      wait_until(edge_at + PD_DELAY);
      pd = 0;
      pd_fell_at = $realtime;

      // two edges inside the HOLD time, a read at the second
      #(0.5) clk = 0;
      #(0.5) clk = 1;
      #(0.5) clk = 0;
      ce = 1;
      we = 0;
      address = 6;
      #(0.5) clk = 1;
      edge_at = $realtime;
      if (edge_at - pd_fell_at >= dut.hold_release_ns) begin
        failures++;
        $display("fail fast_wake: the second edge comes after HOLD falls");
      end
      wait_until(edge_at + dut.t_access + STEP);
      check(UNKNOWN, "Q of a read at the second edge while HOLD is high");
      wait_until(pd_fell_at + dut.hold_release_ns + STEP);
      check(UNKNOWN, "Q once HOLD falls after that read");
      end_cycle();
      read_cycle(6, UNKNOWN, 16'h6666, "the next read");
    end else $fatal(1, "behaviour_tb: unknown case '%s'", case_name);

    if (failures == 0) $display("pass %s", case_name);
    $display("failures = %0d", failures);
    $finish;
  end

  // Sleep and wake, leaving the first edge after PD falls next
  task automatic sleep_and_wake_early();
    power_cycle(1);
    idle_cycle();
    power_cycle(0);
  endtask

endmodule
