`timescale 1ns / 1ps

// Self-checking testbench for chopgen against a period-by-period reference model.
module chopgen_tb;

    localparam real PERIOD = 4.808;
    localparam int FRAME = 26;
    localparam int HALF = 13;
    localparam int C_SLOT = 6;
    localparam int RANDOM_EVENTS = 400;
    localparam int MIN_FRAMES = 60;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic chop_en = 1'b0;
    wire [2:0] out;

    chopgen dut (.in({chop_en, rst_n, clk}), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    // expected {C, B, A} after a given number of periods into a frame
    function automatic logic [2:0] expected_at(input int position);
        logic [2:0] state;
        state = 3'b000;
        for (int step = 0; step < position; step++) begin
            if (step % HALF == 0) state[1] = ~state[1];
            else if (step % HALF == C_SLOT) state[2] = ~state[2];
            else state[0] = ~state[0];
        end
        return state;
    endfunction

    // reference model
    logic [1:0] model_reset = 2'b00;
    logic [1:0] model_enable = 2'b00;
    int position = 0;
    bit stepped = 0;
    bit reset_seen = 0;
    bit checking = 0;
    int frames = 0;
    int chopped_periods = 0;

    always @(negedge rst_n) begin
        model_reset = 2'b00;
        model_enable = 2'b00;
        position = 0;
        reset_seen = 1;
        checking = 1;
    end

    always @(negedge clk) begin
        if (!rst_n) begin
            model_reset = 2'b00;
            model_enable = 2'b00;
            position = 0;
        end else begin
            if (model_reset[1]) begin
                if (position != 0 || model_enable[1]) begin
                    position = (position + 1) % FRAME;
                    stepped = 1;
                    chopped_periods++;
                    if (position == 0) frames++;
                end
                model_enable = {model_enable[0], chop_en};
            end
            model_reset = {model_reset[0], 1'b1};
        end
    end

    // checks at the rising edge, where the chopper flip-flops sample
    int failures = 0;
    int compares = 0;
    logic [2:0] previous = 3'b000;
    logic [2:0] difference;
    int changed;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT) $display("%0.3f ns: %s", $realtime, message);
    endtask

    always @(posedge clk) if (checking) begin
        compares++;
        if (out !== expected_at(position))
            fail($sformatf("output %b, model %b at frame position %0d", out, expected_at(position), position));

        difference = out ^ previous;
        changed = int'(difference[0]) + int'(difference[1]) + int'(difference[2]);
        if (!$isunknown(out) && !reset_seen) begin
            if (changed > 1) fail($sformatf("%0d outputs changed in one period (%b to %b)", changed, previous, out));
            if (stepped && changed == 0) fail($sformatf("no output changed in a chopping period (%b)", out));
        end

        previous = out;
        stepped = 0;
        reset_seen = !rst_n;
    end

    // stimulus, applied between clock edges
    task automatic wait_periods(input int count, input real offset);
        repeat (count) @(posedge clk);
        #(offset);
    endtask

    int unsigned seed = 32'd26;
    int unsigned draw;

    function automatic real random_offset();
        int unsigned pick;
        pick = $urandom(seed) % 8;
        return (pick < 4) ? 0.3 + 0.5 * pick : 2.7 + 0.5 * (pick - 4);
    endfunction

    initial begin
        // power-up reset
        #1 rst_n = 1'b0;
        wait_periods(5, 1.0);
        rst_n = 1'b1;

        // enable mid-period, run four frames, drop it mid-frame
        wait_periods(6, 3.1);
        chop_en = 1'b1;
        wait_periods(4 * FRAME + 9, 1.0);
        chop_en = 1'b0;
        wait_periods(2 * FRAME, 1.0);

        // one-period enable pulse while idle starts a whole frame
        chop_en = 1'b1;
        wait_periods(1, 1.0);
        chop_en = 1'b0;
        wait_periods(2 * FRAME, 1.0);

        // enable dropped and raised again within one frame keeps chopping
        chop_en = 1'b1;
        wait_periods(FRAME + 3, 1.0);
        chop_en = 1'b0;
        wait_periods(8, 1.0);
        chop_en = 1'b1;
        wait_periods(2 * FRAME, 1.0);

        // reset mid-frame while chopping, then a sub-period reset pulse
        rst_n = 1'b0;
        wait_periods(3, 3.5);
        rst_n = 1'b1;
        wait_periods(FRAME + 11, 0.9);
        rst_n = 1'b0;
        #(1.2);
        rst_n = 1'b1;
        wait_periods(2 * FRAME, 1.0);

        // random schedule: mostly enable toggles, some reset pulses
        repeat (RANDOM_EVENTS) begin
            draw = $urandom(seed) % 100;
            wait_periods(1 + $urandom(seed) % 40, random_offset());
            if (draw < 88) begin
                chop_en = ~chop_en;
            end else begin
                rst_n = 1'b0;
                wait_periods(1 + $urandom(seed) % 3, random_offset());
                rst_n = 1'b1;
            end
        end

        // let the last frame finish
        chop_en = 1'b0;
        wait_periods(2 * FRAME, 1.0);
        if (out !== 3'b000) fail($sformatf("outputs %b after the last frame", out));

        if (frames < MIN_FRAMES) fail($sformatf("only %0d whole frames were checked", frames));
        $display("checked %0d rising edges, %0d chopping periods, %0d whole frames", compares, chopped_periods, frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
