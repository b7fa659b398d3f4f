// First closed loop: behavioural blocks around the logic, one Icarus instance (libvvp runs once a process).
`timescale 1ns/1ps
module behav_loop #(
    parameter int PRESET_TAP = 0,
    parameter int PRESET_FINE = 0,
    parameter bit FORCE = 1
) (
    input  logic       clk,
    output logic [5:0] fine,
    output logic       locked,
    output logic       ctl_clk,
    output logic       slave
);
    logic [7:0] word;
    logic [9:0] tap_sel;
    logic       iref_en;
    logic [4:0] trim_i;
    logic [3:0] trim_tc;
    logic       out_of_range;

    logic [1:0] harm;

    behav_blocks line (.clk, .tap_sel, .fine, .word, .harm, .ctl_clk, .slave);

    loop_harness #(.PRESET_TAP(PRESET_TAP), .PRESET_FINE(PRESET_FINE), .FORCE(FORCE)) logic_side (
        .ctl_clk, .word, .harm, .tap_sel, .fine, .iref_en, .trim_i, .trim_tc, .locked, .out_of_range
    );
endmodule
