// Code-to-lane map of the three cells, combinational.
module lane_map (
    input  logic [5:0] code,
    output logic [8:0] lanes  // lanes[3*(k-1) + i]: cell k, weight 16, 4, 1 for i = 0, 1, 2
);

    // Counts of weights 16, 4 and 1 (0 to 3 each)
    logic [1:0] count16, count4, count1;

    assign {count16, count4, count1} = code;

    // Count bit 1 switches the outer cells, bit 0 the middle cell
    assign lanes[2:0] = {count1[1], count4[1], count16[1]};
    assign lanes[5:3] = {count1[0], count4[0], count16[0]};
    assign lanes[8:6] = {count1[1], count4[1], count16[1]};

endmodule
