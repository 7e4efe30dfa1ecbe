// Access testbench of the macro model
`timescale 1ns/1fs

module zam_access_tb #(
  parameter real LOAD_FF = 10.0,
  parameter real VDD = 0.0
);

  localparam int MAX_CYCLES = 4096;
  localparam int MAX_READS = 4096;

  logic        clk, ce, we, pd;
  logic [3:0]  address;
  logic [15:0] data;
  wire  [15:0] q;

  zam_sram16x16 #(.LOAD_FF(LOAD_FF), .VDD(VDD)) dut (
    .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .PD(pd), .Q(q));

  // Vector file, written by zamsense.model_sim
  string   vectors_path, line, keyword;
  int      file, count, line_number;
  realtime period, hold, pd_delay;
  int      cycles, reads;
  logic    pd_start;
  logic    cycle_ce [MAX_CYCLES];
  logic    cycle_we [MAX_CYCLES];
  logic [3:0]  cycle_address [MAX_CYCLES];
  logic [15:0] cycle_data [MAX_CYCLES];
  logic    cycle_pd [MAX_CYCLES];
  int      read_number [MAX_READS];
  realtime read_strobe [MAX_READS];

  // Last change of each Q bit
  realtime last_change [16];

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : watch
    always @(q[bit_index]) last_change[bit_index] = $realtime;
  end

  task automatic read_vectors();
    int period_ps, hold_ps, pd_delay_ps, start, number, ce_level, we_level, word_address, pd_level, strobe_ps;
    logic [15:0] word;

    if (!$value$plusargs("zam_vectors=%s", vectors_path))
      $fatal(1, "zam_access_tb: no vector file; give +zam_vectors=PATH");
    file = $fopen(vectors_path, "r");
    if (file == 0) $fatal(1, "zam_access_tb: %s: cannot open the vector file", vectors_path);
    cycles = 0;
    reads = 0;
    line_number = 0;
    period = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s", keyword);
      if (keyword == "timing") begin
        count = $sscanf(line, "timing %d %d %d %d", period_ps, hold_ps, pd_delay_ps, start);
        if (count != 4) $fatal(1, "zam_access_tb: %s:%0d: bad timing line", vectors_path, line_number);
        period = period_ps / 1000.0;
        hold = hold_ps / 1000.0;
        pd_delay = pd_delay_ps / 1000.0;
        pd_start = start[0];
      end else if (keyword == "preload") begin
        count = $sscanf(line, "preload %d %h", word_address, word);
        if (count != 2) $fatal(1, "zam_access_tb: %s:%0d: bad preload line", vectors_path, line_number);
        dut.memory[word_address] = word;
      end else if (keyword == "cycle") begin
        count = $sscanf(line, "cycle %d %d %d %h %d", ce_level, we_level, word_address, word, pd_level);
        if (count != 5) $fatal(1, "zam_access_tb: %s:%0d: bad cycle line", vectors_path, line_number);
        if (cycles >= MAX_CYCLES)
          $fatal(1, "zam_access_tb: %s:%0d: more than %0d cycles", vectors_path, line_number, MAX_CYCLES);
        cycle_ce[cycles] = ce_level[0];
        cycle_we[cycles] = we_level[0];
        cycle_address[cycles] = word_address[3:0];
        cycle_data[cycles] = word;
        cycle_pd[cycles] = pd_level[0];
        cycles++;
      end else if (keyword == "read") begin
        count = $sscanf(line, "read %d %d", number, strobe_ps);
        if (count != 2) $fatal(1, "zam_access_tb: %s:%0d: bad read line", vectors_path, line_number);
        if (reads >= MAX_READS)
          $fatal(1, "zam_access_tb: %s:%0d: more than %0d reads", vectors_path, line_number, MAX_READS);
        read_number[reads] = number;
        read_strobe[reads] = strobe_ps / 1000.0;
        reads++;
      end else begin
        $fatal(1, "zam_access_tb: %s:%0d: unknown line '%s'", vectors_path, line_number, keyword);
      end
    end
    $fclose(file);
    if (period <= 0 || cycles < 2)
      $fatal(1, "zam_access_tb: %s: no timing line or fewer than two cycles", vectors_path);
  endtask

  function automatic realtime edge_time(input int cycle);
    return (cycle + 1) * period;
  endfunction

  task automatic wait_until(input realtime target);
    if (target > $realtime) #(target - $realtime);
  endtask

  // Inputs of cycle 0 from time zero
  initial begin
    read_vectors();
    for (int bit_index = 0; bit_index < 16; bit_index++) last_change[bit_index] = -1.0;
    clk = 0;
    ce = cycle_ce[0];
    we = cycle_we[0];
    address = cycle_address[0];
    data = cycle_data[0];
    pd = pd_start;

    fork
      // clock, first rising edge at one period
      for (int cycle = 0; cycle < cycles; cycle++) begin
        wait_until(edge_time(cycle));
        clk = 1;
        wait_until(edge_time(cycle) + period / 2);
        clk = 0;
      end

      // CE, WE, A and D one hold time after the edge before
      for (int cycle = 1; cycle < cycles; cycle++) begin
        wait_until(edge_time(cycle - 1) + hold);
        ce = cycle_ce[cycle];
        we = cycle_we[cycle];
        address = cycle_address[cycle];
        data = cycle_data[cycle];
      end

      // PD from a flop on CLK
      for (int cycle = 0; cycle < cycles; cycle++) begin
        wait_until(edge_time(cycle) + pd_delay);
        pd = cycle_pd[cycle];
      end

      // Q at each strobe
      for (int index = 0; index < reads; index++) begin
        wait_until(read_strobe[index]);
        $write("strobe %0d %b", read_number[index], q);
        for (int bit_index = 0; bit_index < 16; bit_index++) $write(" %0.6f", last_change[bit_index]);
        $write("\n");
      end
    join

    // The stimulus has one spare idle cycle, so the run stops one period after its edge.
    wait_until((cycles + 1) * period);
    $display("done %0d cycles %0d reads t_access %0.6f", cycles, reads, dut.t_access);
    $finish;
  end

endmodule
