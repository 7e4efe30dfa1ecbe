// Wake-up sequencer of ZamSenseMacro
//
// Request rule: the user keeps a request (user_ce with user_we, user_a and
// user_d) while BUSY is high, as with a ready signal, and the sequencer passes
// it at the first rising edge with BUSY low. PD follows user_pd at an edge
// where CE to the macro is low, so going to sleep waits for user_ce low, and
// waking never does, because the macro's CE is held low while PD is high.
// Reset leaves PD low and BUSY high, and the first access is taken at edge
// WAKE_CYCLES after reset is released, as after PD falls.

module zam_wake_seq #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        user_ce,
    input  logic        user_we,
    input  logic [3:0]  user_a,
    input  logic [15:0] user_d,
    input  logic        user_pd,

    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        pd,
    output logic        busy
);

    // The count holds the busy edges left after PD falls. The edge at which PD
    // falls is not one of them, so it starts one below WAKE_CYCLES.
    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] WAKE_COUNT = COUNT_BITS'(WAKE_CYCLES - 1);

    logic [COUNT_BITS-1:0] count;

    // pass the request when idle
    assign ce = user_ce & ~busy;
    assign we = user_we;
    assign a  = user_a;
    assign d  = user_d;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd    <= 1'b0;
            busy  <= 1'b1;
            count <= WAKE_COUNT;
        end else if (!ce && user_pd != pd) begin
            // move PD at an edge without an access
            pd    <= user_pd;
            busy  <= user_pd || WAKE_COUNT != 0;
            count <= WAKE_COUNT;
        end else if (!pd) begin
            // count the wake-up edges
            if (count != 0)
                count <= count - 1'b1;
            busy <= count > 1;
        end
    end

endmodule
