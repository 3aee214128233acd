`timescale 1ps / 100fs

module logic_bench;

    localparam real SYMBOL    = 62.5;   // ps, 16 GS/s
    localparam real SAMPLE    = 55.0;   // ps into a symbol
    localparam real SETTLE    = 400.0;  // ps a calibration level is held
    localparam real TOLERANCE = 0.01;   // LSB
    localparam int  RANDOM_CYCLES = 6000;
    localparam int  REPORTED = 20;      // failures printed in full
    localparam int  LATENCY = 4;        // word clocks from a word's cycle to its lanes

    // DEVICE AND MODEL
    logic         clk = 1'b0;
    logic         reset = 1'b1;
    logic [1:0]   mode = 2'd0;
    logic [5:0]   lone_cell = 6'b01_01_01;
    logic [95:0]  word = '0;
    logic [143:0] lanes;
    logic [8:0]   cell_lanes = '0;
    real          level;

    encoder dut (
        .clk       (clk),
        .reset     (reset),
        .mode      (mode),
        .lone_cell (lone_cell),
        .word      (word),
        .lanes     (lanes)
    );

    pailine_cells cells (.lanes(cell_lanes), .level(level));

    always #500 clk = ~clk;

    int cycle = 0;
    always @(posedge clk) cycle <= cycle + 1;

    // COUNTERS
    int lane_checks = 0;
    int level_checks = 0;
    int lane_failures = 0;
    int level_failures = 0;
    int other_failures = 0;

    function automatic void report(string text);
        if (lane_failures + level_failures + other_failures <= REPORTED) $display("FAIL %s", text);
    endfunction

    // REFERENCE
    // Written from the code's counts of 16, 4 and 1, without the lane map's bit layout.
    function automatic int slot_code(logic [1:0] slot_mode, logic [5:0] bits);
        case (slot_mode)
            2'd1:    return 21 * int'(bits[1:0]);
            2'd2:    return 9 * int'(bits[2:0]);
            default: return int'(bits);
        endcase
    endfunction

    function automatic logic [8:0] slot_lanes(int code, logic [5:0] choice);
        int weights [3] = '{16, 4, 1};
        logic [8:0] result = '0;
        for (int index = 0; index < 3; index++) begin
            int count = (code / weights[index]) % 4;
            int lone  = int'(choice[2*index +: 2]);
            if (lone == 3) lone = 1;
            for (int position = 0; position < 3; position++) begin
                case (count)
                    0:       result[3*position + index] = 1'b0;
                    1:       result[3*position + index] = (position == lone);
                    2:       result[3*position + index] = (position != lone);
                    default: result[3*position + index] = 1'b1;
                endcase
            end
        end
        return result;
    endfunction

    // EXPECTED OUTPUT BY CYCLE
    // Inputs driven in cycle n are taken at edge n + 1 and show on the lanes in cycle n + 4. A reset
    // driven in cycle n is registered at edge n + 1 and clears every stage at edge n + 2, so the
    // lanes are 0 in cycles n + 2 to n + 5 and the words of cycles n - 2 to n + 1 are lost.
    bit           expect_valid [8];
    logic [143:0] expect_lanes [8];
    int           expect_codes [8][16];

    function automatic void expect_cycle(int target, bit cleared, logic [1:0] slot_mode,
                                         logic [5:0] choice, logic [95:0] bits);
        int entry = target % 8;
        expect_valid[entry] = 1'b1;
        for (int slot = 0; slot < 16; slot++) begin
            int code = cleared ? 0 : slot_code(slot_mode, bits[6*slot +: 6]);
            expect_codes[entry][slot] = code;
            expect_lanes[entry][9*slot +: 9] = slot_lanes(code, choice);
        end
    endfunction

    // RANDOM NUMBERS
    logic [63:0] state = 64'h2545_f491_4f6c_dd1d;

    function automatic logic [63:0] random64();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return state;
    endfunction

    function automatic logic [95:0] random_word();
        logic [127:0] bits = {random64(), random64()};
        return bits[95:0];
    endfunction

    // ONE CYCLE OF STIMULUS
    int last_reset = -2;

    task automatic apply(bit reset_value, logic [1:0] mode_value, logic [5:0] choice,
                         logic [95:0] bits);
        int entry;
        @(negedge clk);

        entry = cycle % 8;
        if (expect_valid[entry]) begin
            for (int slot = 0; slot < 16; slot++) begin
                lane_checks++;
                if (lanes[9*slot +: 9] !== expect_lanes[entry][9*slot +: 9]) begin
                    lane_failures++;
                    report($sformatf("cycle %0d slot %0d code %0d: lanes %b, expected %b", cycle, slot,
                                     expect_codes[entry][slot], lanes[9*slot +: 9],
                                     expect_lanes[entry][9*slot +: 9]));
                end
            end
        end

        reset     = reset_value;
        mode      = mode_value;
        lone_cell = choice;
        word      = bits;
        // A later reset overwrites the entries that it clears, but one from the cycle before must
        // be looked up.
        if (reset_value) begin
            for (int delay = 2; delay <= LATENCY + 1; delay++)
                expect_cycle(cycle + delay, 1'b1, 2'd0, 6'b01_01_01, '0);
            last_reset = cycle;
        end else begin
            expect_cycle(cycle + LATENCY, last_reset == cycle - 1, mode_value, choice, bits);
        end
    endtask

    // LEVEL CALIBRATION AND SERIALISER
    // Each word's slots go to the model at one symbol apiece, starting 10 ps after the rising edge.
    bit  serialising = 1'b0;
    real level_zero, level_full, lsb;

    // Both readings follow a lane change after time 0, to avoid a race with the model's start.
    initial begin
        real level_early;

        #(SETTLE) cell_lanes = '1;
        #(SAMPLE) level_early = level;
        #(SETTLE - SAMPLE) level_full = level;
        cell_lanes = '0;
        #(SETTLE) level_zero = level;
        lsb = (level_full - level_zero) / 63.0;

        level_checks++;
        if (!(lsb > 0.0)) begin
            other_failures++;
            report($sformatf("level does not rise with the code: %g V at 0, %g V at 63",
                             level_zero, level_full));
        end

        // The serialiser reads each symbol SAMPLE ps after its lanes change.
        level_checks++;
        if (!((level_early - level_full) ** 2 <= (TOLERANCE * lsb) ** 2)) begin
            other_failures++;
            report($sformatf("level not settled %.1f ps after a step to code 63: %g V, then %g V",
                             SAMPLE, level_early, level_full));
        end

        serialising = 1'b1;
    end

    initial begin
        logic [143:0] word_lanes;
        int           word_cycle;
        int           codes [16];
        bit           valid;
        real          error;

        wait (serialising);
        @(posedge clk);
        #10;

        // Every pass takes exactly one word period, so the last symbol runs 10 ps past the next edge.
        forever begin
            word_cycle = cycle;
            valid = expect_valid[word_cycle % 8];
            word_lanes = lanes;
            for (int slot = 0; slot < 16; slot++) codes[slot] = expect_codes[word_cycle % 8][slot];

            for (int slot = 0; slot < 16; slot++) begin
                cell_lanes = word_lanes[9*slot +: 9];
                #(SAMPLE);
                if (valid) begin
                    level_checks++;
                    error = (level - level_zero) / lsb - codes[slot];
                    if (!(error <= TOLERANCE && error >= -TOLERANCE)) begin
                        level_failures++;
                        report($sformatf("cycle %0d slot %0d code %0d: level %g V, %.4f LSB off",
                                         word_cycle, slot, codes[slot], level, error));
                    end
                end
                #(SYMBOL - SAMPLE);
            end
        end
    end

    // STIMULUS
    logic [95:0] corner_words [$];

    initial begin
        int failures;

        wait (serialising);

        // start in reset
        repeat (2) begin
            logic [95:0] bits;
            bits = random_word();
            apply(1'b1, bits[1:0], bits[7:2], random_word());
        end

        // corner words
        corner_words.push_back('0);
        corner_words.push_back({16{6'd63}});
        corner_words.push_back({8{6'd63, 6'd0}});
        corner_words.push_back({8{6'd0, 6'd63}});
        for (int first = 0; first < 64; first++) begin
            logic [95:0] bits;
            for (int slot = 0; slot < 16; slot++) bits[6*slot +: 6] = 6'((first + 5 * slot) % 64);
            corner_words.push_back(bits);
        end

        for (int mode_value = 0; mode_value < 4; mode_value++)
            for (int choice = 0; choice < 64; choice++)
                foreach (corner_words[index])
                    apply(1'b0, 2'(mode_value), 6'(choice), corner_words[index]);

        // random words, with resets of one and two cycles among them
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            logic [63:0] draw;
            draw = random64();
            apply(draw[15:0] < 16'd200 || count == 1000 || count == 3000 || count == 3001,
                  draw[17:16], draw[23:18], random_word());
        end

        // flush the pipeline and the last word's symbols
        repeat (LATENCY + 1) apply(1'b0, 2'd0, 6'b01_01_01, '0);

        failures = lane_failures + level_failures + other_failures;
        $display("lane_checks = %0d", lane_checks);
        $display("level_checks = %0d", level_checks);
        $display("lane_failures = %0d", lane_failures);
        $display("level_failures = %0d", level_failures);
        $display("checks = %0d", lane_checks + level_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
