// Behavioural line, detector and divider for the first closed loop in ngspice.
`timescale 1ns/1ps
module behav_blocks #(
    parameter real TAP0_PS = 190.0,
    parameter real COARSE_PS = 45.0,
    parameter real STARVED0_PS = 25.0,
    parameter real OFFSET_PS = 0.0
) (
    input  logic       clk,
    input  logic [9:0] tap_sel,
    input  logic [5:0] fine,
    output logic [7:0] word,
    output logic [1:0] harm,
    output logic       ctl_clk,
    output logic       slave
);
    logic       master = 1'b0;
    logic       half = 1'b0;
    logic [2:0] count = 3'd0;
    logic [7:0] shift = 8'd0;
    logic       decision = 1'b0;
    logic       load = 1'b0;
    logic [5:0] fine_seen = 6'd0;
    logic [9:0] tap_seen = 10'd1;
    real        segment;

    initial begin
        word = 8'd0;
        harm = 2'b11;
        ctl_clk = 1'b0;
        slave = 1'b0;
    end

    // segment delay from the plan's tables, codes as the code register holds them
    function automatic real segment_ps(input logic [9:0] taps, input logic [5:0] code);
        int tap = 0;
        for (int i = 0; i < 10; i++)
            if (taps[i]) tap = i;
        return TAP0_PS + COARSE_PS * tap + STARVED0_PS * 72.0 / (72.0 - code) - STARVED0_PS;
    endfunction

    always @(negedge ctl_clk) begin
        fine_seen <= fine;
        tap_seen <= tap_sel;
    end

    always_comb segment = segment_ps(tap_seen, fine_seen);

    // master and slave lines, and segment 2's output
    always @(clk) begin
        master <= #((4.0 * segment + OFFSET_PS) / 1000.0) clk;
        half <= #(2.0 * segment / 1000.0) clk;
        slave <= #(segment / 1000.0) clk;
    end

    // harmonic samples: reference high at segment 2's rise, low at its fall
    always @(posedge half) harm[0] <= clk;
    always @(negedge half) harm[1] <= ~clk;

    // detector: late when the reference is already high at the master edge
    always @(posedge master) decision <= clk;

    // decisions shift on the falling input edge, word loads on load
    always @(negedge clk) begin
        shift <= {shift[6:0], decision};
        if (load) word <= shift;
    end

    // divide by eight, load four input cycles from the ctl_clk rise
    always @(posedge clk) begin
        count <= count + 3'd1;
        ctl_clk <= (count + 3'd1) >= 3'd4;
        load <= (count + 3'd1) == 3'd0;
    end
endmodule
