`timescale 1ns / 1ps

module reset_test;

    localparam int CYCLES_AFTER = 4;  // cycles of known inputs after the reset takes effect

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

    // Reset is held for one cycle only, and takes effect one cycle later through its own register.
    // The inputs stay unknown until then, so that every register that misses the reset is seen. A
    // longer reset would carry cleared values through a register that had no reset of its own.
    int unknown = 0;

    initial begin
        reset     = 1'b1;
        mode      = 'x;
        lone_cell = 'x;
        word      = 'x;

        @(negedge clk);
        reset = 1'b0;

        @(negedge clk);
        unknown += unknown_bits(lanes);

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
