// Wake-up sequencer bench
`timescale 1ns/1fs

module zam_wake_seq_tb;

    // The macro takes its first access at the second rising edge after PD
    // falls. The bench holds the sequencer to that contract, not to its own
    // WAKE_CYCLES, so a sequencer built with another count fails here.
    localparam int  MACRO_WAKE_EDGE = 2;
    localparam real WAKE_LIMIT_NS = 60.0;

    localparam real PERIOD_NS = 20.0;
    localparam real STROBE_NS = 15.0;
    localparam real LAUNCH_NS = 2.0;
    localparam real FLOP_NS = 0.3;
    localparam real WATCHDOG_NS = 20000.0;

    int failures = 0;

    `include "zam_wake_harness.svh"

    // Checks

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // requests the user made, in order, against accesses the macro took
    logic [20:0] requested[$];
    logic [20:0] oldest;
    logic [15:0] reference[16];
    int          accesses = 0;
    int          reads_checked = 0;

    initial
        for (int word = 0; word < 16; word++)
            reference[word] = 'x;

    task automatic check_read(input logic [3:0] address, input logic [15:0] expected);
        #(STROBE_NS);
        reads_checked++;
        if ($isunknown(q))
            fail($sformatf("Q is %h at the strobe of the read of word %0d", q, address));
        else if (q !== expected)
            fail($sformatf("word %0d reads %h, expected %h", address, q, expected));
    endtask

    // power-down state and wake-up edges as the macro sees them
    realtime pd_fall = -1.0, last_edge = -1.0;
    logic    ce_at_last_edge = 1'b0;
    int      edges_after_fall = 0;
    bit      awaiting_first = 1'b0;
    int      wakes = 0;
    realtime q_change = 0.0;

    always @(q)
        q_change = $realtime;

    always @(macro_pd) begin
        if (reset_n === 1'b1) begin
            if ($isunknown(macro_pd))
                fail("PD is unknown");
            else if (last_edge < 0.0 || $realtime - last_edge > 2 * FLOP_NS)
                fail($sformatf("PD changes %0.3f ns after the last rising edge, not at an edge", $realtime - last_edge));
            else if (ce_at_last_edge !== 1'b0)
                fail("PD changes after an edge at which CE to the macro was high");
            if (macro_pd === 1'b1)
                $display("sleep: PD rose at %0.3f ns", $realtime);
            else if (macro_pd === 1'b0) begin
                pd_fall = $realtime;
                edges_after_fall = 0;
                awaiting_first = 1'b1;
                wakes++;
                $display("wake %0d: PD fell at %0.3f ns", wakes, $realtime);
            end
        end
    end

    // The first valid data of a read waiting at the wake edge must be on Q
    // within the wake limit of PD falling.
    task automatic check_wake_data(input int wake, input realtime fall, input logic [3:0] address,
                                   input logic [15:0] expected);
        #(fall + WAKE_LIMIT_NS - $realtime);
        if ($isunknown(q) || q !== expected)
            fail($sformatf("wake %0d: Q is %h %0.1f ns after PD fell, expected %h from word %0d",
                           wake, q, WAKE_LIMIT_NS, expected, address));
        else
            $display("wake %0d: first data valid %0.3f ns after PD fell", wake, q_change - fall);
    endtask

    always @(posedge clk) begin
        // busy, the user's request and the macro's inputs, as before the edge
        last_edge = $realtime;
        ce_at_last_edge = macro_ce;

        if (reset_n) begin
            if (^{macro_ce, macro_pd, busy} === 1'bx)
                fail($sformatf("CE %b, PD %b or BUSY %b unknown at an edge", macro_ce, macro_pd, busy));
            if (busy && macro_ce)
                fail("an access reaches the macro while BUSY is high");
            if (macro_pd && !busy)
                fail("BUSY is low while PD is high");
            if (user_ce && !busy && !macro_ce)
                fail("a request with BUSY low does not reach the macro");
        end

        // wake-up edges
        if (awaiting_first) begin
            edges_after_fall++;
            if (macro_ce && edges_after_fall < MACRO_WAKE_EDGE) begin
                fail($sformatf("wake %0d: access at edge %0d after PD fell, before edge %0d",
                               wakes, edges_after_fall, MACRO_WAKE_EDGE));
                awaiting_first = 1'b0;
            end else if (edges_after_fall == MACRO_WAKE_EDGE) begin
                if (user_ce && !macro_ce)
                    fail($sformatf("wake %0d: a request waits at edge %0d after PD fell but is not taken",
                                   wakes, MACRO_WAKE_EDGE));
                else if (macro_ce)
                    $display("wake %0d: first access at edge %0d after PD fell", wakes, edges_after_fall);
                if (user_ce && !user_we)
                    fork
                        check_wake_data(wakes, pd_fall, user_a, reference[user_a]);
                    join_none
                awaiting_first = 1'b0;
            end
        end

        // accesses against the requests
        if (macro_ce === 1'b1) begin
            accesses++;
            oldest = requested.size() != 0 ? requested.pop_front() : 'x;
            if ($isunknown(oldest))
                fail("an access that nobody requested reaches the macro");
            else if (oldest !== {macro_we, macro_a, macro_d})
                fail($sformatf("the macro gets WE %b, A %0d, D %h, but the request was WE %b, A %0d, D %h",
                               macro_we, macro_a, macro_d, oldest[20], oldest[19:16], oldest[15:0]));
            else if (macro_we)
                reference[macro_a] = macro_d;
            else
                fork
                    check_read(macro_a, reference[macro_a]);
                join_none
        end
    end

    // User

    task automatic launch();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    // hold the request until an edge with BUSY low
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        user_ce = 1'b1;
        user_we = write;
        user_a = address;
        if (write)
            user_d = data;
        requested.push_back({write, address, user_d});
        do
            @(posedge clk);
        while (busy);
        #(LAUNCH_NS);
        user_ce = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        access(1'b1, address, data);
    endtask

    task automatic read_word(input logic [3:0] address);
        access(1'b0, address, user_d);
    endtask

    task automatic idle(input int cycles);
        user_ce = 1'b0;
        repeat (cycles)
            launch();
    endtask

    function automatic logic [15:0] checkerboard(input int word, input bit inverse);
        logic [15:0] pattern = (word % 2) ? 16'h5555 : 16'hAAAA;
        return inverse ? ~pattern : pattern;
    endfunction

    // PD rises at the first edge without an access after the request
    task automatic sleep(input int cycles);
        user_pd = 1'b1;
        idle(cycles);
    endtask

    initial begin
        // reset with every input defined, released just after an edge
        reset_n = 1'b0;
        launch();
        launch();
        reset_n = 1'b1;
        $display("reset released at %0.3f ns", $realtime);

        // checkerboard, the first write held through the wake-up after reset
        for (int word = 0; word < 16; word++)
            write_word(word, checkerboard(word, 1'b0));
        for (int word = 0; word < 4; word++)
            read_word(word);
        $display("checkerboard written, %0d accesses", accesses);

        // sleep asked with a read in flight: the read goes first
        user_pd = 1'b1;
        read_word(4);
        sleep(3);

        // a read requested asleep is held through the wake-up
        user_ce = 1'b1;
        user_we = 1'b0;
        user_a = 4'd0;
        requested.push_back({1'b0, 4'd0, user_d});
        launch();
        launch();
        user_pd = 1'b0;
        do
            @(posedge clk);
        while (busy);
        #(LAUNCH_NS);
        for (int word = 1; word < 16; word++)
            read_word(word);
        $display("checkerboard read back after wake 1");

        // a read requested at the first edge of the wake-up is held
        sleep(2);
        user_pd = 1'b0;
        launch();
        read_word(5);
        for (int word = 0; word < 16; word++)
            write_word(word, checkerboard(word, 1'b1));
        for (int word = 0; word < 16; word++)
            read_word(word);
        $display("inverse written and read after wake 2");

        // a wake with nothing requested until late
        sleep(4);
        user_pd = 1'b0;
        idle(5);
        read_word(15);
        read_word(0);
        idle(2);

        // every request reached the macro
        if (requested.size() != 0)
            fail($sformatf("%0d requests never reached the macro", requested.size()));
        if (wakes != 3)
            fail($sformatf("%0d wakes, expected 3", wakes));
        #(STROBE_NS);
        $display("%0d accesses, %0d reads checked, %0d wakes", accesses, reads_checked, wakes);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs, as a failure
    initial begin
        #(WATCHDOG_NS);
        fail("the bench did not finish, a request waits on BUSY");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
