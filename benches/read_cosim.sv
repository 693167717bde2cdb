// Co-simulated digital part of the read benches: the calibration logic and, on its
// user port, the traffic that follows ready. ngspice runs one Icarus instance per
// run, so both sit behind this one wrapper with one input and one output vector.
`timescale 1ns/1ps

module read_cosim (
    input  logic [14:0] in_vec,
    output logic [27:0] out_vec
);

    logic       clk, rst_n, mode;
    logic [3:0] start_code;
    logic [7:0] q;

    assign {clk, rst_n, mode, start_code, q} = in_vec;

    logic       en, we;
    logic [3:0] addr;
    logic [7:0] din;
    logic       core_en, core_we, fast, ready, cal_fail;
    logic [3:0] core_addr, trim, cal_code;
    logic [7:0] core_din;
    logic [1:0] phase;
    logic       done;

    ormsense_cal calibration (
        .clk, .rst_n, .mode, .start_code,
        .en, .we, .addr, .din, .q,
        .core_en, .core_we, .core_addr, .core_din, .trim, .fast,
        .ready, .cal_code, .cal_fail
    );

    // traffic after ready: 20 verify reads, each row right after a row holding
    // its complement word, then four user words written and read back
`ifdef VERIFY_ONLY
    localparam int STEPS = 20;
`else
    localparam int STEPS = 28;
`endif
    localparam logic [1:0] IDLE = 2'd0, VERIFY = 2'd1, USER_WRITE = 2'd2, USER_READ = 2'd3;

    logic [1:0]  step_phase [28];
    logic [3:0]  step_row   [28];
    logic [7:0]  step_data  [28];

    initial begin
        for (int k = 0; k < 4; k++) begin
            step_row[5 * k]     = 15 - 2 * k;
            step_row[5 * k + 1] = 2 * k;
            step_row[5 * k + 2] = 14 - 2 * k;
            step_row[5 * k + 3] = 2 * k + 1;
            step_row[5 * k + 4] = 15 - 2 * k;
        end
        for (int s = 0; s < 20; s++) begin
            step_phase[s] = VERIFY;
            step_data[s]  = 8'h00;
        end
        step_phase[20] = USER_WRITE; step_row[20] = 4'd6; step_data[20] = 8'hA5;
        step_phase[21] = USER_WRITE; step_row[21] = 4'd7; step_data[21] = 8'h5A;
        step_phase[22] = USER_READ;  step_row[22] = 4'd6; step_data[22] = 8'h00;
        step_phase[23] = USER_READ;  step_row[23] = 4'd7; step_data[23] = 8'h00;
        step_phase[24] = USER_WRITE; step_row[24] = 4'd8; step_data[24] = 8'h3C;
        step_phase[25] = USER_READ;  step_row[25] = 4'd8; step_data[25] = 8'h00;
        step_phase[26] = USER_WRITE; step_row[26] = 4'd9; step_data[26] = 8'hC3;
        step_phase[27] = USER_READ;  step_row[27] = 4'd9; step_data[27] = 8'h00;
    end

    int step;
    int tail;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step  <= 0;
            tail  <= 0;
            en    <= 1'b0;
            we    <= 1'b0;
            addr  <= '0;
            din   <= '0;
            phase <= IDLE;
            done  <= 1'b0;
        end else if (ready && step < STEPS) begin
            en    <= 1'b1;
            we    <= (step_phase[step] == USER_WRITE);
            addr  <= step_row[step];
            din   <= step_data[step];
            phase <= step_phase[step];
            step  <= step + 1;
        end else begin
            en    <= 1'b0;
            we    <= 1'b0;
            phase <= IDLE;
            // two spare cycles, so the last read is whole in the waveform
            if (step == STEPS) begin
                tail <= tail + 1;
                if (tail == 1)
                    done <= 1'b1;
            end
        end
    end

    // progress in the ngspice log
    int cycle = 0;
    always @(negedge clk) begin
        cycle <= cycle + 1;
        if (cycle % 20 == 0) begin
            $display("read_cosim: cycle %0d at t=%0t", cycle, $time);
            $fflush;
        end
    end

    always @(trim or ready or cal_fail or done) begin
        $display("read_cosim: t=%0t trim=%0d ready=%0b cal_fail=%0b done=%0b", $time, trim, ready, cal_fail, done);
        $fflush;
    end

    assign out_vec = {core_en, core_we, core_addr, core_din, trim, fast,
                      ready, cal_code, cal_fail, phase, done};

endmodule
