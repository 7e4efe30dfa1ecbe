// Wake-up sequencer harness
// The sequencer and the macro's behavioural model, with the clock, for the
// sequencer's bench and its trace bench. The including module defines
// PERIOD_NS and FLOP_NS and drives reset_n and the user-side inputs.

    logic        clk = 1'b0;
    logic        reset_n;
    logic        user_ce = 1'b0;
    logic        user_we = 1'b0;
    logic [3:0]  user_a = '0;
    logic [15:0] user_d = '0;
    logic        user_pd = 1'b0;

    wire         ce, we, pd, busy;
    wire  [3:0]  a;
    wire  [15:0] d;
    wire  [15:0] q;

    // clock, first rising edge at one period
    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    zam_wake_seq sequencer (
        .clk, .reset_n,
        .user_ce, .user_we, .user_a, .user_d, .user_pd,
        .ce, .we, .a, .d, .pd, .busy
    );

    // The RTL has no delays, so the macro sees its inputs a flop's
    // clock-to-Q after the edge, as on silicon.
    wire         macro_ce, macro_we, macro_pd;
    wire  [3:0]  macro_a;
    wire  [15:0] macro_d;
    assign #(FLOP_NS) macro_ce = ce;
    assign #(FLOP_NS) macro_we = we;
    assign #(FLOP_NS) macro_a  = a;
    assign #(FLOP_NS) macro_d  = d;
    assign #(FLOP_NS) macro_pd = pd;

    zam_sram16x16 macro (
        .CLK(clk), .CE(macro_ce), .WE(macro_we), .A(macro_a), .D(macro_d),
        .PD(macro_pd), .Q(q)
    );
