// =============================================================================
// talvo_seq_wrong_state.svh : worst power-up state of a sequencer instance
// =============================================================================

// ready = 1 and count = 8 deposited for 1 ns; the registers keep the values
// until their next assignment
`define TALVO_SEQ_WRONG_STATE(sequencer) \
    force sequencer.ready      = 1'b1; \
    force sequencer.count      = 4'd8; \
    force sequencer.pg_sampled = 1'b1; \
    #1; \
    release sequencer.ready; \
    release sequencer.count; \
    release sequencer.pg_sampled;
