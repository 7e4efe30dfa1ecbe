// Wake-up trace of the sequencer
`timescale 1ns/1fs

module zam_wake_trace_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real STROBE_NS = 15.0;
    localparam real LAUNCH_NS = 2.0;
    localparam real FLOP_NS = 0.3;
    localparam real WATCHDOG_NS = 10000.0;

    `include "zam_wake_harness.svh"

    // One line for each edge from the sleep on: the macro's inputs at the
    // edge, PD before and after it, and Q at the strobe.
    bit recording = 1'b0;
    int cycle = 0;

    task automatic record();
        int          number = cycle;
        logic        ce_at_edge = macro_ce;
        logic        we_at_edge = macro_we;
        logic [3:0]  a_at_edge = macro_a;
        logic [15:0] d_at_edge = macro_d;
        logic        pd_before = macro_pd;
        logic        pd_after;
        cycle++;
        #(2 * FLOP_NS);
        pd_after = macro_pd;
        #(STROBE_NS - 2 * FLOP_NS);
        $display("trace %0d ce %b we %b a %0d d %h pd %b %b q %h", number, ce_at_edge, we_at_edge, a_at_edge,
                 d_at_edge, pd_before, pd_after, q);
    endtask

    always @(posedge clk)
        if (recording) begin
            fork
                record();
            join_none
        end

    // User

    task automatic launch();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        user_ce = 1'b1;
        user_we = write;
        user_a = address;
        if (write)
            user_d = data;
        do
            @(posedge clk);
        while (busy);
        #(LAUNCH_NS);
        user_ce = 1'b0;
    endtask

    initial begin
        $display("timing period %0.3f hold %0.3f pd_delay %0.3f", PERIOD_NS, LAUNCH_NS, FLOP_NS);

        // reset, then the checkerboard
        reset_n = 1'b0;
        launch();
        launch();
        reset_n = 1'b1;
        for (int word = 0; word < 16; word++)
            access(1'b1, word, (word % 2) ? 16'h5555 : 16'hAAAA);

        // asleep from the next edge on, which the trace starts with
        user_pd = 1'b1;
        recording = 1'b1;
        launch();

        // a wake request with reads of the farthest and nearest rows
        // requested from then on; the proof reads every word after its wake
        user_pd = 1'b0;
        access(1'b0, 4'd15, user_d);
        access(1'b0, 4'd0, user_d);
        recording = 1'b0;
        #(PERIOD_NS);
        $display("trace done");
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "the trace did not finish, a request waits on BUSY");
    end

endmodule
