// Self-checking testbench of the calibration logic around the real-number model
`timescale 1ns/1ps

// Front end between a port and the model. Below pass_code, a read of a row in rows
// decides wrong (bit 0 of its pattern word flipped) and writes that back, as a
// destructive read whose latch fired before the signal would.
module sense_point_front (
    input  logic        clk,
    input  int          pass_code,
    input  logic [15:0] rows,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [7:0]  din,
    input  logic [3:0]  trim,
    input  logic [7:0]  array_q,
    output logic        array_we,
    output logic [7:0]  array_din,
    output logic [7:0]  q
);

    logic       wrong;
    logic       held;
    logic [7:0] held_word;

    function automatic logic [7:0] wrong_word(input logic [3:0] row);
        logic [7:0] word;
        for (int i = 0; i < 8; i++)
            word[i] = row[1 + i % 3];
        return word ^ 8'h01;
    endfunction

    assign wrong = en === 1'b1 && we === 1'b0 && int'(trim) < pass_code && rows[addr] === 1'b1;
    assign array_we = wrong ? 1'b1 : we;
    assign array_din = wrong ? wrong_word(addr) : din;
    assign q = held ? held_word : array_q;

    initial held = 1'b0;

    always @(posedge clk)
        if (wrong) begin
            held      <= 1'b1;
            held_word <= wrong_word(addr);
        end else if (en === 1'b1 && we === 1'b0) begin
            held <= 1'b0;
        end

endmodule


module logic_tb;

    localparam int MAX_CYCLES = 4000;
    localparam int OUTPUT_BITS = 25;

    // scenario
    string       scenario;
    int          start_value;
    int          pass_code;
    int          rows_value;
    logic [15:0] forced_rows;

    int failures = 0;
    int checks = 0;
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;

    // clock, 50 MHz in fast mode and 25 MHz in slow mode
    logic clk = 1'b0;
    real  half_period = 10.0;
    always #(half_period) clk = ~clk;

    // calibration logic
    logic       rst_n, mode;
    logic [3:0] start_code;
    logic       en, we;
    logic [3:0] addr;
    logic [7:0] din;
    logic [7:0] q;
    logic       core_en, core_we, fast, ready, cal_fail;
    logic [3:0] core_addr, trim, cal_code;
    logic [7:0] core_din;

    ormsense_cal dut (
        .clk, .rst_n, .mode, .start_code,
        .en, .we, .addr, .din, .q,
        .core_en, .core_we, .core_addr, .core_din, .trim, .fast,
        .ready, .cal_code, .cal_fail
    );

    logic       array_we;
    logic [7:0] array_din, array_q;

    sense_point_front front (
        .clk, .pass_code, .rows(forced_rows),
        .en(core_en), .we(core_we), .addr(core_addr), .din(core_din), .trim,
        .array_q, .array_we, .array_din, .q
    );

    ormsense_model array (
        .clk, .en(core_en), .we(array_we), .addr(core_addr), .din(array_din),
        .trim, .fast, .q(array_q)
    );

    // reference search on a second model, driven by the bench alone
    logic       probe_en = 1'b0, probe_we = 1'b0, probe_fast = 1'b1;
    logic [3:0] probe_addr = '0, probe_trim = '0;
    logic [7:0] probe_din = '0;
    logic       probe_array_we;
    logic [7:0] probe_array_din, probe_array_q, probe_q;

    sense_point_front probe_front (
        .clk, .pass_code, .rows(forced_rows),
        .en(probe_en), .we(probe_we), .addr(probe_addr), .din(probe_din), .trim(probe_trim),
        .array_q(probe_array_q), .array_we(probe_array_we), .array_din(probe_array_din), .q(probe_q)
    );

    ormsense_model probe (
        .clk, .en(probe_en), .we(probe_array_we), .addr(probe_addr), .din(probe_array_din),
        .trim(probe_trim), .fast(probe_fast), .q(probe_array_q)
    );

    // bit i of word k is bit (i mod 3) of k, row r holds word r >> 1
    function automatic logic [7:0] row_word(input int row);
        logic [2:0] k;
        logic [7:0] word;
        k = 3'(row >> 1);
        for (int i = 0; i < 8; i++)
            word[i] = k[i % 3];
        return word;
    endfunction

    task automatic check(input string name, input logic pass, input string detail);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {core_en, core_we, core_addr, core_din, trim, fast, ready, cal_code, cal_fail};
    endfunction

    task automatic sample_unknown(input string where);
        logic [OUTPUT_BITS-1:0] value;
        logic [OUTPUT_BITS-1:0] unknown;
        value = outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown[i] = (value[i] === 1'bx || value[i] === 1'bz);
        if (unknown != '0)
            $display("unknown output bits %b %s", unknown, where);
        unknown_mask |= unknown;
    endtask

    task automatic set_period(input logic fast_mode);
        half_period = fast_mode ? 10.0 : 20.0;
    endtask

    task automatic set_mode(input logic fast_mode);
        mode = fast_mode;
        set_period(fast_mode);
    endtask

    // user port
    task automatic user_idle();
        en = 1'b0; we = 1'b0; addr = '0; din = '0;
    endtask

    task automatic user_write(input int row, input logic [7:0] word);
        @(negedge clk); #1;
        en = 1'b1; we = 1'b1; addr = 4'(row); din = word;
        @(negedge clk); #1;
        user_idle();
    endtask

    task automatic user_read(input int row, output logic [7:0] word);
        @(negedge clk); #1;
        en = 1'b1; we = 1'b0; addr = 4'(row);
        @(negedge clk);
        word = q;
        #1;
        user_idle();
    endtask

    // reference search: pattern, then passes from start until one reads every row
    task automatic probe_search(input int start, input logic fast_mode, output int first_pass);
        int code;
        logic wrong;
        set_period(fast_mode);
        probe_fast = fast_mode;
        for (int row = 0; row < 16; row++) begin
            @(negedge clk); #1;
            probe_en = 1'b1; probe_we = 1'b1; probe_addr = 4'(row); probe_din = row_word(row);
        end
        first_pass = -1;
        for (code = start; code < 16 && first_pass < 0; code++) begin
            wrong = 1'b0;
            for (int row = 0; row < 16 && !wrong; row++) begin
                @(negedge clk); #1;
                probe_en = 1'b1; probe_we = 1'b0; probe_addr = 4'(row); probe_trim = 4'(code);
                @(negedge clk);
                if (probe_q !== row_word(row)) begin
                    wrong = 1'b1;
                    #1;
                    probe_en = 1'b1; probe_we = 1'b1; probe_din = row_word(row);
                end
            end
            if (!wrong)
                first_pass = code;
        end
        @(negedge clk); #1;
        probe_en = 1'b0; probe_we = 1'b0;
        $display("reference search from code %0d, %s mode: first pass %0d", start, fast_mode ? "fast" : "slow", first_pass);
    endtask

    // last code a range may keep; the fast range is cut where the access reaches 6 ns
    function automatic int last_code(input logic fast_mode);
        return fast_mode ? dut.FAST_LAST_CODE : 15;
    endfunction

    // the first passing code plus one, or the range's last code with cal_fail
    task automatic check_result(input string name, input int first_pass, input logic fast_mode);
        int expected_code;
        logic expected_fail;
        expected_fail = (first_pass < 0 || first_pass >= last_code(fast_mode));
        expected_code = expected_fail ? last_code(fast_mode) : first_pass + 1;
        check({name, " ready"}, ready, "ready is low");
        check({name, " cal_code"}, cal_code === 4'(expected_code),
              $sformatf("cal_code %0d, expected %0d (first pass %0d)", cal_code, expected_code, first_pass));
        check({name, " cal_fail"}, cal_fail === expected_fail, $sformatf("cal_fail %b, expected %b", cal_fail, expected_fail));
        check({name, " trim"}, trim === cal_code, $sformatf("trim %0d against cal_code %0d", trim, cal_code));
        check({name, " range"}, fast === fast_mode, $sformatf("fast %b in %s mode", fast, fast_mode ? "fast" : "slow"));
    endtask

    // accesses the logic makes before ready
    int   rewrites;
    int   writes_before_ready;
    int   searched_codes;
    logic [3:0] last_trim;
    logic foreign_write;

    task automatic clear_monitor();
        rewrites = 0;
        writes_before_ready = 0;
        searched_codes = 0;
        foreign_write = 1'b0;
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1 && ready === 1'b0 && core_en === 1'b1 && core_we === 1'b1) begin
            writes_before_ready++;
            if (writes_before_ready > 16)
                rewrites++;
            if (core_din !== row_word(core_addr)) begin
                foreign_write = 1'b1;
                $display("write of %h to row %0d before ready", core_din, core_addr);
            end
        end
        if (rst_n === 1'b1 && ready === 1'b0 && writes_before_ready >= 16 && trim !== last_trim)
            searched_codes++;
        last_trim <= trim;
    end

    task automatic wait_ready(input string name, output logic done);
        int cycles;
        cycles = 0;
        while (ready !== 1'b1 && cycles < MAX_CYCLES) begin
            @(negedge clk); #1;
            cycles++;
        end
        done = (ready === 1'b1);
        check({name, " ready within the cycle limit"}, done, $sformatf("no ready after %0d cycles", cycles));
    endtask

    // user writes held on the port while the logic calibrates
    logic user_pressing = 1'b0;
    always @(negedge clk) begin
        #1;
        if (user_pressing) begin
            if (ready === 1'b1) begin
                user_pressing <= 1'b0;
                user_idle();
            end else begin
                en = 1'b1; we = 1'b1; addr = 4'd5; din = 8'hA5;
            end
        end
    end

    task automatic check_array(input string name);
        logic [7:0] word;
        int wrong_rows;
        wrong_rows = 0;
        for (int row = 0; row < 16; row++) begin
            user_read(row, word);
            if (word !== row_word(row)) begin
                wrong_rows++;
                $display("row %0d reads %h, pattern %h", row, word, row_word(row));
            end
        end
        check({name, " array holds the pattern"}, wrong_rows == 0, $sformatf("%0d rows differ", wrong_rows));
    endtask

    task automatic reset_and_check(input string name, input int cycles);
        rst_n = 1'b0;
        en = 1'bx; we = 1'bx; addr = 'x; din = 'x;
        #1;
        sample_unknown({name, " at reset"});
        repeat (cycles) begin
            @(negedge clk); #1;
            sample_unknown({name, " in reset"});
        end
        check({name, " outputs after reset"},
              {core_en, core_we, ready, cal_fail, cal_code, trim} === {1'b0, 1'b0, 1'b0, 1'b0, 4'd0, 4'd15},
              $sformatf("core_en %b core_we %b ready %b cal_fail %b cal_code %h trim %h",
                        core_en, core_we, ready, cal_fail, cal_code, trim));
        user_idle();
        @(negedge clk); #1;
        sample_unknown({name, " at release"});
        rst_n = 1'b1;
        #1;
        sample_unknown({name, " after release"});
    endtask

    // scenarios
    task automatic run_search(input string name, input int start, input logic fast_mode, input logic pressing,
                              output int first_pass);
        logic done;
        rst_n = 1'b0;
        probe_search(start, fast_mode, first_pass);
        set_mode(fast_mode);
        start_code = 4'(start);
        clear_monitor();
        reset_and_check(name, 3);
        user_pressing = pressing;
        wait_ready(name, done);
        if (done)
            check_result(name, first_pass, fast_mode);
    endtask

    task automatic scenario_nominal();
        logic [7:0] word;
        int first_pass;
        logic done;
        int cycles;

        run_search("fast search", start_value, 1'b1, 1'b1, first_pass);
        check("no user write before ready", !foreign_write, "a user word reached the core before ready");
        check_array("fast search");

        // user port live after ready
        @(negedge clk); #1;
        en = 1'b1; we = 1'b0; addr = 4'd11; din = 8'h3C;
        #1;
        check("user port after ready", {core_en, core_we, core_addr, core_din} === {1'b1, 1'b0, 4'd11, 8'h3C},
              $sformatf("core port %b %b %h %h", core_en, core_we, core_addr, core_din));
        user_idle();
        user_write(9, 8'h3C);
        user_read(9, word);
        check("user word after ready", word === 8'h3C, $sformatf("row 9 reads %h", word));

        // a change of mode recalibrates and overwrites the array
        probe_search(start_value, 1'b0, first_pass);
        clear_monitor();
        set_mode(1'b0);
        cycles = 0;
        while (ready === 1'b1 && cycles < 8) begin
            @(negedge clk); #1;
            cycles++;
        end
        check("mode change drops ready", ready === 1'b0, $sformatf("ready still high %0d cycles after the change", cycles));
        wait_ready("slow search", done);
        if (done) begin
            check_result("slow search", first_pass, 1'b0);
            check("slow search rewrites the pattern", writes_before_ready >= 16,
                  $sformatf("%0d writes before ready", writes_before_ready));
            check_array("slow search");
        end
    endtask

    task automatic scenario_rewrite();
        int first_pass;
        run_search("rewrite", start_value, 1'b1, 1'b0, first_pass);
        check("rewrite reaches the forced sense point", first_pass >= pass_code,
              $sformatf("reference first pass %0d below the forced %0d", first_pass, pass_code));
        check("rewrite count", rewrites == first_pass - start_value,
              $sformatf("%0d rewrites for %0d failing codes", rewrites, first_pass - start_value));
        check("rewrite holds the pattern", !foreign_write, "a rewrite put a wrong word in the array");
        check_array("rewrite");
    endtask

    task automatic scenario_start_above();
        int first_pass;
        run_search("start above", start_value, 1'b1, 1'b0, first_pass);
        check("start above the sense point", first_pass == start_value,
              $sformatf("reference first pass %0d from start %0d", first_pass, start_value));
        check("start above reads at its start code alone", searched_codes == 0 && rewrites == 0,
              $sformatf("%0d codes stepped and %0d rewrites", searched_codes, rewrites));
        check_array("start above");
    endtask

    task automatic scenario_fail(input string name);
        int first_pass;
        run_search(name, start_value, 1'b1, 1'b0, first_pass);
        check({name, " ends with cal_fail"}, cal_fail === 1'b1 && cal_code === 4'(last_code(1'b1)),
              $sformatf("cal_fail %b cal_code %0d", cal_fail, cal_code));
        @(negedge clk); #1;
        en = 1'b1; we = 1'b1; addr = 4'd2; din = 8'h81;
        #1;
        check({name, " user port live"}, {core_en, core_we, core_addr, core_din} === {1'b1, 1'b1, 4'd2, 8'h81},
              $sformatf("core port %b %b %h %h", core_en, core_we, core_addr, core_din));
        user_idle();
    endtask

    // A part whose first pass is the fast range's last code fails in fast mode and still
    // calibrates in slow mode.
    task automatic scenario_fast_cut();
        int first_pass;
        logic done;
        check("fast cut below code 15", last_code(1'b1) < 15, $sformatf("fast range ends at %0d", last_code(1'b1)));
        pass_code = last_code(1'b1);
        scenario_fail("first pass at the fast range's last code");
        probe_search(start_value, 1'b0, first_pass);
        clear_monitor();
        set_mode(1'b0);
        repeat (4) @(negedge clk);
        #1;
        wait_ready("slow after fast cut", done);
        if (done) begin
            check_result("slow after fast cut", first_pass, 1'b0);
            check("slow after fast cut keeps a code", cal_fail === 1'b0 && cal_code === 4'(pass_code + 1),
                  $sformatf("cal_fail %b cal_code %0d", cal_fail, cal_code));
            check_array("slow after fast cut");
        end
    endtask

    task automatic scenario_reset_mid();
        int first_pass;
        int cycles;
        logic done;
        probe_search(start_value, 1'b1, first_pass);
        set_mode(1'b1);
        start_code = 4'(start_value);
        clear_monitor();
        reset_and_check("power-up", 3);
        cycles = 0;
        while (!(trim === 4'd3 && ready === 1'b0) && cycles < MAX_CYCLES) begin
            @(negedge clk); #1;
            cycles++;
        end
        check("reset mid-search reaches code 3", trim === 4'd3 && ready === 1'b0, $sformatf("trim %0d ready %b", trim, ready));
        repeat (5) @(negedge clk);
        @(posedge clk);
        #3;
        clear_monitor();
        reset_and_check("mid-search", 2);
        wait_ready("after reset", done);
        if (done) begin
            check_result("after reset", first_pass, 1'b1);
            check_array("after reset");
        end
    endtask

    initial begin
        if (!$value$plusargs("SCENARIO=%s", scenario))
            $fatal(1, "logic_tb: missing plusarg +SCENARIO");
        if (!$value$plusargs("START_CODE=%d", start_value))
            $fatal(1, "logic_tb: missing plusarg +START_CODE");
        if (!$value$plusargs("PASS_CODE=%d", pass_code))
            pass_code = -1;
        if (!$value$plusargs("FORCED_ROWS=%h", rows_value))
            rows_value = 'hFFFF;
        forced_rows = 16'(rows_value);

        mode = 1'b1;
        start_code = '0;
        rst_n = 1'b0;
        user_idle();
        last_trim = 'x;

        // Icarus mis-evaluates a case on a string, so the scenario is chosen by comparisons
        if (scenario == "nominal")
            scenario_nominal();
        else if (scenario == "rewrite")
            scenario_rewrite();
        else if (scenario == "start_above")
            scenario_start_above();
        else if (scenario == "dead")
            scenario_fail("dead array");
        else if (scenario == "code15")
            scenario_fail("first pass at code 15");
        else if (scenario == "fast_cut")
            scenario_fast_cut();
        else if (scenario == "reset_mid")
            scenario_reset_mid();
        else
            $fatal(1, "logic_tb: unknown scenario %s", scenario);

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $display("reset_unknown_bits = %0d", $countones(unknown_mask));
        $display("scenario %s done", scenario);
        $finish;
    end

endmodule
