`timescale 1ns / 1ps

module reset_test;

    localparam int CYCLES_AFTER = 4;  // known inputs after the reset cycle

    logic         clk = 1'b0;
    logic         reset;
    logic [1:0]   mode;
    logic [5:0]   lone_cell;
    logic [95:0]  word;
    logic [143:0] lanes;

    encoder dut (
        .clk       (clk),
        .reset     (reset),
        .mode      (mode),
        .lone_cell (lone_cell),
        .word      (word),
        .lanes     (lanes)
    );

    always #0.5 clk = ~clk;

    function automatic int unknown_bits(logic [143:0] bits);
        int total = 0;
        for (int index = 0; index < 144; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) total++;
        return total;
    endfunction

    // Reset is held for one cycle only. A second cycle would carry the input registers' reset
    // values through an output register that has no reset of its own, and hide it.
    int unknown = 0;

    initial begin
        reset     = 1'b1;
        mode      = 'x;
        lone_cell = 'x;
        word      = 'x;

        @(negedge clk);
        unknown += unknown_bits(lanes);

        reset     = 1'b0;
        mode      = 2'd2;
        lone_cell = 6'b00_01_10;
        word      = {16{6'b101_011}};

        repeat (CYCLES_AFTER) begin
            @(negedge clk);
            unknown += unknown_bits(lanes);
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
