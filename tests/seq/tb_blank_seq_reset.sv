// Blanking sequencer reset test

`timescale 1ns/1ps

module tb_blank_seq_reset;

    localparam time PERIOD = 10000;

    logic CLK = 0;
    logic STIM = 0;
    logic RST_N = 1;

    logic [4:0] outputs;
    logic [4:0] unknown = '0;
    int         unknown_count = 0;

    blank_seq dut (
        .CLK(CLK), .STIM(STIM), .RST_N(RST_N),
        .SER(outputs[4]), .SER_B(outputs[3]), .RST(outputs[2]), .RST_B(outputs[1]), .FAST(outputs[0])
    );

    // Mark outputs that are not 0 or 1
    task automatic sample();
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic clocks(int count);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1;
            #(PERIOD / 4) sample();
            #(PERIOD / 4) CLK = 0;
        end
    endtask

    initial begin
        // Check that the run starts from unknown outputs
        #1000;
        $display("before reset: SER SER_B RST RST_B FAST = %b", outputs);
        sample();
        if (unknown == '0)
            $fatal(1, "every output is known before reset, so the test shows nothing");
        unknown = '0;

        // Assert RST_N with the clock stopped
        RST_N = 0;
        #1000;
        sample();
        $display("RST_N low, no clock: %b", outputs);

        // Clock in reset, release, run through INIT and one pulse
        clocks(3);
        #1000;
        RST_N = 1;
        clocks(520);
        $display("after INIT: %b", outputs);
        #3000;
        STIM = 1;
        #1000;
        sample();
        STIM = 0;
        clocks(12);
        $display("after a pulse: %b", outputs);

        foreach (unknown[i])
            unknown_count += unknown[i];
        $display("unknown_outputs = %0d", unknown_count);
        $finish(0);
    end

endmodule
