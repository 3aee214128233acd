// Registered encoder from 16 codes or symbols a word to the lanes of the three cells.
module encoder (
    input  logic         clk,        // word clock, 1 GHz
    input  logic         reset,      // synchronous, active high
    input  logic [1:0]   mode,       // 0 raw codes, 1 PAM-4 symbols, 2 PAM-8 symbols, 3 as 0
    input  logic [5:0]   lone_cell,  // [2i+1:2i]: cell 0, 1 or 2 that takes a lone unit of weight i (16, 4, 1)
    input  logic [95:0]  word,       // slot j in bits 6j+5:6j, sent first for j = 0
    output logic [143:0] lanes       // slot j in bits 9j+8:9j, ordered as lane_map
);

    localparam int SLOTS = 16;
    localparam int PAIRS = SLOTS / 2;
    localparam int QUADS = SLOTS / 4;

    // Every stage has at most two gates between registers at the slow corner, so each select and
    // reset register is copied until it drives a handful of loads. Copies of a register are equal,
    // and keep on their processes stops Yosys from merging them back into one.

    // RESET REGISTERS
    // One copy a slot for each of stages 2 to 4, and a late copy a slot one edge behind. The select
    // registers steer nothing but data that the same reset has cleared, so they need no reset.
    // The word register has no reset either. The delayed word register is cleared on the two edges
    // after the reset is registered instead, which loses the same words, and the reset port drives
    // 48 registers rather than 64, which its buffer tree must reach within 0.8 ns.
    logic [3:1][SLOTS-1:0] reset_q;
    logic [SLOTS-1:0]      reset_late_q;

    for (genvar stage = 1; stage < 4; stage++) begin : g_reset_stage
        for (genvar slot = 0; slot < SLOTS; slot++) begin : g_reset
            (* keep *) always_ff @(posedge clk) reset_q[stage][slot] <= reset;
        end
    end

    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_reset_late
        (* keep *) always_ff @(posedge clk) reset_late_q[slot] <= reset_q[1][slot];
    end

    // STAGE 1: INPUT REGISTERS
    logic [PAIRS-1:0][1:0] mode_q;
    logic [QUADS-1:0][5:0] lone_q;
    logic [95:0]           word_q;

    for (genvar pair = 0; pair < PAIRS; pair++) begin : g_mode
        (* keep *) always_ff @(posedge clk) mode_q[pair] <= mode;
    end

    for (genvar quad = 0; quad < QUADS; quad++) begin : g_lone
        (* keep *) always_ff @(posedge clk) lone_q[quad] <= lone_cell;
    end

    always_ff @(posedge clk) word_q <= word;

    // STAGE 2: MODE AND LONE-CELL DECODE
    // middle[3*position + weight] is set where a cell takes the middle cell's bit.
    logic [SLOTS-1:0]      raw_q, pam4_q, pam8_q;
    logic [QUADS-1:0][8:0] middle_q;
    logic [95:0]           delayed_q;

    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_flags
        (* keep *) always_ff @(posedge clk) begin
            raw_q[slot]  <= (mode_q[slot / 2] == 2'd0) || (mode_q[slot / 2] == 2'd3);
            pam4_q[slot] <= (mode_q[slot / 2] == 2'd1);
            pam8_q[slot] <= (mode_q[slot / 2] == 2'd2);
        end
    end

    for (genvar quad = 0; quad < QUADS; quad++) begin : g_select
        for (genvar weight = 0; weight < 3; weight++) begin : g_weight
            logic [1:0] lone;

            assign lone = (lone_q[quad][2*weight +: 2] == 2'd3) ? 2'd1 : lone_q[quad][2*weight +: 2];

            for (genvar position = 0; position < 3; position++) begin : g_position
                (* keep *) always_ff @(posedge clk) middle_q[quad][3*position + weight] <= (lone == 2'(position));
            end
        end
    end

    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_delay
        always_ff @(posedge clk) begin
            if (reset_q[1][slot] || reset_late_q[slot]) delayed_q[6*slot +: 6] <= '0;
            else                                        delayed_q[6*slot +: 6] <= word_q[6*slot +: 6];
        end
    end

    // STAGE 3: SYMBOLS TO CODES
    // A PAM-4 symbol s is the code {s, s, s} and a PAM-8 symbol the code {s, s}, so code bits 1:0
    // are the word's own in every mode and only bits 5:2 are selected.
    logic [95:0]           codes_q;
    logic [SLOTS-1:0][8:0] steer_q;

    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_code
        logic [5:0] bits;
        logic [5:0] code;

        assign bits = delayed_q[6*slot +: 6];
        assign code = {({4{raw_q[slot]}}  & bits[5:2])
                     | ({4{pam4_q[slot]}} & {bits[1:0], bits[1:0]})
                     | ({4{pam8_q[slot]}} & {bits[2:0], bits[2]}),
                       bits[1:0]};

        always_ff @(posedge clk) begin
            if (reset_q[2][slot]) codes_q[6*slot +: 6] <= '0;
            else                  codes_q[6*slot +: 6] <= code;
        end
    end

    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_steer
        (* keep *) always_ff @(posedge clk) steer_q[slot] <= middle_q[slot / 4];
    end

    // STAGE 4: LANE MAP, CELL ORDER AND OUTPUT REGISTERS
    // The map places a lone unit in the middle cell. A chosen lone cell takes the middle cell's bit,
    // and the other two take the outer bit, which the map gives both outer cells.
    for (genvar slot = 0; slot < SLOTS; slot++) begin : g_slot
        logic [8:0] centred;
        logic [8:0] slot_lanes;

        lane_map u_map (.code(codes_q[6*slot +: 6]), .lanes(centred));

        for (genvar weight = 0; weight < 3; weight++) begin : g_weight
            for (genvar position = 0; position < 3; position++) begin : g_position
                assign slot_lanes[3*position + weight] = (steer_q[slot][3*position + weight] & centred[3 + weight])
                                                       | (!steer_q[slot][3*position + weight] & centred[weight]);
            end
        end

        always_ff @(posedge clk) begin
            if (reset_q[3][slot]) lanes[9*slot +: 9] <= '0;
            else                  lanes[9*slot +: 9] <= slot_lanes;
        end
    end

endmodule
