`timescale 1ns/1ps

// d_cosim lists a vector's nodes from its top bit down, so the nodes of
// sequencer_io keep the port order of sequencer
module sequencer_cosim (
    input  logic [25:0] digital_in,
    output logic [24:0] digital_out
);

    logic       clk, enable, pulse, trim_hold, cmp;
    logic [5:0] t;
    logic       trip, lost;
    logic [5:0] code;
    logic [3:0] cint;
    logic [2:0] start;

    logic       bias_on, cal, hold, drive, ready, compliance, fault;
    logic [4:0] trim;
    logic [5:0] code_q;
    logic [3:0] cint_q;
    logic [2:0] start_q;

    assign {clk, enable, pulse, trim_hold, cmp, t, trip, lost, code, cint, start} = digital_in;
    assign digital_out = {bias_on, cal, hold, drive, ready, compliance, fault, trim, code_q, cint_q, start_q};

    sequencer core (.*);

endmodule
