`timescale 1ns/1ps

// Reset test: any X or Z on an output after reset is a failure
module dll_ctrl_reset_tb;

    logic       ctl_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] word = 8'h00;
    logic [1:0] harm = 2'b11;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = 3'd5;
    logic [7:0] reg_wdata = 8'h00;
    logic [7:0] reg_rdata;
    logic [9:0] tap_sel;
    logic [5:0] fine;
    logic [5:0] slave_fine;
    logic       iref_en;
    logic [4:0] trim_i;
    logic [3:0] trim_tc;
    logic       locked;
    logic       out_of_range;

    // Copy with preset codes, as the transistor loop run starts it
    localparam int PRESET_TAP = 3;
    localparam int PRESET_FINE = 41;
    logic [7:0] preset_rdata;
    logic [9:0] preset_tap_sel;
    logic [5:0] preset_fine, preset_slave_fine;
    logic       preset_iref_en, preset_locked, preset_out_of_range;
    logic [4:0] preset_trim_i;
    logic [3:0] preset_trim_tc;

    int failures = 0;
    int checks = 0;
    int seed = 11;

    dll_ctrl dut (.*);

    dll_ctrl #(.TAP_RESET(PRESET_TAP), .FINE_RESET(PRESET_FINE)) preset (
        .ctl_clk, .rst_n, .word, .harm, .reg_we, .reg_addr, .reg_wdata,
        .reg_rdata(preset_rdata), .tap_sel(preset_tap_sel), .fine(preset_fine),
        .slave_fine(preset_slave_fine), .iref_en(preset_iref_en), .trim_i(preset_trim_i),
        .trim_tc(preset_trim_tc), .locked(preset_locked), .out_of_range(preset_out_of_range)
    );

    always #5 ctl_clk = ~ctl_clk;

    wire [51:0] outputs = {reg_rdata, tap_sel, fine, slave_fine, iref_en, trim_i, trim_tc, locked, out_of_range};
    wire [51:0] preset_outputs = {preset_rdata, preset_tap_sel, preset_fine, preset_slave_fine, preset_iref_en,
                                  preset_trim_i, preset_trim_tc, preset_locked, preset_out_of_range};

    task automatic check_known(input string when);
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("unknown output %s at %0t ns: rdata=%b tap_sel=%b fine=%b slave_fine=%b iref_en=%b trim_i=%b trim_tc=%b locked=%b out_of_range=%b",
                     when, $time, reg_rdata, tap_sel, fine, slave_fine, iref_en, trim_i, trim_tc, locked, out_of_range);
        end
        if ($isunknown(preset_outputs)) begin
            failures++;
            $display("unknown output of the preset copy %s at %0t ns: %b", when, $time, preset_outputs);
        end
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        if (reg_rdata !== 8'd0 || tap_sel !== 10'd1 || fine !== 6'd0 || slave_fine !== 6'd0 || iref_en !== 1'b1 ||
            trim_i !== 5'd16 || trim_tc !== 4'd8 || locked !== 1'b0 || out_of_range !== 1'b0) begin
            failures++;
            $display("wrong reset value %s at %0t ns", when, $time);
        end
        if (preset_tap_sel !== 10'd1 << PRESET_TAP || preset_fine !== 6'(PRESET_FINE) ||
            preset_slave_fine !== 6'(PRESET_FINE) || preset_locked !== 1'b0) begin
            failures++;
            $display("wrong preset code in reset %s at %0t ns: tap_sel=%b fine=%0d slave_fine=%0d",
                     when, $time, preset_tap_sel, preset_fine, preset_slave_fine);
        end
    endtask

    task automatic run_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(negedge ctl_clk);
            word = 8'($urandom(seed));
            harm = 2'($urandom(seed));
            check_known(when);
        end
    endtask

    initial begin
        // Reset asserted between clock edges, before any edge has been seen
        #2 rst_n = 1'b0;
        #1 check_reset_values("in first reset");
        repeat (3) @(posedge ctl_clk);
        #1 check_reset_values("held in reset");
        @(negedge ctl_clk) rst_n = 1'b1;
        run_cycles(400, "after reset");

        // Reset again mid-search, with the bus busy
        reg_addr = 3'd4;
        @(negedge ctl_clk) rst_n = 1'b0;
        #1 check_reset_values("in second reset");
        @(negedge ctl_clk) rst_n = 1'b1;
        reg_addr = 3'd5;
        run_cycles(50, "after second reset");

        // Force right after reset, as the loop run writes it: the preset copy
        // enters tracking on its reset codes, and tied words hold them
        @(negedge ctl_clk) rst_n = 1'b0;
        word = 8'h0F;
        @(negedge ctl_clk) rst_n = 1'b1;
        reg_we = 1'b1;
        reg_addr = 3'd0;
        reg_wdata = 8'b0000_0011;
        @(negedge ctl_clk) reg_we = 1'b0;
        reg_addr = 3'd5;
        repeat (8) begin
            @(negedge ctl_clk);
            check_known("after a force on the preset codes");
            if (preset_tap_sel !== 10'd1 << PRESET_TAP || preset_fine !== 6'(PRESET_FINE) ||
                preset_slave_fine !== 6'(PRESET_FINE)) begin
                failures++;
                $display("preset codes moved at %0t ns: tap_sel=%b fine=%0d slave_fine=%0d",
                         $time, preset_tap_sel, preset_fine, preset_slave_fine);
            end
        end
        checks++;
        if (preset_rdata[7:4] !== 4'd5) begin
            failures++;
            $display("preset copy in state %0d after the force, not tracking", preset_rdata[7:4]);
        end

        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
