// Loop-run wrapper: resets dll_ctrl onto the preset codes and forces tracking there.
`timescale 1ns/1ps
module loop_harness #(
    parameter int PRESET_TAP = 0,
    parameter int PRESET_FINE = 0,
    parameter int TRIM_I_RESET = 16,
    parameter int TRIM_TC_RESET = 8,
    parameter bit DUMP = 0,
    parameter int UPDATE_CYCLES = 3
) (
    input  logic       ctl_clk,
    input  logic [7:0] word,
    input  logic [1:0] harm,
    output logic [9:0] tap_sel,
    output logic [5:0] fine,
    output logic [5:0] slave_fine,
    output logic       iref_en,
    output logic [4:0] trim_i,
    output logic [3:0] trim_tc,
    output logic       locked,
    output logic       out_of_range,
    output logic       done
);
    logic       rst_n;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    int         step = 0;
    int         held = 0;

    dll_ctrl #(
        .TRIM_I_RESET(TRIM_I_RESET), .TRIM_TC_RESET(TRIM_TC_RESET),
        .TAP_RESET(PRESET_TAP), .FINE_RESET(PRESET_FINE)
    ) control (
        .ctl_clk, .rst_n, .word, .harm, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .tap_sel, .fine, .slave_fine, .iref_en, .trim_i, .trim_tc, .locked, .out_of_range
    );

    // Switching of the logic for the flow's power figure, with DUMP set or on
    // +dll_ctrl_vcd=PATH; the scope is loop_harness.control
    string dump_path;

    initial begin
        if (!$value$plusargs("dll_ctrl_vcd=%s", dump_path) && DUMP)
            dump_path = "dll_ctrl.vcd";
        if (dump_path != "") begin
            $dumpfile(dump_path);
            $dumpvars(0, control);
        end
    end

    // Reset from time zero. An assignment in an initial block is a falling edge at
    // time zero, so the reset values reach the outputs before the first clock edge
    // and the analog lines never pass through a default level.
    initial rst_n = 1'b0;

    // The codes come out of reset at the preset, so the force that starts
    // tracking changes no code. It goes with the release of reset, since the
    // register bus samples it on the next rising edge.
    always @(negedge ctl_clk) begin
        step <= step + 1;
        reg_we <= 1'b0;
        if (step == 0) begin
            rst_n <= 1'b1;
            reg_we <= 1'b1;
            reg_addr <= 3'd0;
            reg_wdata <= 8'b0000_0011;
        end
    end

    // end of run: locked held for one update
    always @(negedge ctl_clk)
        held <= (step > 0 && locked) ? held + 1 : 0;
    assign done = held > UPDATE_CYCLES;

    // one record a logic cycle from the release of reset, taken on the falling
    // edge as the model takes its own
    always @(negedge ctl_clk)
        if (step > 0)
            $display("CYCLE %0d %0t tap_sel=%b fine=%0d slave=%0d locked=%b range=%b",
                     step - 1, $realtime, tap_sel, fine, slave_fine, locked, out_of_range);

    initial $timeformat(-12, 0, "", 0);
endmodule
