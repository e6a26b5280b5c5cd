// Blanking sequencer testbench

`timescale 1ns/1ps

module tb_blank_seq;

    localparam time PERIOD = 10000;
    localparam time MARGIN = 200;
    localparam int RANDOM_STEPS = 5000;
    localparam int SHOWN = 20;

    logic CLK = 0;
    logic STIM = 0;
    logic RST_N = 1;
    logic clock_run = 0;

    logic ser, ser_b, rst, rst_b, fast;
    logic model_ser, model_ser_b, model_rst, model_rst_b, model_fast;

    int     failures = 0;
    int     compares = 0;
    int     stim_in_state[4];
    int     stim_clock_stopped = 0;
    int     stim_in_reset = 0;
    integer seed = 7;

    blank_seq dut (
        .CLK(CLK), .STIM(STIM), .RST_N(RST_N),
        .SER(ser), .SER_B(ser_b), .RST(rst), .RST_B(rst_b), .FAST(fast)
    );

    blank_seq_model model (
        .CLK(CLK), .STIM(STIM), .RST_N(RST_N),
        .SER(model_ser), .SER_B(model_ser_b), .RST(model_rst), .RST_B(model_rst_b),
        .FAST(model_fast)
    );

    // Run the clock
    always begin
        wait (clock_run);
        #(PERIOD / 2) CLK = 1;
        #(PERIOD / 2) CLK = 0;
    end

    // Compare with the model
    task automatic compare(string where);
        compares++;
        if ({ser, ser_b, rst, rst_b, fast} !== {model_ser, model_ser_b, model_rst, model_rst_b, model_fast}) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %t after %s: SER SER_B RST RST_B FAST = %b%b%b%b%b, model %b%b%b%b%b",
                         $time, where, ser, ser_b, rst, rst_b, fast,
                         model_ser, model_ser_b, model_rst, model_rst_b, model_fast);
        end
    endtask

    always @(posedge CLK) begin
        #(MARGIN / 4);
        compare("clock");
    end

    always @(STIM) begin
        #1;
        compare("STIM edge");
    end

    // Record where STIM rises, to show what the sequences reached
    always @(posedge STIM) begin
        stim_in_state[model.state]++;
        if (!clock_run)
            stim_clock_stopped++;
        if (!RST_N)
            stim_in_reset++;
    end

    task automatic report_coverage();
        $display("STIM rose in INIT %0d, RECORD %0d, BLANK %0d, RECONNECT %0d times, with the clock stopped %0d, in reset %0d",
                 stim_in_state[model.INIT], stim_in_state[model.RECORD], stim_in_state[model.BLANK],
                 stim_in_state[model.RECONNECT], stim_clock_stopped, stim_in_reset);
        foreach (stim_in_state[i])
            expect_that(stim_in_state[i] > 0, "STIM reached every state");
        expect_that(stim_clock_stopped > 0 && stim_in_reset > 0, "STIM reached a stopped clock and a reset");
    endtask

    always @(RST_N) begin
        #1;
        compare("RST_N edge");
    end

    // Check a directed expectation
    task automatic expect_that(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("failed at %t: %s", $time, what);
        end
    endtask

    task automatic expect_count(int seen, int wanted, string what);
        if (seen != wanted) begin
            failures++;
            $display("failed at %t: %s after %0d clocks, expected %0d", $time, what, seen, wanted);
        end
    endtask

    function automatic int unsigned pick(int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Move to a time well clear of the clock edges
    task automatic after_edge(time offset);
        @(posedge CLK);
        #offset;
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge CLK);
    endtask

    // Stop the clock low after the next rising edge
    // The request is made inside the cycle, so the generator never sees it
    // in the same time step as its own falling edge.
    task automatic stop_clock();
        @(posedge CLK);
        #(MARGIN / 2);
        clock_run = 0;
        @(negedge CLK);
    endtask

    // Count clocks until an output takes a value
    typedef enum {SER_OUT, RST_OUT, FAST_OUT} output_t;

    function automatic logic output_of(output_t which);
        case (which)
            SER_OUT: return ser;
            RST_OUT: return rst;
            default: return fast;
        endcase
    endfunction

    task automatic clocks_until(output_t which, logic value, int limit, output int count);
        count = 0;
        while (output_of(which) !== value && count < limit) begin
            @(posedge CLK);
            #(MARGIN / 4);
            count++;
        end
    endtask

    task automatic reset(int held);
        after_edge(3000);
        RST_N = 0;
        #1;
        expect_that(ser && !ser_b && rst && !rst_b && fast, "INIT outputs while RST_N is low");
        clocks(held);
        #4000;
        RST_N = 1;
    endtask

    // Pulse STIM and check that blanking starts at once
    task automatic pulse(time width);
        STIM = 1;
        #1;
        expect_that(!ser && ser_b && rst && !rst_b, "blanking within 1 ns of STIM");
        #(width - 1);
        STIM = 0;
    endtask

    // Directed cases
    task automatic directed();
        int count;
        int first;

        $display("directed: power-up and INIT");
        RST_N = 0;
        clock_run = 1;
        clocks(3);
        #4000;
        RST_N = 1;
        clocks_until(FAST_OUT, 1'b0, 600, count);
        expect_count(count, 32, "FAST falls");
        clocks_until(RST_OUT, 1'b0, 600, first);
        expect_count(count + first, 512, "INIT ends");
        expect_that(ser, "S_ser closed through INIT");

        $display("directed: pulse of three clocks in RECORD");
        after_edge(3000);
        pulse(2 * PERIOD + 1000);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after STIM falls");
        clocks_until(RST_OUT, 1'b0, 20, first);
        expect_count(first, 2, "RECONNECT ends");

        $display("directed: 50 ns pulse in RECORD");
        after_edge(3000);
        pulse(50);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after a short pulse");
        clocks_until(RST_OUT, 1'b0, 20, first);
        expect_count(first, 2, "RECONNECT ends after a short pulse");

        $display("directed: pulse during BLANK restarts the guard");
        after_edge(3000);
        pulse(500);
        clocks(4);
        #3000;
        pulse(500);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after the second pulse");

        $display("directed: pulse during RECONNECT restarts BLANK");
        clocks(1);
        #3000;
        expect_that(ser && rst, "RECONNECT before the pulse");
        pulse(500);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after a pulse in RECONNECT");
        clocks_until(RST_OUT, 1'b0, 20, first);
        expect_count(first, 2, "RECONNECT ends after a pulse in RECONNECT");

        $display("directed: clock stopped during BLANK");
        after_edge(3000);
        pulse(500);
        clocks(1);
        stop_clock();
        repeat (10) begin
            #(10 * PERIOD);
            expect_that(!ser && rst, "still blanked with the clock stopped");
        end
        clock_run = 1;
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 5, "BLANK ends once the clock runs again");

        $display("directed: STIM with the clock stopped in RECORD");
        clocks(10);
        stop_clock();
        #(3 * PERIOD);
        pulse(2000);
        #(3 * PERIOD);
        expect_that(!ser && rst, "blanked by STIM with the clock stopped");
        clock_run = 1;
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after a pulse with the clock stopped");

        $display("directed: STIM early in INIT");
        reset(2);
        clocks(100);
        #3000;
        pulse(1500);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "S_ser recloses within INIT");
        expect_that(rst, "S_rst stays closed within INIT");
        clocks_until(RST_OUT, 1'b0, 600, first);
        expect_count(100 + count + first, 512, "INIT ends on time after a pulse");

        $display("directed: STIM falls just before the end of INIT");
        reset(1);
        clocks(505);
        #3000;
        pulse(2 * PERIOD);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK after INIT ends");
        clocks_until(RST_OUT, 1'b0, 20, first);
        expect_count(first, 2, "RECONNECT after INIT ends");

        $display("directed: STIM high across the end of INIT");
        reset(1);
        clocks(505);
        #3000;
        pulse(10 * PERIOD);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after a pulse across INIT");

        $display("directed: guard ends one clock before INIT ends");
        reset(1);
        clocks(504);
        #3000;
        pulse(500);
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_that(rst, "S_rst closed when the guard ends in INIT");
        clocks_until(RST_OUT, 1'b0, 20, first);
        expect_count(count + first, 9, "RECONNECT kept when the guard ends late in INIT");

        $display("directed: STIM while RST_N is low");
        after_edge(3000);
        RST_N = 0;
        #1000;
        pulse(3000);
        #1;
        expect_that(ser && rst && fast, "INIT outputs after STIM falls in reset");
        #1000;
        STIM = 1;
        clocks(2);
        #3000;
        RST_N = 1;
        #1;
        expect_that(!ser && rst, "blanked while STIM is held across the reset release");
        clocks(2);
        #3000;
        STIM = 0;
        clocks_until(SER_OUT, 1'b1, 20, count);
        expect_count(count, 7, "BLANK ends after STIM held across the reset release");

        $display("directed: reset during BLANK");
        clocks(520);
        after_edge(3000);
        pulse(500);
        clocks(2);
        #3000;
        RST_N = 0;
        #1;
        expect_that(ser && rst && fast, "INIT outputs on reset during BLANK");
        clocks(2);
        #3000;
        RST_N = 1;
        clocks(520);
    endtask

    // Random sequences
    task automatic random_steps();
        time offset;
        time width;
        $display("random: %0d steps", RANDOM_STEPS);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            int choice = pick(100);
            offset = MARGIN + pick(PERIOD - 2 * MARGIN - 100);
            if (choice < 30) begin
                // Pulse shorter than a clock
                after_edge(offset);
                width = 2 + pick(PERIOD - MARGIN - offset);
                STIM = 1;
                #width STIM = 0;
            end else if (choice < 55) begin
                // Pulse of several clocks
                after_edge(offset);
                STIM = 1;
                clocks(1 + pick(20));
                #(MARGIN + pick(PERIOD - 2 * MARGIN));
                STIM = 0;
            end else if (choice < 88) begin
                clocks(pick(16));
            end else if (choice < 98) begin
                // Stop the clock, with or without pulses
                stop_clock();
                repeat (pick(4)) begin
                    #(100 + pick(5 * PERIOD));
                    STIM = 1;
                    #(2 + pick(3 * PERIOD));
                    STIM = 0;
                end
                #(100 + pick(20 * PERIOD));
                clock_run = 1;
            end else begin
                // Reset, sometimes with STIM inside
                after_edge(offset);
                RST_N = 0;
                if (pick(2)) begin
                    width = (PERIOD - MARGIN - offset) / 2;
                    #(2 + pick(width));
                    STIM = 1;
                    #(2 + pick(width));
                    STIM = 0;
                end
                clocks(1 + pick(4));
                #(MARGIN + pick(PERIOD - 2 * MARGIN));
                RST_N = 1;
            end
        end
        clocks(600);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        directed();
        random_steps();
        report_coverage();
        $display("compared %0d times", compares);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Stop a run that hangs, by simulated time
    initial begin
        #(2_000_000_000);
        $fatal(1, "simulation did not finish");
    end

endmodule
