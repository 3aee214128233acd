// Timed real-number model of the three cells on the output line, with the product's lane map.
`timescale 1ps / 1fs

module pailine_cells (
    input  logic [8:0] lanes,   // as lane_map: lanes[3*(k-1)+i] is cell k, weight 16, 4, 1 for i = 0, 1, 2
    output real        level    // differential level at the load, V
);

    // PARAMETERS
    real lane_current [9];      // A, Norton current of each lane at the supply
    real conductance [3];       // S, each cell's output conductance, per side, to the supply
    real section_delay;         // s, t_d
    real termination [2];       // ohm, near-end R_T of the p and n sides
    real section [4];           // ohm, series loss of the sections L/2, L, L, L/2
    real load;                  // ohm, far-end load of each side

    real transimpedance [2][3]; // ohm, side p or n, from tap k to the load

    string parameter_path;
    int    parameter_file;

    function automatic real read_value(int file, string path, string key);
        real value;
        if ($fscanf(file, "%e", value) != 1)
            $fatal(1, "pailine_cells: %s: %s is short or garbled", path, key);
        if (value != value || value > 1.0e30 || value < -1.0e30)
            $fatal(1, "pailine_cells: %s: %s holds a value that is not finite", path, key);
        return value;
    endfunction

    task automatic expect_key(int file, string path, string key);
        string found;
        if ($fscanf(file, "%s", found) != 1 || found != key)
            $fatal(1, "pailine_cells: %s: expected %s, found '%s'", path, key, found);
    endtask

    // Voltage drop at the load for a unit sink at tap k. Left and right Thevenin resistances are
    // built in series and parallel steps, so a lossless section (0 ohm) is exact.
    function automatic real ladder(int k, real near_end);
        real left [3];
        real right [3];
        real drop;
        left[0] = near_end + section[0];
        for (int tap = 1; tap < 3; tap++)
            left[tap] = 1.0 / (1.0 / left[tap - 1] + conductance[tap - 1]) + section[tap];
        right[2] = section[3] + load;
        for (int tap = 1; tap >= 0; tap--)
            right[tap] = section[tap + 1] + 1.0 / (1.0 / right[tap + 1] + conductance[tap + 1]);
        drop = 1.0 / (1.0 / left[k] + 1.0 / right[k] + conductance[k]);
        for (int tap = k; tap < 2; tap++) begin
            real beyond;
            beyond = 1.0 / (1.0 / right[tap + 1] + conductance[tap + 1]);
            drop = drop * beyond / (section[tap + 1] + beyond);
        end
        return drop * load / (section[3] + load);
    endfunction

    // READ AT TIME 0
    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "pailine_cells: no +parameters=PATH");
        parameter_file = $fopen(parameter_path, "r");
        if (parameter_file == 0)
            $fatal(1, "pailine_cells: can't open %s", parameter_path);

        expect_key(parameter_file, parameter_path, "lane_current_a");
        foreach (lane_current[lane]) lane_current[lane] = read_value(parameter_file, parameter_path, "lane_current_a");
        expect_key(parameter_file, parameter_path, "output_conductance_s");
        foreach (conductance[index]) conductance[index] = read_value(parameter_file, parameter_path, "output_conductance_s");
        expect_key(parameter_file, parameter_path, "section_delay_s");
        section_delay = read_value(parameter_file, parameter_path, "section_delay_s");
        expect_key(parameter_file, parameter_path, "termination_ohm");
        foreach (termination[side]) termination[side] = read_value(parameter_file, parameter_path, "termination_ohm");
        expect_key(parameter_file, parameter_path, "section_ohm");
        foreach (section[index]) section[index] = read_value(parameter_file, parameter_path, "section_ohm");
        expect_key(parameter_file, parameter_path, "load_ohm");
        load = read_value(parameter_file, parameter_path, "load_ohm");
        begin
            string extra;
            if ($fscanf(parameter_file, "%s", extra) == 1)
                $fatal(1, "pailine_cells: %s: unexpected '%s' after load_ohm", parameter_path, extra);
        end
        $fclose(parameter_file);

        if (section_delay <= 0.0 || section_delay > 1.0e-9)
            $fatal(1, "pailine_cells: %s: section_delay_s out of range", parameter_path);
        if (load <= 0.0 || termination[0] <= 0.0 || termination[1] <= 0.0)
            $fatal(1, "pailine_cells: %s: termination and load must be positive", parameter_path);
        foreach (section[index])
            if (section[index] < 0.0) $fatal(1, "pailine_cells: %s: negative section_ohm", parameter_path);

        // A cell's measured conductance can be slightly negative, so only the result is checked
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < 3; k++) begin
                transimpedance[side][k] = ladder(k, termination[side]);
                if (!(transimpedance[side][k] > 0.0 && transimpedance[side][k] < 1.0e6))
                    $fatal(1, "pailine_cells: %s: the line gives no finite transimpedance", parameter_path);
            end
    end

    // CELL TIMING
    // Cell k takes its lanes (k-1) t_d after cell 1, and its forward wave needs (3-k) t_d more
    // to reach the load, so every cell's current arrives 2 t_d after the lanes change.
    logic [2:0] switched [3];
    logic [2:0] arrived [3];
    real        contribution [3];

    for (genvar k = 0; k < 3; k++) begin : g_cell
        always @(lanes[3*k +: 3])
            switched[k] <= #(k * section_delay * 1.0e12) lanes[3*k +: 3];

        always @(switched[k])
            arrived[k] <= #((2 - k) * section_delay * 1.0e12) switched[k];

        // Lanes at 1 sink their current on the n side, lanes at 0 on the p side
        always_comb begin
            real sunk_p, sunk_n;
            sunk_p = 0.0;
            sunk_n = 0.0;
            for (int weight = 0; weight < 3; weight++)
                if (arrived[k][weight] === 1'b1) sunk_n += lane_current[3*k + weight];
                else                             sunk_p += lane_current[3*k + weight];
            contribution[k] = transimpedance[1][k] * sunk_n - transimpedance[0][k] * sunk_p;
        end
    end

    assign level = contribution[0] + contribution[1] + contribution[2];

endmodule


module pailine_model (
    input  logic [5:0] code,    // one code a symbol, 62.5 ps at 16 GS/s
    output real        level    // differential level at the load, V
);

    logic [8:0] lanes;

    lane_map u_map (.code(code), .lanes(lanes));
    pailine_cells u_cells (.lanes(lanes), .level(level));

endmodule
