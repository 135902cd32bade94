`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 500.0;
    localparam int READY_EDGE = 27;
    localparam int DECISION_CYCLES = 3;
    localparam int FIRST_DECISION = READY_EDGE - 4 * DECISION_CYCLES;
    localparam int PRESET_CYCLES = 8;
    localparam int WINDUP_CYCLES = 32;
    localparam int SWING_CYCLES = 2;
    localparam int SWING_LEVELS = 3;
    localparam int TRIP_EDGES = 3;
    localparam logic [5:0] IDLE_CODE = 6'd63;
    localparam real RAIL0_NS = 50.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       enable = 1'b0;
    logic       pulse = 1'b0;
    logic       trim_hold = 1'b0;
    logic [5:0] t = '0;
    logic       trip = 1'b0;
    logic       lost = 1'b0;
    logic [5:0] code = '0;
    logic [3:0] cint = '0;
    logic [2:0] start = 3'd1;
    logic       cmp;

    logic       bias_on, cal, hold, drive, ready, compliance, fault;
    logic [4:0] trim;
    logic [5:0] code_q;
    logic [3:0] cint_q;
    logic [2:0] start_q;

    sequencer dut (.*);

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    function automatic logic [5:0] thermometer(input int level);
        return 6'((1 << level) - 1);
    endfunction

    // amplifier in calibration
    // The trim DAC subtracts 0.5 mV a step about code 16, less a half step,
    // and cmp is high while the remaining offset is positive.
    int offset_uv = 0;

    function automatic int residual_uv(input int offset, input int code);
        return offset - (code - 16) * 500 - 250;
    endfunction

    assign cmp = residual_uv(offset_uv, int'(trim)) > 0;

    function automatic int searched_trim(input int offset);
        searched_trim = 0;
        for (int code = 31; code >= 0; code--)
            if (residual_uv(offset, code) > 0) return code;
    endfunction

    // reference model
    int         edges;
    int         preset_age;
    int         top_run;
    logic       in_pulse;
    logic       pulse_seen;
    logic [4:0] sar_model;
    logic [1:0] trip_stages;
    logic [1:0] lost_stages = '0;
    int         levels_seen;
    int         level_last;
    logic       fell_last;
    int         swing_run;
    logic       fault_flag_model;

    logic       bias_on_model, cal_model, drive_model, ready_model, compliance_model;
    logic [4:0] trim_model;
    logic [5:0] code_q_model;
    logic [3:0] cint_q_model;
    logic [2:0] start_q_model;

    task automatic model_reset();
        edges = 0;
        preset_age = 0;
        top_run = 0;
        in_pulse = 1'b0;
        pulse_seen = 1'b0;
        sar_model = 5'd16;
        trip_stages = '0;
        levels_seen = 0;
        level_last = 0;
        fell_last = 1'b0;
        swing_run = 0;
        fault_flag_model = 1'b0;
        bias_on_model = 1'b0;
        cal_model = 1'b0;
        drive_model = 1'b0;
        ready_model = 1'b0;
        compliance_model = 1'b0;
        trim_model = 5'd16;
        code_q_model = IDLE_CODE;
        cint_q_model = '0;
        start_q_model = 3'd1;
    endtask

    initial model_reset();

    always @(negedge enable) model_reset();

    // a stopped clock resets the pulse state at once and raises fault
    always @(posedge lost) begin
        lost_stages = 2'b11;
        fault_flag_model = 1'b1;
        in_pulse = 1'b0;
        drive_model = 1'b0;
    end

    always @(posedge clk) begin
        if (enable) model_edge();
        lost_stages = lost ? 2'b11 : {lost_stages[0], 1'b0};
    end

    task automatic model_edge();
        int   bit_tested;
        logic was_ready;
        logic held;
        logic started;
        logic tripped;
        int   level;
        int   change;

        edges++;
        was_ready = ready_model;

        // calibration
        bias_on_model = edges >= 2;
        if (edges >= FIRST_DECISION && edges <= READY_EDGE && (edges - FIRST_DECISION) % DECISION_CYCLES == 0) begin
            bit_tested = 4 - (edges - FIRST_DECISION) / DECISION_CYCLES;
            sar_model[bit_tested] = cmp;
            if (bit_tested > 0) sar_model[bit_tested - 1] = 1'b1;
        end
        if (edges >= 3) trim_model = trim_hold ? 5'd16 : sar_model;
        cal_model = edges >= 12 && edges < READY_EDGE;
        ready_model = edges >= READY_EDGE;

        // pulse, with the pulse state held idle until two edges after lost falls
        if (edges < 3) begin
            fault_flag_model = lost;
        end else begin
            held = lost_stages[1];
            started = was_ready && pulse && !pulse_seen && !held;
            tripped = trip_stages[1];
            if (started) begin
                in_pulse = 1'b1;
                preset_age = 0;
                code_q_model = code;
                cint_q_model = cint;
                start_q_model = start;
                compliance_model = 1'b0;
                fault_flag_model = lost;
            end else if (!pulse) begin
                in_pulse = 1'b0;
                drive_model = 1'b0;
            end else if (held) begin
                in_pulse = 1'b0;
            end else if (in_pulse && !drive_model) begin
                preset_age++;
                if (preset_age == PRESET_CYCLES) begin
                    top_run = 0;
                    levels_seen = 0;
                    swing_run = 0;
                    if (code_q_model != 0) drive_model = 1'b1;
                    else in_pulse = 1'b0;
                end
            end else if (drive_model) begin
                top_run = t[5] ? top_run + 1 : 0;
                level = $countones(t);
                change = level - level_last;
                if (levels_seen == 0 || change < SWING_LEVELS && change > -SWING_LEVELS) swing_run = 0;
                else if (swing_run > 0 && (change < 0) != fell_last) swing_run++;
                else swing_run = 1;
                fell_last = change < 0;
                level_last = level;
                levels_seen++;
                if (top_run == WINDUP_CYCLES) compliance_model = 1'b1;
                if (tripped || swing_run == SWING_CYCLES) fault_flag_model = 1'b1;
                if (top_run == WINDUP_CYCLES || tripped || swing_run == SWING_CYCLES) begin
                    in_pulse = 1'b0;
                    drive_model = 1'b0;
                end
            end
            pulse_seen = pulse;
            trip_stages = {trip_stages[0], trip};
        end
    endtask

    // checks
    int failures = 0;
    int checks = 0;
    string scenario = "start";

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20) $display("FAIL %s at %0t ns: %s", scenario, $time, what);
        end
    endtask

    task automatic compare_model();
        expect_true(bias_on === bias_on_model, $sformatf("bias_on %b, model %b", bias_on, bias_on_model));
        expect_true(cal === cal_model, $sformatf("cal %b, model %b", cal, cal_model));
        expect_true(hold === !drive_model, $sformatf("hold %b, model %b", hold, !drive_model));
        expect_true(drive === drive_model, $sformatf("drive %b, model %b", drive, drive_model));
        expect_true(ready === ready_model, $sformatf("ready %b, model %b", ready, ready_model));
        expect_true(compliance === compliance_model, $sformatf("compliance %b, model %b", compliance, compliance_model));
        expect_true(fault === (bias_on_model && fault_flag_model), $sformatf("fault %b, model %b", fault, bias_on_model && fault_flag_model));
        expect_true(trim === trim_model, $sformatf("trim %0d, model %0d", trim, trim_model));
        expect_true(code_q === code_q_model, $sformatf("code_q %0d, model %0d", code_q, code_q_model));
        expect_true(cint_q === cint_q_model, $sformatf("cint_q %0d, model %0d", cint_q, cint_q_model));
        expect_true(start_q === start_q_model, $sformatf("start_q %0d, model %0d", start_q, start_q_model));
        expect_true(!drive || !hold, "drive and hold both high");
        expect_true(!drive || ready && code_q != 0, "drive without ready or with code 0");
    endtask

    // every mid-cycle, before the inputs move
    always @(negedge clk) compare_model();

    // no bit of code_q may fall until stim has had time to reach rail0
    realtime    drive_fell_at = -1.0e9;
    logic       drive_last = 1'b0;
    logic [5:0] code_q_last = IDLE_CODE;

    always @(drive or code_q) begin
        if (drive_last === 1'b1 && drive === 1'b0) drive_fell_at = $realtime;
        drive_last = drive;
        if ((code_q_last & ~code_q) != 0)
            expect_true(drive === 1'b0 && $realtime - drive_fell_at >= RAIL0_NS,
                        $sformatf("code_q fell from %0d to %0d %0.1f ns after drive", code_q_last, code_q, $realtime - drive_fell_at));
        code_q_last = code_q;
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic power_up(input int offset);
        enable = 1'b0;
        cycles(2);
        offset_uv = offset;
        enable = 1'b1;
    endtask

    task automatic wait_ready(output int edge_count);
        edge_count = 0;
        while (!ready && edge_count < 40) begin
            @(posedge clk);
            #(PERIOD / 4) edge_count++;
        end
        @(negedge clk);
    endtask

    task automatic start_pulse(input logic [5:0] new_code, input logic [3:0] new_cint, input logic [2:0] new_start);
        code = new_code;
        cint = new_cint;
        start = new_start;
        pulse = 1'b1;
    endtask

    // pulse raised, then the preset, ending on the first driven cycle
    task automatic drive_pulse(input logic [5:0] new_code, input logic [3:0] new_cint, input logic [2:0] new_start);
        start_pulse(new_code, new_cint, new_start);
        cycles(PRESET_CYCLES + 1);
        expect_true(drive, "pulse not driving after its preset");
    endtask

    // one level a cycle, each set before the edge that samples it
    // the levels come in through a variable, because vvp 13 crashes on an assignment pattern passed straight
    // to a dynamic array argument
    int levels[];

    task automatic apply_levels(input int sequence_levels[]);
        foreach (sequence_levels[index]) begin
            t = thermometer(sequence_levels[index]);
            @(negedge clk);
        end
    endtask

    task automatic edges_to_drop(output int edge_count);
        edge_count = 0;
        while (drive && edge_count < 10) begin
            @(posedge clk);
            #1 edge_count++;
        end
    endtask

    int clock_edges = 0;
    int edges_before;

    always @(clk) clock_edges++;

    // scenarios
    int offsets[] = '{-9000, -7750, -7600, -3100, -250, 0, 260, 2600, 7700, 7800, 9000};

    initial begin
        int ready_at;
        int drop_edges;

        // calibration over the trim range and past both ends
        foreach (offsets[index]) begin
            scenario = $sformatf("calibration at %0d uV", offsets[index]);
            power_up(offsets[index]);
            wait_ready(ready_at);
            expect_true(ready_at == READY_EDGE, $sformatf("ready after %0d edges", ready_at));
            expect_true(trim == searched_trim(offsets[index]), $sformatf("trim %0d, search gives %0d", trim, searched_trim(offsets[index])));
            if (offsets[index] > -7750 && offsets[index] <= 7750)
                expect_true(residual_uv(offsets[index], trim) > 0 && residual_uv(offsets[index], trim) <= 500,
                            $sformatf("residual %0d uV", residual_uv(offsets[index], trim)));
            expect_true(!cal && hold && !drive, "calibration left cal, hold or drive wrong");
            cycles(3);
        end

        // trim held at mid-scale
        scenario = "trim_hold";
        trim_hold = 1'b1;
        power_up(3000);
        for (int edge_count = 1; edge_count <= 30; edge_count++) begin
            @(negedge clk);
            expect_true(trim == 5'd16, $sformatf("trim %0d with trim_hold", trim));
            expect_true(ready == (edge_count >= READY_EDGE), $sformatf("ready %b after %0d edges", ready, edge_count));
        end
        trim_hold = 1'b0;

        // pulse raised before ready
        scenario = "pulse before ready";
        power_up(1000);
        cycles(15);
        start_pulse(6'd32, 4'd1, 3'd3);
        cycles(30);
        expect_true(ready && hold && !drive && code_q == IDLE_CODE, "a pulse that was high at ready started");
        pulse = 1'b0;
        cycles(3);

        // normal pulse
        scenario = "pulse";
        start_pulse(6'd32, 4'd1, 3'd3);
        @(posedge clk);
        #(PERIOD / 4) expect_true(code_q == 32 && cint_q == 1 && start_q == 3, "code, cint and start not latched at the first edge");
        for (int edge_count = 1; edge_count <= PRESET_CYCLES; edge_count++) begin
            @(posedge clk);
            #(PERIOD / 4) expect_true(drive == (edge_count == PRESET_CYCLES) && hold == (edge_count < PRESET_CYCLES),
                        $sformatf("drive %b hold %b at %0d edges into the pulse", drive, hold, edge_count));
        end

        // code, cint and start moved mid-pulse
        scenario = "code change mid-pulse";
        code = 6'd63;
        cint = 4'd14;
        start = 3'd6;
        cycles(20);
        expect_true(drive && code_q == 32 && cint_q == 1 && start_q == 3, "latched values moved mid-pulse");

        // pulse end
        scenario = "pulse end";
        pulse = 1'b0;
        @(posedge clk);
        #(PERIOD / 4) expect_true(!drive && hold, "drive still high on the edge after pulse fell");
        cycles(4);

        // start and cint changed between pulses
        scenario = "second pulse";
        start_pulse(6'd1, 4'd14, 3'd1);
        cycles(PRESET_CYCLES + 1);
        expect_true(drive && code_q == 1 && cint_q == 14 && start_q == 1, "second pulse took the wrong settings");
        pulse = 1'b0;
        cycles(3);

        // pulse that ends in preset
        scenario = "short pulse";
        start_pulse(6'd2, 4'd11, 3'd1);
        cycles(4);
        pulse = 1'b0;
        cycles(PRESET_CYCLES + 2);
        expect_true(!drive && hold && code_q == 2, "pulse ended in preset still drove");

        // code 0
        scenario = "code 0";
        start_pulse(6'd0, 4'd5, 3'd2);
        cycles(PRESET_CYCLES + 20);
        expect_true(!drive && hold && code_q == 0 && cint_q == 5 && start_q == 2, "code 0 drove the electrode");
        pulse = 1'b0;
        cycles(3);

        // top for one cycle short of the guard
        scenario = "top short of the guard";
        t = thermometer(5);
        start_pulse(6'd63, 4'd0, 3'd6);
        cycles(PRESET_CYCLES + 1);
        t = thermometer(6);
        cycles(WINDUP_CYCLES - 1);
        t = thermometer(5);
        cycles(2);
        expect_true(drive && !compliance && !fault, "guard tripped after 31 cycles at the top level");

        // wind-up guard
        scenario = "wind-up guard";
        t = thermometer(6);
        for (int edge_count = 1; edge_count <= WINDUP_CYCLES + 2; edge_count++) begin
            @(negedge clk);
            expect_true(drive == (edge_count < WINDUP_CYCLES) && compliance == (edge_count >= WINDUP_CYCLES),
                        $sformatf("drive %b compliance %b after %0d cycles at the top level", drive, compliance, edge_count));
        end
        cycles(10);
        t = thermometer(5);
        expect_true(!drive && hold && compliance && !fault, "guard did not hold the channel idle, or raised fault");
        pulse = 1'b0;
        cycles(5);
        expect_true(compliance, "compliance fell with pulse");
        start_pulse(6'd63, 4'd0, 3'd6);
        @(posedge clk);
        #(PERIOD / 4) expect_true(!compliance, "compliance still high at the next pulse");
        cycles(PRESET_CYCLES + 3);

        // enable lost mid-pulse
        scenario = "enable fall";
        t = thermometer(6);
        cycles(WINDUP_CYCLES + 1);
        expect_true(compliance, "guard did not trip");
        t = thermometer(5);
        #(PERIOD / 8) enable = 1'b0;
        #10 expect_true(!bias_on && !cal && hold && !drive && !ready && !compliance && !fault && trim == 16 && code_q == IDLE_CODE
                       && cint_q == 0 && start_q == 1, "outputs not reset at once by enable");
        pulse = 1'b0;
        cycles(3);

        // recalibration after enable returns
        scenario = "recalibration";
        t = thermometer(3);
        power_up(-2000);
        wait_ready(ready_at);
        expect_true(ready_at == READY_EDGE && trim == searched_trim(-2000), "second power-up");
        cycles(3);

        // sense clamp trip while idle
        scenario = "trip while idle";
        #(PERIOD / 8) trip = 1'b1;
        cycles(6);
        expect_true(!drive && hold && !fault && !compliance, "a trip while idle had an effect");
        trip = 1'b0;
        cycles(3);

        // sense clamp trip mid-pulse
        scenario = "trip mid-pulse";
        drive_pulse(6'd32, 4'd1, 3'd3);
        cycles(10);
        #(PERIOD / 8) trip = 1'b1;
        edges_to_drop(drop_edges);
        expect_true(drop_edges <= TRIP_EDGES, $sformatf("drive fell %0d edges after trip rose", drop_edges));
        expect_true(fault && !compliance && hold, "trip left fault low, compliance high or hold low");
        cycles(4);
        trip = 1'b0;
        cycles(6);
        expect_true(!drive && hold && fault, "the pulse resumed after trip fell");
        pulse = 1'b0;
        cycles(3);
        expect_true(fault, "fault fell with pulse");

        // fault cleared at the next pulse, then a steady loop
        scenario = "neighbouring levels";
        start_pulse(6'd32, 4'd1, 3'd3);
        @(posedge clk);
        #(PERIOD / 4) expect_true(!fault, "fault still high at the next pulse");
        cycles(PRESET_CYCLES + 1);
        expect_true(drive, "pulse after a trip not driving");
        for (int cycle = 0; cycle < 200; cycle++) begin
            t = thermometer(3 + cycle % 2);
            @(negedge clk);
        end
        expect_true(drive && !fault, "two neighbouring levels ended the pulse");

        // level changes of exactly two, alternating in sign
        scenario = "two-level swings";
        for (int cycle = 0; cycle < 60; cycle++) begin
            t = thermometer(cycle % 2 == 0 ? 2 : 4);
            @(negedge clk);
        end
        for (int cycle = 0; cycle < 60; cycle++) begin
            t = thermometer(cycle % 2 == 0 ? 1 : 3);
            @(negedge clk);
        end
        expect_true(drive && !fault, "swings of two levels ended the pulse");

        // large swings broken by a small change or by a repeated sign restart the count
        scenario = "broken swings";
        levels = '{3, 0, 0, 3, 6, 5, 2, 2, 5, 4, 1, 1, 4, 4, 1, 2};
        apply_levels(levels);
        expect_true(drive && !fault, "swings that were not two alternating in a row ended the pulse");

        // the shorted-lead sequence, from level 5
        scenario = "swing fault";
        levels = '{3, 5, 0};
        apply_levels(levels);
        expect_true(drive && !fault, "pulse ended before the second swing");
        t = thermometer(4);
        @(posedge clk);
        #1 expect_true(!drive && hold && fault && !compliance, "the second swing in a row did not end the pulse with fault alone");
        levels = '{3, 0, 3};
        apply_levels(levels);
        expect_true(!drive && hold && fault, "the pulse resumed after the swings");
        pulse = 1'b0;
        cycles(3);

        // swings at the end of one pulse and at the start of the next count afresh
        scenario = "swing count per pulse";
        t = thermometer(5);
        drive_pulse(6'd32, 4'd1, 3'd3);
        expect_true(!fault, "fault still high at the next pulse");
        levels = '{5, 0};
        apply_levels(levels);
        t = thermometer(4);
        pulse = 1'b0;
        cycles(3);
        expect_true(!fault, "a second swing on the edge that saw pulse fall raised fault");
        t = thermometer(0);
        drive_pulse(6'd32, 4'd1, 3'd3);
        levels = '{0, 3, 3, 2};
        apply_levels(levels);
        expect_true(drive && !fault, "the count carried over from the pulse before");

        // lost with the clock stopped low
        scenario = "clock stopped low";
        cycles(5);
        clock_running = 1'b0;
        #(4 * PERIOD);
        edges_before = clock_edges;
        lost = 1'b1;
        #1 expect_true(!drive && hold && fault && !compliance, "lost did not drop drive and raise fault at once");
        #(2 * PERIOD);
        expect_true(clock_edges == edges_before && clk == 1'b0, "the clock moved while stopped");
        expect_true(!drive && hold && fault && code_q == 32, "state or code_q moved while the clock was stopped");

        // clock back with pulse still high, lost falling after a few edges as the monitor sees them
        scenario = "clock restart, pulse high";
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk) lost = 1'b0;
        cycles(PRESET_CYCLES + 12);
        expect_true(!drive && hold && fault, "a pulse still high started again after the clock returned");
        pulse = 1'b0;
        cycles(3);
        expect_true(fault, "fault fell with pulse");
        start_pulse(6'd32, 4'd1, 3'd3);
        @(posedge clk);
        #(PERIOD / 4) expect_true(!fault, "fault still high at the next pulse");
        cycles(PRESET_CYCLES + 1);
        expect_true(drive && code_q == 32, "no pulse after pulse fell and rose");

        // lost with the clock stopped high
        scenario = "clock stopped high";
        cycles(5);
        @(posedge clk);
        #1 clock_running = 1'b0;
        #(3 * PERIOD);
        edges_before = clock_edges;
        lost = 1'b1;
        #1 expect_true(!drive && hold && fault, "lost did not drop drive and raise fault at once");
        #(2 * PERIOD);
        expect_true(clock_edges == edges_before && clk == 1'b1, "the clock moved while stopped");
        clock_running = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) lost = 1'b0;
        cycles(PRESET_CYCLES + 4);
        expect_true(!drive && hold && fault, "a pulse still high started again after the clock returned");
        pulse = 1'b0;
        cycles(3);
        drive_pulse(6'd32, 4'd1, 3'd3);
        expect_true(!fault, "fault still high at the next pulse");

        // swings of exactly three levels
        scenario = "three-level swings";
        levels = '{3, 0};
        apply_levels(levels);
        expect_true(drive && !fault, "pulse ended before the second swing");
        t = thermometer(3);
        @(posedge clk);
        #1 expect_true(!drive && hold && fault && !compliance, "the second swing of three levels did not end the pulse");
        pulse = 1'b0;
        cycles(3);

        // enable lost while driving
        scenario = "enable fall while driving";
        start_pulse(6'd32, 4'd1, 3'd3);
        cycles(PRESET_CYCLES + 4);
        expect_true(drive && code_q == 32, "pulse not driving");
        #(PERIOD / 8) enable = 1'b0;
        #1 expect_true(!drive && hold && code_q[5], "drive still high, or the sense conductance opened, at once after enable fell");
        pulse = 1'b0;
        cycles(3);
        expect_true(code_q == IDLE_CODE, $sformatf("code_q %0d at rest", code_q));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
