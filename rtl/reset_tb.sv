`timescale 1ns / 1ps

// Reset test for chopgen: every input starts unknown, and RST_N alone must clear the outputs.
module reset_tb;

    localparam real PERIOD = 4.808;
    localparam real RESET_AT = 20.0;
    localparam real CLOCK_AT = 45.0;
    localparam real ENABLE_AT = 60.0;
    localparam real RELEASE_AT = 70.0;
    localparam real END_AT = 800.0;
    // Counting starts half a period (2.404 ns) after RST_N falls, which is ample for the
    // asynchronous clear.
    localparam real SETTLE = PERIOD / 2;
    localparam int MIN_SAMPLES = 250;

    logic tick = 1'b0;
    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic chop_en = 1'bx;
    wire [2:0] out;

    chopgen dut (.in({chop_en, rst_n, clk}), .out(out));

    // reference clock, always running, connected to the pin from CLOCK_AT on
    always #(PERIOD / 2) tick = ~tick;
    always @(tick) if ($realtime >= CLOCK_AT) clk = tick;

    // every edge of the reference clock after the settle
    int unknowns = 0;
    int samples = 0;
    int before_reset = 0;

    always @(tick) begin
        if ($realtime < RESET_AT && $isunknown(out)) before_reset++;
        if ($realtime >= RESET_AT + SETTLE) begin
            samples++;
            for (int bit_index = 0; bit_index < 3; bit_index++)
                if ($isunknown(out[bit_index])) begin
                    unknowns++;
                    if (unknowns <= 10) $display("%0.3f ns: output bit %0d is %b", $realtime, bit_index, out[bit_index]);
                end
        end
    end

    initial begin
        #(RESET_AT) rst_n = 1'b0;
        #(ENABLE_AT - RESET_AT) chop_en = 1'b1;
        #(RELEASE_AT - ENABLE_AT) rst_n = 1'b1;
        #(END_AT - RELEASE_AT);

        // the count means nothing unless the outputs were unknown before reset and enough edges were seen
        if (before_reset == 0) begin
            unknowns++;
            $display("outputs were already known before reset");
        end
        if (samples < MIN_SAMPLES) begin
            unknowns++;
            $display("only %0d edges sampled", samples);
        end
        $display("sampled %0d clock edges after reset", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
