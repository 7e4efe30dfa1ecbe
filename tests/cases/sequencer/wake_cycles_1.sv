// WAKE_CYCLES of 1 for the sequencer bench
module wake_cycles_1;
    defparam zam_wake_seq_tb.sequencer.WAKE_CYCLES = 1;
endmodule
