`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       enable,
    input  logic       pulse,
    input  logic       trim_hold,
    input  logic       cmp,
    input  logic [5:0] t,
    input  logic       trip,
    input  logic       lost,
    input  logic [5:0] code,
    input  logic [3:0] cint,
    input  logic [2:0] start,
    output logic       bias_on,
    output logic       cal,
    output logic       hold,
    output logic       drive,
    output logic       ready,
    output logic       compliance,
    output logic       fault,
    output logic [4:0] trim,
    output logic [5:0] code_q,
    output logic [3:0] cint_q,
    output logic [2:0] start_q
);

    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam logic [5:0] IDLE_CODE = 6'd63;
    localparam int BIAS_CYCLES = 10;
    localparam int DECISION_CYCLES = 3;
    localparam int SAR_CYCLES = 5 * DECISION_CYCLES;
    localparam int PRESET_CYCLES = 8;
    localparam int WINDUP_CYCLES = 32;
    localparam int SWING_CYCLES = 2;
    localparam int SWING_LEVELS = 3;

    typedef enum logic [1:0] {IDLE, PRESET, DRIVING} pulse_state_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       run;

    always_ff @(posedge clk or negedge enable)
        if (!enable) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];
    assign bias_on = run;

    // power-up and trim search
    logic [4:0] step;
    logic [4:0] sar;
    logic [4:0] sar_next;
    logic       sar_active;
    logic       decide;
    logic [1:0] phase;
    logic [2:0] bit_index;

    // three cycles a decision: n1 swings far from the trip level in calibration and comes back slowly on the
    // small current of a code near the best one, so with two a decision could follow the one before.
    // phase and bit_index count the decisions, because a divider on step would take more area than the rest
    assign sar_active = cal && step < BIAS_CYCLES + SAR_CYCLES;
    assign decide = sar_active && phase == 2'(DECISION_CYCLES - 1);

    always_comb begin
        sar_next = sar;
        if (decide) begin
            sar_next[bit_index] = cmp;
            if (bit_index != 0) sar_next[bit_index - 1] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            step <= '0;
            cal <= 1'b0;
            ready <= 1'b0;
            sar <= MID_SCALE;
            trim <= MID_SCALE;
            phase <= '0;
            bit_index <= 3'd4;
        end else begin
            if (decide) begin
                phase <= '0;
                bit_index <= bit_index - 1'b1;
            end else if (sar_active) begin
                phase <= phase + 1'b1;
            end
            sar <= sar_next;
            trim <= trim_hold ? MID_SCALE : sar_next;
            if (!ready) step <= step + 1'b1;
            if (step == BIAS_CYCLES - 1) cal <= 1'b1;
            if (step == BIAS_CYCLES + SAR_CYCLES - 1) begin
                cal <= 1'b0;
                ready <= 1'b1;
            end
        end

    // pulse control and wind-up guard
    // reset drops drive at once, but stim needs up to 35 ns to reach rail0, so code_q resets
    // to full scale rather than zero: its bits can only turn on, and the sense conductance
    // never opens under a driven electrode
    pulse_state_t state;
    logic         pulse_last;
    logic         pulse_start;
    logic         driving;
    logic         windup;
    logic         tripped;
    logic         swinging;
    logic [2:0]   preset_count;
    logic [4:0]   top_count;

    // sense clamp trip, asynchronous to clk
    logic [1:0] trip_sync;

    always_ff @(posedge clk or negedge run)
        if (!run) trip_sync <= '0;
        else      trip_sync <= {trip_sync[0], trip};

    // stopped clock
    // lost sets lost_sync at once and the pulse state is reset from it, so the state leaves reset two edges
    // after lost falls rather than at an arbitrary time near an edge
    logic [1:0] lost_sync;
    logic       pulse_run;

    always_ff @(posedge clk or posedge lost)
        if (lost) lost_sync <= 2'b11;
        else      lost_sync <= {lost_sync[0], 1'b0};

    assign pulse_run = run && !lost_sync[1];

    // swing of the selected level between edges
    localparam int COUNT_BITS = $clog2(SWING_CYCLES + 1);

    logic [2:0]            level;
    logic [2:0]            level_q;
    logic                  level_valid;
    logic signed [3:0]     change;
    logic                  falling;
    logic                  change_fell;
    logic                  swing;
    logic [COUNT_BITS-1:0] swing_count;
    logic [COUNT_BITS-1:0] swing_count_next;

    always_comb begin
        level = '0;
        for (int index = 0; index < 6; index++) level = level + 3'(t[index]);
    end

    assign change = signed'({1'b0, level}) - signed'({1'b0, level_q});
    assign falling = change < 0;
    assign swing = level_valid && (change >= SWING_LEVELS || change <= -SWING_LEVELS);

    always_comb begin
        if (!swing)
            swing_count_next = '0;
        else if (swing_count != 0 && falling != change_fell)
            swing_count_next = swing_count + 1'b1;
        else
            swing_count_next = 1;
    end

    // ways to end a driven pulse
    assign pulse_start = ready && pulse && !pulse_last && !lost_sync[1];
    assign driving = state == DRIVING && pulse;
    assign windup = driving && t[5] && top_count == WINDUP_CYCLES - 1;
    assign tripped = driving && trip_sync[1];
    assign swinging = driving && swing_count_next == SWING_CYCLES;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            pulse_last <= 1'b0;
            compliance <= 1'b0;
            code_q <= IDLE_CODE;
            cint_q <= '0;
            start_q <= 3'd1;
        end else begin
            pulse_last <= pulse;

            if (pulse_start) begin
                code_q <= code;
                cint_q <= cint;
                start_q <= start;
                compliance <= 1'b0;
            end else if (windup) begin
                compliance <= 1'b1;
            end
        end

    // fault_flag has lost as its one asynchronous control, and reset clears it at the next edge, so run masks it
    // until then
    logic fault_flag;

    always_ff @(posedge clk or posedge lost)
        if (lost)                         fault_flag <= 1'b1;
        else if (!run || pulse_start)     fault_flag <= 1'b0;
        else if (tripped || swinging)     fault_flag <= 1'b1;

    assign fault = run && fault_flag;

    always_ff @(posedge clk or negedge pulse_run)
        if (!pulse_run) begin
            state <= IDLE;
            preset_count <= '0;
            top_count <= '0;
            level_q <= '0;
            level_valid <= 1'b0;
            change_fell <= 1'b0;
            swing_count <= '0;
            drive <= 1'b0;
            hold <= 1'b1;
        end else begin
            if (pulse_start) begin
                preset_count <= '0;
                state <= PRESET;
            end else if (!pulse) begin
                state <= IDLE;
                drive <= 1'b0;
                hold <= 1'b1;
            end else begin
                case (state)
                    PRESET: begin
                        preset_count <= preset_count + 1'b1;
                        if (preset_count == PRESET_CYCLES - 1) begin
                            top_count <= '0;
                            level_valid <= 1'b0;
                            if (code_q != 0) begin
                                state <= DRIVING;
                                drive <= 1'b1;
                                hold <= 1'b0;
                            end else begin
                                state <= IDLE;
                            end
                        end
                    end

                    DRIVING: begin
                        level_q <= level;
                        level_valid <= 1'b1;
                        change_fell <= falling;
                        swing_count <= swing_count_next;

                        if (!t[5])       top_count <= '0;
                        else if (!windup) top_count <= top_count + 1'b1;

                        if (windup || tripped || swinging) begin
                            state <= IDLE;
                            drive <= 1'b0;
                            hold <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end

endmodule
