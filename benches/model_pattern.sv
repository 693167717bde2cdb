// Reads of the pattern set on the real-number model at one trim code, and the aged
// levels that one cell can fall to and still read at that code.
`timescale 1ns/1ps

module model_pattern;

    localparam int ROWS = 16;
    localparam int PAIRS = 8;
    localparam int AGED_PAIR = 3;

    logic       clk = 1'b0;
    logic [7:0] q;

    ormsense_model core (
        .clk(clk), .en(1'b0), .we(1'b0), .addr(4'd0), .din(8'd0),
        .trim(4'd0), .fast(1'b1), .q(q)
    );

    int  trim;
    int  fast_mode;
    real sae;

    // row r holds word r >> 1, bit i of word k is bit i mod 3 of k
    function automatic logic pattern_bit(input int row, input int pair);
        int word;
        word = row >> 1;
        return word[pair % 3];
    endfunction

    task automatic write_pattern();
        for (int row = 0; row < ROWS; row++)
            for (int pair = 0; pair < PAIRS; pair++)
                core.stored[row][pair] = pattern_bit(row, pair);
        core.aged_row = -1;
    endtask

    // storage node high for this bit: even rows hold data on bl, odd rows on blb
    function automatic logic node_high(input int row, input int pair);
        return pattern_bit(row, pair) ^ row[0];
    endfunction

    // One read of the row with the aged cell at level; 1 if every bit reads right.
    task automatic read_aged(input int row, input real level, output logic correct);
        write_pattern();
        core.aged_row = row;
        core.aged_pair = AGED_PAIR;
        core.aged_level = level;
        core.sense_row(row, sae);
        correct = 1'b1;
        for (int pair = 0; pair < PAIRS; pair++)
            if (core.decided[pair] !== pattern_bit(row, pair))
                correct = 1'b0;
    endtask

    initial begin
        string task_name;
        int errors;
        real least, signed_mv;
        logic correct;

        #1;
        if (!$value$plusargs("TRIM=%d", trim) || trim < 0 || trim > 15)
            $fatal(1, "model_pattern: missing or out-of-range plusarg +TRIM");
        if (!$value$plusargs("FAST=%d", fast_mode))
            $fatal(1, "model_pattern: missing plusarg +FAST");
        if (!$value$plusargs("TASK=%s", task_name))
            $fatal(1, "model_pattern: missing plusarg +TASK");
        sae = core.sense_delay(trim[3:0], fast_mode[0]);

        if (task_name == "reads") begin
            // every row once, with the whole pattern in place
            errors = 0;
            least = 1.0e9;
            for (int row = 0; row < ROWS; row++) begin
                write_pattern();
                core.sense_row(row, sae);
                for (int pair = 0; pair < PAIRS; pair++) begin
                    if (core.decided[pair] !== pattern_bit(row, pair))
                        errors++;
                    signed_mv = pattern_bit(row, pair) ? core.dv_sae_mv[pair] : -core.dv_sae_mv[pair];
                    if (signed_mv < least)
                        least = signed_mv;
                end
            end
            $display("read_errors = %0d", errors);
            $display("bl_diff_mv = %0.4f", least);

        end else if (task_name == "aged") begin
            // Lowest high level and highest low level of the middle pair's cell that still
            // read right on every row, by bisection between the written level and VHALF.
            real high_ok, high_bad, low_ok, low_bad, middle;
            logic all_right;
            high_ok = core.v_one;
            high_bad = core.vdd / 2.0;
            low_ok = 0.0;
            low_bad = core.vdd / 2.0;
            for (int row = 0; row < ROWS; row++) begin
                read_aged(row, node_high(row, AGED_PAIR) ? core.v_one : 0.0, correct);
                if (!correct)
                    $fatal(1, "model_pattern: row %0d reads wrong with fresh cells at code %0d", row, trim);
            end
            repeat (12) begin
                middle = (high_ok + high_bad) / 2.0;
                all_right = 1'b1;
                for (int row = 0; row < ROWS; row++)
                    if (node_high(row, AGED_PAIR)) begin
                        read_aged(row, middle, correct);
                        all_right &= correct;
                    end
                if (all_right)
                    high_ok = middle;
                else
                    high_bad = middle;

                middle = (low_ok + low_bad) / 2.0;
                all_right = 1'b1;
                for (int row = 0; row < ROWS; row++)
                    if (!node_high(row, AGED_PAIR)) begin
                        read_aged(row, middle, correct);
                        all_right &= correct;
                    end
                if (all_right)
                    low_ok = middle;
                else
                    low_bad = middle;
            end
            $display("aged_high_min_v = %0.6f", high_ok);
            $display("aged_low_max_v = %0.6f", low_ok);

        end else begin
            $fatal(1, "model_pattern: +TASK=%s is not reads or aged", task_name);
        end
        $finish;
    end

endmodule
