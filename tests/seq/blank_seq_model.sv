// Blanking sequencer reference model

`timescale 1ns/1ps

module blank_seq_model (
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
    localparam int BLANK_END = 7;
    localparam int RECONNECT_END = 9;

    typedef enum {INIT, RECORD, BLANK, RECONNECT} state_t;

    int     init_clocks;
    int     quiet_clocks;
    bit     blanked;
    state_t state;

    // Follow STIM and RST_N without a clock
    always @(STIM or RST_N) begin
        if (!RST_N)
            init_clocks = 0;
        if (STIM || !RST_N)
            quiet_clocks = 0;
        if (STIM)
            blanked = 1;
        else if (!RST_N)
            blanked = 0;
        update();
    end

    // Count clocks
    always @(posedge CLK)
        if (RST_N) begin
            if (init_clocks < INIT_CLOCKS)
                init_clocks++;
            if (STIM)
                quiet_clocks = 0;
            else if (quiet_clocks < RECONNECT_END)
                quiet_clocks++;
            if (quiet_clocks >= BLANK_END)
                blanked = 0;
            update();
        end

    // Decode the state
    function automatic void update();
        if (blanked)
            state = BLANK;
        else if (init_clocks < INIT_CLOCKS)
            state = INIT;
        else if (quiet_clocks < RECONNECT_END)
            state = RECONNECT;
        else
            state = RECORD;

        SER   = !blanked;
        SER_B = blanked;
        RST   = state != RECORD;
        RST_B = state == RECORD;
        FAST  = !RST_N || init_clocks < FAST_CLOCKS;
    endfunction

endmodule
