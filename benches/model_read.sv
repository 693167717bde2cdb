// One read of the real-number model for the comparison with core3: rows 0 and 1 hold
// all ones, and the middle pair is timed from sae to a half-rail differential, once from
// the model's own differential at the cut and once from the transistors' at sae.
`timescale 1ns/1ps

module model_read;

    localparam int PAIR = 3;

    logic       clk = 1'b0;
    logic [7:0] q;

    ormsense_model core (
        .clk(clk), .en(1'b0), .we(1'b0), .addr(4'd0), .din(8'd0),
        .trim(4'd0), .fast(1'b1), .q(q)
    );

    initial begin
        real sae [2];
        real dv_sae [2];
        real level;
        string text;
        #1;
        for (int row = 0; row < 2; row++) begin
            if (!$value$plusargs($sformatf("SAE_ROW%0d_NS=%%s", row), text) || $sscanf(text, "%f", sae[row]) != 1)
                $fatal(1, "model_read: missing or garbled plusarg +SAE_ROW%0d_NS", row);
            if (!$value$plusargs($sformatf("DV_SAE_ROW%0d_MV=%%s", row), text) || $sscanf(text, "%f", dv_sae[row]) != 1)
                $fatal(1, "model_read: missing or garbled plusarg +DV_SAE_ROW%0d_MV", row);
            for (int pair = 0; pair < 8; pair++)
                core.stored[row][pair] = 1'b1;
            level = core.level_of(row, PAIR);
            core.sense_row(row, sae[row]);
            $display("model_dv_sae_mv_row%0d = %0.4f", row, core.dv_sae_mv[PAIR]);
            $display("model_sense_ns_row%0d = %0.4f", row, core.sense_ns[PAIR]);
            $display("model_bit_row%0d = %0d", row, core.decided[PAIR]);
            $display("model_sense_from_sae_ns_row%0d = %0.4f", row,
                     core.sense_time(dv_sae[row] / 1000.0, core.conductance_n(level), core.conductance_p(level)));
        end
        $finish;
    end

endmodule
