// Registered encoder from 16 codes or symbols a word to the lanes of the three cells.
module encoder (
    input  logic         clk,        // word clock, 1 GHz
    input  logic         reset,      // synchronous, active high
    input  logic [1:0]   mode,       // 0 raw codes, 1 PAM-4 symbols, 2 PAM-8 symbols, 3 as 0
    input  logic [5:0]   lone_cell,  // [2i+1:2i]: cell 0, 1 or 2 that takes a lone unit of weight i (16, 4, 1)
    input  logic [95:0]  word,       // slot j in bits 6j+5:6j, sent first for j = 0
    output logic [143:0] lanes       // slot j in bits 9j+8:9j, ordered as lane_map
);

    localparam logic [5:0] CENTRED = 6'b01_01_01;

    // INPUT REGISTERS
    logic [1:0]  mode_q;
    logic [5:0]  lone_q;
    logic [95:0] word_q;

    always_ff @(posedge clk) begin
        if (reset) begin
            mode_q <= 2'd0;
            lone_q <= CENTRED;
            word_q <= '0;
        end else begin
            mode_q <= mode;
            lone_q <= lone_cell;
            word_q <= word;
        end
    end

    // SYMBOLS TO CODES
    logic [5:0] codes [16];

    always_comb begin
        for (int slot = 0; slot < 16; slot++) begin
            case (mode_q)
                2'd1:    codes[slot] = 6'(21 * word_q[6*slot +: 2]);
                2'd2:    codes[slot] = 6'(9 * word_q[6*slot +: 3]);
                default: codes[slot] = word_q[6*slot +: 6];
            endcase
        end
    end

    // LANE MAP AND CELL ORDER
    // The map places a lone unit in the middle cell. A chosen lone cell takes the middle
    // cell's bit, and the other two take the outer bit, which the map gives both outer cells.
    logic [8:0]   centred [16];
    logic [143:0] lanes_d;

    for (genvar slot = 0; slot < 16; slot++) begin : g_slot
        lane_map u_map (.code(codes[slot]), .lanes(centred[slot]));

        for (genvar weight = 0; weight < 3; weight++) begin : g_weight
            logic [1:0] lone;
            logic       middle_bit, outer_bit;

            assign lone       = (lone_q[2*weight +: 2] == 2'd3) ? 2'd1 : lone_q[2*weight +: 2];
            assign middle_bit = centred[slot][3 + weight];
            assign outer_bit  = centred[slot][weight];

            for (genvar position = 0; position < 3; position++) begin : g_position
                assign lanes_d[9*slot + 3*position + weight] = (lone == 2'(position)) ? middle_bit : outer_bit;
            end
        end
    end

    // OUTPUT REGISTERS
    always_ff @(posedge clk) begin
        if (reset) lanes <= '0;
        else       lanes <= lanes_d;
    end

endmodule
