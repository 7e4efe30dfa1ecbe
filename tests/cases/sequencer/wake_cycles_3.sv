// WAKE_CYCLES of 3 for the sequencer bench
module wake_cycles_3;
    defparam zam_wake_seq_tb.sequencer.WAKE_CYCLES = 3;
endmodule
