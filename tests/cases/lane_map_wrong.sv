// Lane map with a weight used once switched in cell 1, for the map test.
module lane_map (
    input  logic [5:0] code,
    output logic [8:0] lanes
);
    logic [1:0] count16, count4, count1;

    assign {count16, count4, count1} = code;

    assign lanes[2:0] = {count1[1], count4[0], count16[1]};
    assign lanes[5:3] = {count1[0], count4[1], count16[0]};
    assign lanes[8:6] = {count1[1], count4[1], count16[1]};
endmodule
