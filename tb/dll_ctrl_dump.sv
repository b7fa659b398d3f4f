`timescale 1ns/1ps

// Value dump of dll_ctrl for the flow's power figure, on +activity_vcd=PATH
module dll_ctrl_dump;
    string path;

    initial begin
        if ($value$plusargs("activity_vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, dll_ctrl);
        end
    end
endmodule
