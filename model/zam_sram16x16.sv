// Behavioural model of the macro
`timescale 1ns/1fs

module zam_sram16x16 #(
  parameter string PARAMS = "",
  parameter real LOAD_FF = 10.0,
  parameter real VDD = 0.0
) (
  input wire CLK,
  input wire CE,
  input wire WE,
  input wire [3:0] A,
  input wire [15:0] D,
  input wire PD,
  output logic [15:0] Q
);

  localparam int WORDS = 16;
  localparam int WAKE_EDGES = 2;
  localparam int NAMES = 10;

  // Parameter file
  string names [NAMES] = '{
    "vdd_v", "clk_to_wl_ns", "wl_to_sae_ns", "bitline_rate_mv_per_ns", "sense_base_ns",
    "sense_tau_ns", "out_base_ns", "out_ns_per_ff", "hold_release_ns", "supply_per_v"};

  string params_path;
  real   value [NAMES];
  int    value_line [NAMES];
  bit    verbose;

  real vdd_v, clk_to_wl_ns, wl_to_sae_ns, bitline_rate_mv_per_ns, sense_base_ns, sense_tau_ns;
  real out_base_ns, out_ns_per_ff, hold_release_ns, supply_per_v;

  // Delay equations
  real supply_v, split_mv, sense_ns, output_ns, supply_scale, t_access;

  function automatic real split_at_sae(input real rate_mv_per_ns, input real wordline_ns);
    return rate_mv_per_ns * wordline_ns;
  endfunction

  function automatic real sense_delay(input real split);
    return sense_base_ns + sense_tau_ns * $ln(1000.0 / split);
  endfunction

  function automatic real output_delay(input real load_ff);
    return out_base_ns + out_ns_per_ff * load_ff;
  endfunction

  function automatic real supply_factor(input real supply);
    return 1.0 + supply_per_v * (supply - vdd_v);
  endfunction

  // Storage and output latch
  logic [15:0] memory [0:WORDS-1];
  logic [15:0] output_data;
  logic [47:0] arrival;
  int          read_serial = 0;
  realtime     read_due = 0;
  bit          broken = 0;

  // Wake state
  logic    pd_before = 1'bx;
  bit      waking = 0;
  int      wake_serial = 0;
  int      release_serial;
  int      edges_after_wake = WAKE_EDGES;
  logic    hold;

  // Access of the current cycle
  bit          cycle_access = 0;
  logic        cycle_write;
  logic [3:0]  cycle_address;

  // Text helpers for the parameter file
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accepts an optional sign, digits with an optional point, and an optional exponent.
  function automatic bit is_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int name_index(input string name);
    for (int index = 0; index < NAMES; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  task automatic read_params();
    int file, line_number, index, equals, split_point;
    string line, name, text;

    if (!$value$plusargs("zam_params=%s", params_path)) params_path = PARAMS;
    if (params_path == "")
      $fatal(1, "zam_sram16x16: no parameter file; give +zam_params=PATH or the PARAMS parameter");
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "zam_sram16x16: %s: cannot open the parameter file", params_path);

    // Read name = value lines
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_point = -1;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin split_point = position; break; end
      if (split_point == 0) line = "";
      else if (split_point > 0) line = line.substr(0, split_point - 1);
      line = trim(line);
      if (line == "") continue;

      equals = -1;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "=") begin equals = position; break; end
      if (equals <= 0)
        $fatal(1, "zam_sram16x16: %s:%0d: '%s' is not a 'name = value' line", params_path, line_number, line);
      name = trim(line.substr(0, equals - 1));
      text = "";
      if (equals + 1 < line.len()) text = trim(line.substr(equals + 1, line.len() - 1));

      index = name_index(name);
      if (index < 0)
        $fatal(1, "zam_sram16x16: %s:%0d: unknown name '%s'", params_path, line_number, name);
      if (value_line[index] != 0)
        $fatal(1, "zam_sram16x16: %s:%0d: '%s' repeated, first set on line %0d",
               params_path, line_number, name, value_line[index]);
      if (!is_number(text))
        $fatal(1, "zam_sram16x16: %s:%0d: '%s' is '%s', not a number", params_path, line_number, name, text);
      value[index] = text.atoreal();
      value_line[index] = line_number;
    end
    $fclose(file);

    // Check every name is set
    for (index = 0; index < NAMES; index++)
      if (value_line[index] == 0)
        $fatal(1, "zam_sram16x16: %s:%0d: no line sets '%s' (end of file)", params_path, line_number, names[index]);

    vdd_v                  = value[name_index("vdd_v")];
    clk_to_wl_ns           = value[name_index("clk_to_wl_ns")];
    wl_to_sae_ns           = value[name_index("wl_to_sae_ns")];
    bitline_rate_mv_per_ns = value[name_index("bitline_rate_mv_per_ns")];
    sense_base_ns          = value[name_index("sense_base_ns")];
    sense_tau_ns           = value[name_index("sense_tau_ns")];
    out_base_ns            = value[name_index("out_base_ns")];
    out_ns_per_ff          = value[name_index("out_ns_per_ff")];
    hold_release_ns        = value[name_index("hold_release_ns")];
    supply_per_v           = value[name_index("supply_per_v")];
  endtask

  task automatic set_delays();
    supply_v = VDD == 0.0 ? vdd_v : VDD;
    split_mv = split_at_sae(bitline_rate_mv_per_ns, wl_to_sae_ns);
    if (vdd_v <= 0.0)
      $fatal(1, "zam_sram16x16: %s:%0d: vdd_v must be positive", params_path, value_line[name_index("vdd_v")]);
    if (split_mv <= 0.0)
      $fatal(1, "zam_sram16x16: %s: the split at SAE (bitline_rate_mv_per_ns * wl_to_sae_ns) is %g mV, not positive",
             params_path, split_mv);
    if (hold_release_ns < 0.0)
      $fatal(1, "zam_sram16x16: %s:%0d: hold_release_ns must not be negative",
             params_path, value_line[name_index("hold_release_ns")]);
    sense_ns = sense_delay(split_mv);
    output_ns = output_delay(LOAD_FF);
    supply_scale = supply_factor(supply_v);
    t_access = (clk_to_wl_ns + wl_to_sae_ns + sense_ns + output_ns) * supply_scale;
    if (supply_scale <= 0.0 || t_access <= 0.0)
      $fatal(1, "zam_sram16x16: %s: the access time at %g V is %g ns, not positive", params_path, supply_v, t_access);
    if (verbose)
      $display("zam_sram16x16: %s at %g V, %g fF: split %g mV, sense %g ns, output %g ns, t_access %g ns, HOLD %g ns",
               params_path, supply_v, LOAD_FF, split_mv, sense_ns, output_ns, t_access, hold_release_ns);
  endtask

  // Start up
  // The words and the output latch start unknown as logic does, so a testbench can preload words at time zero.
  initial begin
    verbose = $test$plusargs("zam_verbose");
    read_params();
    set_delays();
  end

  // HOLD and the output clamp
  assign hold = (PD === 1'b1 || waking) ? 1'b1 : (PD === 1'b0) ? 1'b0 : 1'bx;
  assign Q = broken ? 'x : (hold === 1'b1) ? '0 : (hold === 1'b0) ? output_data : 'x;

  // Spoil the words that an unknown address can reach
  task automatic spoil_words(input logic [3:0] address);
    for (int word = 0; word < WORDS; word++)
      if (4'(word) ==? address) memory[word] = 'x;
  endtask

  // Break the output until the next good read
  task automatic spoil_output();
    broken = 1;
    read_serial++;
  endtask

  // Power-down and wake
  always @(PD) begin
    if ($realtime > 0) begin
      if (cycle_access) begin
        $warning("zam_sram16x16: PD changed at %0.3f ns after an access at the edge before", $realtime);
        spoil_output();
        if (cycle_write !== 1'b0) spoil_words(cycle_address);
      end
      if (PD === 1'b1) begin
        waking = 0;
        wake_serial++;
        output_data = 'x;
        read_serial++;
      end else if (PD === 1'b0 && pd_before !== 1'b0) begin
        waking = 1;
        edges_after_wake = 0;
        wake_serial++;
        release_serial <= #(hold_release_ns) wake_serial;
        if (verbose) $display("zam_sram16x16: PD falls at %0.3f ns", $realtime);
      end else if (PD !== 1'b0) begin
        $warning("zam_sram16x16: PD is unknown at %0.3f ns", $realtime);
        spoil_output();
      end
    end
    pd_before = PD;
  end

  always @(release_serial)
    if (release_serial == wake_serial && PD === 1'b0) waking = 0;

  // Access at the rising edge
  always @(posedge CLK) begin
    logic ready;
    if (edges_after_wake < WAKE_EDGES) edges_after_wake++;
    ready = PD === 1'b0 && !waking && edges_after_wake >= WAKE_EDGES && CLK === 1'b1;
    cycle_access = CE !== 1'b0;
    cycle_write = WE;
    cycle_address = A;

    if (CE === 1'b1 && WE === 1'b1 && ready && !$isunknown(A)) begin
      memory[A] = D;
      if (verbose) $display("zam_sram16x16: write %h to word %0d at %0.3f ns", D, A, $realtime);
    end else if (CE === 1'b1 && WE === 1'b0 && ready && !$isunknown(A)) begin
      read_serial++;
      if ($realtime < read_due) begin
        $warning("zam_sram16x16: read at %0.3f ns before the data of the read before arrived", $realtime);
        arrival <= #(t_access) {32'(read_serial), 16'hxxxx};
      end else begin
        arrival <= #(t_access) {32'(read_serial), memory[A]};
      end
      read_due = $realtime + t_access;
      if (verbose) $display("zam_sram16x16: read word %0d at %0.3f ns, data due at %0.3f ns", A, $realtime, read_due);
    end else if (CE !== 1'b0) begin
      $warning("zam_sram16x16: broken access at %0.3f ns (CE %b, WE %b, A %b, PD %b, %0d edges after wake)",
               $realtime, CE, WE, A, PD, edges_after_wake);
      if (WE !== 1'b1) spoil_output();
      if (WE !== 1'b0) spoil_words(A);
    end
  end

  // Read data at edge plus t_access
  always @(arrival)
    if (arrival[47:16] == read_serial) begin
      output_data = arrival[15:0];
      broken = 0;
    end

endmodule
