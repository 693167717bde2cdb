// Calibration search of the logic around the real-number model, from code 0
`timescale 1ns/1ps

module model_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode;
    logic [7:0] q;
    logic       core_en, core_we, fast;
    logic [3:0] core_addr, trim, cal_code;
    logic [7:0] core_din;
    logic       ready, cal_fail;
    real        period;
    int         cycles;

    ormsense_cal logic_under_test (
        .clk(clk), .rst_n(rst_n), .mode(mode), .start_code(4'd0),
        .en(1'b0), .we(1'b0), .addr(4'd0), .din(8'd0), .q(q),
        .core_en(core_en), .core_we(core_we), .core_addr(core_addr), .core_din(core_din),
        .trim(trim), .fast(fast), .ready(ready), .cal_code(cal_code), .cal_fail(cal_fail)
    );

    ormsense_model core (
        .clk(clk), .en(core_en), .we(core_we), .addr(core_addr), .din(core_din),
        .trim(trim), .fast(fast), .q(q)
    );

    initial begin
        int fast_mode;
        if (!$value$plusargs("FAST=%d", fast_mode))
            $fatal(1, "model_cal: missing plusarg +FAST");
        mode = fast_mode[0];
        period = mode ? 20.0 : 40.0;
        forever #(period / 2.0) clk = ~clk;
    end

    initial begin
        #1;
        repeat (2) @(posedge clk);
        #(period / 4.0) rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 2000) begin
            @(posedge clk);
            cycles++;
        end
        if (!ready)
            $fatal(1, "model_cal: ready never rose");
        $display("cal_code = %0d", cal_code);
        $display("cal_fail = %0d", cal_fail);
        // a search that ends with cal_fail has failed every code up to the range's last
        $display("failed_codes = %0d", cal_fail ? cal_code + 1 : cal_code - 1);
        $finish;
    end

endmodule
