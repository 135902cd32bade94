`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 500.0;

    logic       clk = 1'bx;
    logic       enable = 1'bx;
    logic       pulse = 1'bx;
    logic       trim_hold = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] t = 'x;
    logic       trip = 1'bx;
    logic       lost = 1'bx;
    logic [5:0] code = 'x;
    logic [3:0] cint = 'x;
    logic [2:0] start = 'x;

    logic       bias_on, cal, hold, drive, ready, compliance, fault;
    logic [4:0] trim;
    logic [5:0] code_q;
    logic [3:0] cint_q;
    logic [2:0] start_q;

    sequencer dut (.*);

    logic [24:0] ever_unknown = '0;
    int samples = 0;

    // an output counts once, however often it is unknown
    task automatic sample_outputs(input string when);
        logic [24:0] outputs, unknown;
        outputs = {bias_on, cal, hold, drive, ready, compliance, fault, trim, code_q, cint_q, start_q};
        foreach (outputs[index]) unknown[index] = $isunknown(outputs[index]);
        if (unknown != 0) $display("unknown outputs %s at %0t ns: %b", when, $time, unknown);
        ever_unknown |= unknown;
        samples++;
    endtask

    // every input but enable unknown or toggling
    task automatic scramble(input int step);
        clk = step % 3 == 2 ? 1'bx : step[0];
        pulse = step % 4 == 0 ? 1'bx : step[1];
        trim_hold = step % 5 == 0 ? 1'bx : step[2];
        cmp = step % 3 == 0 ? 1'bx : step[0];
        t = step % 2 == 0 ? 'x : 6'(step * 11);
        trip = step % 3 == 2 ? 1'bx : step[1];
        lost = step % 4 == 1 ? 1'bx : step[2];
        code = step % 2 == 0 ? 'x : 6'(step * 7);
        cint = step % 3 == 1 ? 'x : 4'(step * 5);
        start = step % 2 == 1 ? 'x : 3'(step * 3);
    endtask

    initial begin
        // enable low from an unknown start, inputs unknown or toggling
        for (int step = 0; step < 8; step++) begin
            scramble(step);
            #(PERIOD / 4);
        end
        enable = 1'b0;
        for (int step = 0; step < 40; step++) begin
            scramble(step);
            #(PERIOD / 4);
            sample_outputs("in reset");
        end

        // a known clock and inputs after release
        clk = 1'b0;
        {pulse, trim_hold, cmp, trip, lost} = '0;
        t = '0;
        code = 6'd32;
        cint = 4'd1;
        start = 3'd3;
        #(PERIOD / 4);
        sample_outputs("before release");
        enable = 1'b1;
        for (int step = 0; step < 60; step++) begin
            #(PERIOD / 2) clk = !clk;
            if (step == 50) pulse = 1'b1;
            sample_outputs("after release");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
