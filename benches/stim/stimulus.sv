// Code patterns at 16 GS/s through the lane map, for d_cosim in ngspice.
`timescale 1ps / 1fs

module stimulus (
    output logic [8:0] lanes
);

    localparam real SYMBOL_PS = 62.5;
    localparam int WARMUP = 8;
    localparam int MAX_SYMBOLS = 512;
    localparam int PRBS7_PERIOD = 127;  // symbols, for 2 or 3 bits a symbol alike

    // The harness adds the d_cosim delay (1 ps), its cell 1 buffer (1 ps) and half of
    // the 15 ps bridge edge, so each symbol leaves this much early to be centred at n T.
    localparam real LEAD_PS = 9.5;

    logic [5:0] codes [MAX_SYMBOLS];
    int count;
    logic [5:0] code;
    logic [6:0] prbs;
    logic [8*16-1:0] pattern;
    int file;

    lane_map map (.code(code), .lanes(lanes));

    // PRBS7, x^7 + x^6 + 1
    function automatic logic next_bit();
        logic feedback;
        feedback = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], feedback};
        return feedback;
    endfunction

    // PATTERN
    initial begin
        logic [2:0] level;
        int symbols;

        // The pattern is a bare plusarg because ngspice parses "=" inside sim_args.
        // Plusargs match by prefix, so eye8 is tested before eye.
        if ($test$plusargs("fullscale"))
            pattern = "fullscale";
        else if ($test$plusargs("pam4"))
            pattern = "pam4";
        else if ($test$plusargs("staircase"))
            pattern = "staircase";
        else if ($test$plusargs("eye8"))
            pattern = "eye8";
        else if ($test$plusargs("eye"))
            pattern = "eye";
        else if ($test$plusargs("hold"))
            pattern = "hold";
        else
            $fatal(1, "stimulus: no pattern plusarg (+fullscale, +pam4, +staircase, +eye, +eye8 or +hold)");

        // Warm-up with a two-symbol pulse that marks the latency
        codes[0] = 0;  codes[1] = 0;  codes[2] = 0;  codes[3] = 0;
        codes[4] = 63; codes[5] = 63; codes[6] = 0;  codes[7] = 0;
        count = WARMUP;
        prbs = 7'h7f;

        case (pattern)
            "fullscale":
                for (int hold = 0; hold < 4; hold++)
                    for (int repeat_index = 0; repeat_index < 4; repeat_index++)
                        codes[count++] = (hold % 2) ? 6'd63 : 6'd0;
            "pam4", "eye": begin
                symbols = (pattern == "eye") ? PRBS7_PERIOD : 64;
                for (int n = 0; n < symbols; n++) begin
                    level = {1'b0, next_bit(), next_bit()};
                    codes[count++] = 6'(21 * level);
                end
            end
            "eye8":
                for (int n = 0; n < PRBS7_PERIOD; n++) begin
                    level = {next_bit(), next_bit(), next_bit()};
                    codes[count++] = 6'(9 * level);
                end
            "staircase":
                for (int n = 0; n < 64; n++)
                    codes[count++] = 6'(n);
            "hold": begin
                for (int n = 0; n < WARMUP; n++)
                    codes[n] = 0;
            end
        endcase

        // Written whole at time 0, so the file is complete even if the run stops early
        file = $fopen("codes.txt", "w");
        $fdisplay(file, "# index code launch_ps");
        for (int n = 0; n < count; n++)
            $fdisplay(file, "%0d %0d %.3f", n, codes[n], n * SYMBOL_PS);
        $fclose(file);

        // PLAYBACK
        code = codes[0];
        #(SYMBOL_PS - LEAD_PS);
        for (int n = 1; n < count; n++) begin
            code = codes[n];
            #(SYMBOL_PS);
        end
    end

endmodule
