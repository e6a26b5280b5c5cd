// Blanking sequencer

module blank_seq (
    input  logic CLK,
    input  logic STIM,
    input  logic RST_N,
    output logic SER,
    output logic SER_B,
    output logic RST,
    output logic RST_B,
    output logic FAST
);

    localparam int INIT_CLOCKS = 512;
    localparam int FAST_CLOCKS = 32;

    // Stages of the STIM pipeline: two synchronise, five more end BLANK and
    // two more end RECONNECT.
    localparam int BLANK_STAGES = 7;
    localparam int RECONNECT_STAGES = 9;

    // Step the INIT timer, a 9-bit LFSR (x^9 + x^5 + 1, XNOR feedback)
    function automatic logic [8:0] timer_next(logic [8:0] state);
        return {state[7:0], ~(state[8] ^ state[4])};
    endfunction

    function automatic logic [8:0] timer_after(int clocks);
        logic [8:0] state = '0;
        for (int i = 0; i < clocks; i++)
            state = timer_next(state);
        return state;
    endfunction

    // The period is 511, so the state before the last INIT clock equals
    // the reset state. Its decode is qualified by fast_done to skip the start.
    localparam logic [8:0] FAST_LAST = timer_after(FAST_CLOCKS - 1);
    localparam logic [8:0] INIT_LAST = timer_after(INIT_CLOCKS - 1);

    logic                        listen;
    logic [8:0]                  timer;
    logic [8:0]                  timer_step;
    logic                        init_done;
    logic                        fast_done;
    logic [RECONNECT_STAGES-1:0] quiet;
    logic                        blank_clear_n;
    logic                        blank;

    // Clear the STIM pipeline while the stimulator drives or in reset
    assign listen = RST_N & ~STIM;

    // Step the timer
    // Zeros are shifted in after INIT, so the timer settles and stops toggling.
    assign timer_step = timer_next(timer);

    // Time INIT and FAST
    // RST_N is released asynchronously. Only timer[0] can miss the first
    // edge, which moves the end of INIT by one clock and nothing else.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            timer     <= '0;
            init_done <= 1'b0;
            fast_done <= 1'b0;
        end else begin
            timer <= {timer_step[8:1], timer_step[0] & ~init_done};
            if (timer == FAST_LAST)
                fast_done <= 1'b1;
            if (fast_done && timer == INIT_LAST)
                init_done <= 1'b1;
        end

    // Count the clocks since STIM was last high
    // Every stage is cleared asynchronously, so a pulse shorter than a clock
    // still runs the whole guard time. The first two stages synchronise.
    always_ff @(posedge CLK or negedge listen)
        if (!listen)
            quiet <= '0;
        else
            quiet <= {quiet[RECONNECT_STAGES-2:0], 1'b1};

    // Hold the blank flag
    // STIM overrides the clear, so that a pulse landing on a clear is never
    // lost and STIM still blanks while RST_N is low.
    assign blank_clear_n = STIM | (RST_N & ~quiet[BLANK_STAGES-1]);

    blank_latch latch (
        .set    (STIM),
        .clear_n(blank_clear_n),
        .q      (blank)
    );

    // Drive the switches
    assign SER   = ~blank;
    assign SER_B = blank;
    assign RST_B = init_done & quiet[RECONNECT_STAGES-1];
    assign RST   = ~RST_B;
    assign FAST  = ~fast_done;

endmodule


// Set-reset latch for the blank flag
// The latch is set by the level of STIM, so blanking starts without a clock.
// Synthesis maps it to one latch cell with a reset pin, because a latch built
// from D and enable logic races when the clear and the enable change together.

module blank_latch (
    input  logic set,
    input  logic clear_n,
    output logic q
);

    always_latch
        if (!clear_n)
            q <= 1'b0;
        else if (set)
            q <= 1'b1;

endmodule
