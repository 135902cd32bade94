`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       enable,
    input  logic       pulse,
    input  logic       trim_hold,
    input  logic       cmp,
    input  logic       top,
    input  logic [5:0] code,
    input  logic [3:0] cint,
    input  logic [2:0] start,
    output logic       bias_on,
    output logic       cal,
    output logic       hold,
    output logic       drive,
    output logic       ready,
    output logic       compliance,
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
    logic [2:0]   preset_count;
    logic [4:0]   top_count;

    assign pulse_start = ready && pulse && !pulse_last;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            state <= IDLE;
            pulse_last <= 1'b0;
            preset_count <= '0;
            top_count <= '0;
            compliance <= 1'b0;
            code_q <= IDLE_CODE;
            cint_q <= '0;
            start_q <= 3'd1;
            drive <= 1'b0;
            hold <= 1'b1;
        end else begin
            pulse_last <= pulse;

            if (pulse_start) begin
                code_q <= code;
                cint_q <= cint;
                start_q <= start;
                compliance <= 1'b0;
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
                        if (!top) begin
                            top_count <= '0;
                        end else if (top_count == WINDUP_CYCLES - 1) begin
                            state <= IDLE;
                            drive <= 1'b0;
                            hold <= 1'b1;
                            compliance <= 1'b1;
                        end else begin
                            top_count <= top_count + 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end

endmodule
