`timescale 1ns / 1ps
module lane_map_tb;
    logic [5:0] code;
    logic [8:0] lanes;

    lane_map dut (.code(code), .lanes(lanes));

    initial begin
        for (int value = 0; value < 64; value++) begin
            code = value[5:0];
            #1 $display("%0d %b", code, lanes);
        end
        $finish;
    end
endmodule
