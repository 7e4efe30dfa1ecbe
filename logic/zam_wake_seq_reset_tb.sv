// Wake-up sequencer reset test
`timescale 1ns/1ps

module zam_wake_seq_reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real LAUNCH_NS = 2.0;
    localparam int  OUTPUT_BITS = 24;
    localparam int  CYCLES_AFTER_RELEASE = 6;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        user_ce, user_we, user_pd;
    logic [3:0]  user_a;
    logic [15:0] user_d;

    wire         ce, we, pd, busy;
    wire  [3:0]  a;
    wire  [15:0] d;

    zam_wake_seq sequencer (
        .clk, .reset_n,
        .user_ce, .user_we, .user_a, .user_d, .user_pd,
        .ce, .we, .a, .d, .pd, .busy
    );

    // every output bit, and those seen unknown at any sample
    wire  [OUTPUT_BITS-1:0] outputs = {ce, we, a, d, pd, busy};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample(input string where);
        samples++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("unknown output bit %0d (%b) %s", bit_index, outputs[bit_index], where);
                unknown[bit_index] = 1'b1;
            end
    endtask

    task automatic drive(input logic level);
        user_ce = level;
        user_we = level;
        user_a  = {4{level}};
        user_d  = {16{level}};
        user_pd = level;
    endtask

    // reset with the inputs at one level, then a few cycles after its release
    task automatic reset_case(input logic level);
        drive(level);
        reset_n = 1'b0;
        #1;
        sample($sformatf("in reset before any edge, inputs at %b", level));
        repeat (3) begin
            @(negedge clk);
            sample($sformatf("in reset, inputs at %b", level));
        end
        @(posedge clk);
        #(LAUNCH_NS);
        reset_n = 1'b1;
        #1;
        sample($sformatf("at the release, inputs at %b", level));
        repeat (CYCLES_AFTER_RELEASE) begin
            @(negedge clk);
            sample($sformatf("after the release, inputs at %b", level));
            @(posedge clk);
            #(LAUNCH_NS);
            drive(~user_ce);
        end
        $display("reset with inputs at %b: %0d samples", level, samples);
    endtask

    // The clock starts only after reset is asserted, so that the reset
    // alone must define the outputs.
    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        reset_case(1'b0);
        reset_case(1'b1);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
