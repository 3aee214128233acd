// Model bench: static levels in every cell order, the step from code 31 to 32, and a coherent tone.
`timescale 1ps / 1fs

module pailine_bench;

    localparam real SYMBOL = 62.5;          // ps, 16 GS/s
    localparam int  TONE_SYMBOLS = 4096;
    localparam int  TONE_CYCLES = 487;      // 1.902 GHz
    localparam int  WARM_UP = 8;
    localparam real STEP_SAMPLE = 0.25;     // ps

    logic [5:0] code;
    logic [5:0] order_code;
    int         order;
    logic [8:0] centred;
    logic [8:0] ordered_lanes;
    real        level;
    real        ordered_level;

    pailine_model u_model (.code(code), .level(level));
    lane_map u_centred (.code(order_code), .lanes(centred));
    pailine_cells u_ordered (.lanes(ordered_lanes), .level(ordered_level));

    // CELL ORDER
    // An order gives, for each weight, the cell that takes a lone unit (order = lone16 + 3 lone4
    // + 9 lone1, cells 0 to 2). The map puts a lone unit in the middle cell, so the chosen cell
    // takes the middle bit and the other two the outer bit, as the encoder does.
    always_comb begin
        int lone;
        for (int weight = 0; weight < 3; weight++) begin
            lone = (order / (weight == 0 ? 1 : weight == 1 ? 3 : 9)) % 3;
            for (int position = 0; position < 3; position++)
                ordered_lanes[3*position + weight] = (position == lone) ? centred[3 + weight] : centred[weight];
        end
    end

    real latency;

    initial begin
        code = 6'd0;
        order_code = 6'd0;
        order = 13;
        #1;
        latency = 2.0 * u_model.u_cells.section_delay * 1.0e12;
        if (latency >= 0.5 * SYMBOL)
            $fatal(1, "pailine_bench: a latency of %.2f ps leaves no settled middle of a symbol", latency);

        // STATIC LEVELS
        // Order 13 is the centred map (cell 2 for every weight).
        for (int chosen = 0; chosen < 27; chosen++)
            for (int value = 0; value < 64; value++) begin
                order = chosen;
                order_code = 6'(value);
                #(4.0 * SYMBOL);
                $display("static %0d %0d %.12e", chosen, value, ordered_level);
            end

        // STEP FROM 31 TO 32
        code = 6'd31;
        #(8.0 * SYMBOL);
        code = 6'd32;
        for (int sample = 0; sample <= $rtoi(2.0 * SYMBOL / STEP_SAMPLE); sample++) begin
            $display("step %.3f %.12e", sample * STEP_SAMPLE, level);
            #(STEP_SAMPLE);
        end
        #(4.0 * SYMBOL - STEP_SAMPLE);

        // TONE
        // Each symbol is read in the middle of its own output symbol, after the model's latency.
        for (int symbol = -WARM_UP; symbol < TONE_SYMBOLS; symbol++) begin
            code = 6'($rtoi($floor(31.5 + 31.5 * $sin(2.0 * 3.14159265358979 * TONE_CYCLES * symbol
                                                         / TONE_SYMBOLS) + 0.5)));
            #(latency + 0.5 * SYMBOL);
            if (symbol >= 0) $display("tone %0d %0d %.12e", symbol, code, level);
            #(0.5 * SYMBOL - latency);
        end

        $display("done");
        $finish;
    end

endmodule
