// Start-up calibration of the sense-enable trim, and the mux on the core's inputs.
// After reset the logic waits for the delay-line bias, writes the pattern set
// (row r holds word r >> 1, bit i of word k is bit i mod 3 of k), then reads the
// rows at rising trim codes from start_code. The first code that reads every row
// correctly, plus one guard step, becomes cal_code; a change of mode reruns it all.
// The fast range ends at FAST_LAST_CODE, the last code whose access stays within 6 ns
// at the slow corner, so a search that needs a later code ends with cal_fail.
// Everything runs on the falling clock edge: an access happens in the high phase,
// so q is settled at its end, and the next access is launched half a cycle ahead
// of the core's input registers.
`timescale 1ns/1ps

module ormsense_cal #(
    parameter int SETTLE_CYCLES = 2,   // delay-line bias settles within 15 ns at every corner run
    parameter int FAST_LAST_CODE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [3:0] start_code,

    input  logic       en,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] din,

    input  logic [7:0] q,

    output logic       core_en,
    output logic       core_we,
    output logic [3:0] core_addr,
    output logic [7:0] core_din,
    output logic [3:0] trim,
    output logic       fast,

    output logic       ready,
    output logic [3:0] cal_code,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        SETTLE,
        WRITE,
        READ,
        REWRITE,
        DONE
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic [1:0] mode_sync;
    logic       mode_cal;
    logic [3:0] settle_count;
    logic [3:0] row;
    logic       checking;
    logic [3:0] checked_row;
    logic [3:0] search_code;
    logic [3:0] first_code;
    logic       cal_en;
    logic       cal_we;
    logic [3:0] cal_addr;
    logic [7:0] cal_din;

    // row r holds word r >> 1
    function automatic logic [7:0] pattern_word(input logic [2:0] k);
        for (int i = 0; i < 8; i++)
            pattern_word[i] = k[i % 3];
    endfunction

    wire read_wrong = checking && (q != pattern_word(checked_row[3:1]));

    // last code the range may keep
    wire [3:0] last_code = mode_cal ? 4'(FAST_LAST_CODE) : 4'd15;

    // reset release and mode, synchronised to the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    wire run = reset_sync[1];

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            mode_sync <= 2'b00;
        else
            mode_sync <= {mode_sync[0], mode};

    // search
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            settle_count <= '0;
            row          <= '0;
            checking     <= 1'b0;
            checked_row  <= '0;
            search_code  <= '0;
            first_code   <= '0;
            mode_cal     <= 1'b0;
            cal_en       <= 1'b0;
            cal_we       <= 1'b0;
            cal_addr     <= '0;
            cal_din      <= '0;
            trim         <= 4'd15;
            ready        <= 1'b0;
            cal_code     <= '0;
            cal_fail     <= 1'b0;
        end else if (!run) begin
            // start_code is taken while reset is still being synchronised
            search_code  <= start_code;
            first_code   <= start_code;
            trim         <= start_code;
            mode_cal     <= mode_sync[1];
        end else if (state != SETTLE && mode_sync[1] != mode_cal) begin
            // a new mode overwrites the array with the pattern set again
            state        <= SETTLE;
            settle_count <= '0;
            checking     <= 1'b0;
            search_code  <= first_code;
            trim         <= first_code;
            mode_cal     <= mode_sync[1];
            cal_en       <= 1'b0;
            ready        <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            cal_en   <= 1'b0;
            cal_we   <= 1'b0;
            checking <= 1'b0;

            case (state)
                SETTLE: begin
                    mode_cal <= mode_sync[1];
                    if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
                        state <= WRITE;
                        row   <= '0;
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                WRITE: begin
                    cal_en   <= 1'b1;
                    cal_we   <= 1'b1;
                    cal_addr <= row;
                    cal_din  <= pattern_word(row[3:1]);
                    row      <= row + 1'b1;
                    if (row == 4'd15) begin
                        state <= READ;
                        row   <= '0;
                    end
                end

                READ: begin
                    if (read_wrong) begin
                        // the failed read wrote its wrong data back: restore that row alone
                        cal_en   <= 1'b1;
                        cal_we   <= 1'b1;
                        cal_addr <= checked_row;
                        cal_din  <= pattern_word(checked_row[3:1]);
                        if (search_code >= last_code) begin
                            cal_fail <= 1'b1;
                            state    <= REWRITE;
                        end else begin
                            search_code <= search_code + 1'b1;
                            trim        <= search_code + 1'b1;
                            row         <= '0;
                            state       <= REWRITE;
                        end
                    end else if (checking && checked_row == 4'd15) begin
                        if (search_code >= last_code) begin
                            cal_fail <= 1'b1;
                            trim     <= last_code;
                            cal_code <= last_code;
                        end else begin
                            trim     <= search_code + 1'b1;
                            cal_code <= search_code + 1'b1;
                        end
                        ready <= 1'b1;
                        state <= DONE;
                    end else begin
                        cal_en      <= 1'b1;
                        cal_addr    <= row;
                        checking    <= 1'b1;
                        checked_row <= row;
                        row         <= row + 1'b1;
                    end
                end

                REWRITE: begin
                    if (cal_fail) begin
                        trim     <= last_code;
                        cal_code <= last_code;
                        ready    <= 1'b1;
                        state    <= DONE;
                    end else begin
                        state <= READ;
                    end
                end

                DONE: ;

                default: state <= SETTLE;
            endcase
        end
    end

    assign fast = mode_cal;

    // port mux
    always_comb begin
        if (ready) begin
            core_en   = en;
            core_we   = we;
            core_addr = addr;
            core_din  = din;
        end else begin
            core_en   = cal_en;
            core_we   = cal_we;
            core_addr = cal_addr;
            core_din  = cal_din;
        end
    end

endmodule
