// Real-number model of the ormsense core: 16 rows by 8 folded pairs, with the
// calibration logic's core port. Each read shares the cells' charge onto their lines
// with the time course of the word line and its neighbours' coupling. iso then cuts
// each latch from its lines, and at sense enable the latch resolves on its own nodes by
// the coupled latch equation of "Crosstalk Induced Fault Analysis and Test in DRAMs"
// (Section 3, Appendix I). The decided word is written back, as the destructive read
// of the macro does, and appears on q.
`timescale 1ns/1ps

module ormsense_model (
    input  logic       clk,
    input  logic       en,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] din,
    input  logic [3:0] trim,
    input  logic       fast,
    output logic [7:0] q
);

    // Units: fF, uS, V and ns, so that uS/fF is 1/ns.
    localparam int PAIRS = 8;
    localparam int ROWS = 16;
    localparam real TIME_LIMIT_NS = 50.0;

    // parameters
    // The latch's conductances follow the line levels that a pair passes through while it
    // regenerates, and those differ for a cell line that rises and one that falls, so each
    // direction has its own pair.
    real g_n_one, g_p_one, g_n_zero, g_p_zero;
    real c_line, c_cell, c_pair, c_adjacent, c_node, coupling_scale;
    real vdd, v_one;
    real t_switch, t_clk_wl_en, t_wl, cut_gap;
    real c_latch, c_latch_pair, noise_mv;
    real share_one, share_zero, tau_one, tau_zero;
    real sae_fast [16];
    real sae_slow [16];
    real offset_mv;

    // bit-line arrangement: the drawn folded lines, folded lines twisted at mid-length, or
    // open lines with each pair's two lines in opposite arrays
    typedef enum {FOLDED, TWISTED, OPEN} arrangement_t;
    arrangement_t arrangement;

    // One cell can be given an aged storage-node level for the next read of its row, set by
    // a testbench through hierarchy. A write or read of the row ends it.
    int  aged_row = -1;
    int  aged_pair = -1;
    real aged_level;

    // state and the last read, per pair
    logic stored [ROWS][PAIRS];
    real  dv_sae_mv [PAIRS];
    real  sense_ns [PAIRS];
    logic decided [PAIRS];
    real  sae_ns;

    function automatic real required(input string name);
        string text;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "ormsense_model: missing plusarg +%s", name);
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "ormsense_model: plusarg +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic arrangement_t arrangement_choice();
        string text;
        if (!$value$plusargs("ARRANGEMENT=%s", text))
            $fatal(1, "ormsense_model: missing plusarg +ARRANGEMENT");
        if (text == "folded")
            return FOLDED;
        if (text == "twisted")
            return TWISTED;
        if (text == "open")
            return OPEN;
        $fatal(1, "ormsense_model: plusarg +ARRANGEMENT=%s is not folded, twisted or open", text);
        return FOLDED;
    endfunction

    initial begin
        g_n_one        = required("G_N_ONE_US");
        g_p_one        = required("G_P_ONE_US");
        g_n_zero       = required("G_N_ZERO_US");
        g_p_zero       = required("G_P_ZERO_US");
        c_line         = required("C_LINE_FF");
        c_cell         = required("CS_FF");
        c_pair         = required("CC_FF");
        c_adjacent     = required("CD_FF");
        c_node         = required("CD_NODE_FF");
        coupling_scale = required("COUPLING_SCALE");
        vdd            = required("VDD");
        v_one          = required("V_ONE");
        t_switch       = required("SWITCH_NS");
        cut_gap        = required("CUT_NS");
        c_latch        = required("C_LATCH_FF");
        c_latch_pair   = required("C_LATCH_PAIR_FF");
        noise_mv       = required("NOISE_MV");
        t_clk_wl_en    = required("CLK_WL_EN_NS");
        t_wl           = required("WL_NS");
        share_one      = required("SHARE_ONE_NS");
        share_zero     = required("SHARE_ZERO_NS");
        tau_one        = required("TAU_ONE_NS");
        tau_zero       = required("TAU_ZERO_NS");
        for (int code = 0; code < 16; code++) begin
            sae_fast[code] = required($sformatf("SAE_FAST_%0d_NS", code));
            sae_slow[code] = required($sformatf("SAE_SLOW_%0d_NS", code));
        end
        offset_mv      = required("OFFSET_MV");
        arrangement    = arrangement_choice();

        if (c_line <= 0.0 || c_cell < 0.0 || tau_one <= 0.0 || tau_zero <= 0.0 || vdd <= 0.0 || c_latch <= 0.0)
            $fatal(1, "ormsense_model: C_LINE_FF, C_LATCH_FF, TAU_*_NS and VDD must be positive, CS_FF not negative");
        if (c_latch_pair < 0.0 || noise_mv < 0.0)
            $fatal(1, "ormsense_model: C_LATCH_PAIR_FF and NOISE_MV must not be negative");
        if (g_n_one - g_p_one <= 0.0 || g_n_zero - g_p_zero <= 0.0)
            $fatal(1, "ormsense_model: G_N_*_US - G_P_*_US must be positive (G_P is minus the pfet transconductance)");

        c_pair     = c_pair * coupling_scale;
        c_adjacent = c_adjacent * coupling_scale;
        c_node     = c_node * coupling_scale;

        for (int row = 0; row < ROWS; row++)
            for (int pair = 0; pair < PAIRS; pair++)
                stored[row][pair] = 1'b0;
        q = '0;
    end

    // Even rows hang on bl and odd rows on blb, and the write driver puts din on bl, so a
    // 1 on an odd row is 0 V in the cell.
    function automatic real cell_level(input int row, input logic bit_value);
        return (bit_value ^ row[0]) ? v_one : 0.0;
    endfunction

    function automatic real level_of(input int row, input int pair);
        if (row == aged_row && pair == aged_pair)
            return aged_level;
        return cell_level(row, stored[row][pair]);
    endfunction

    // Total capacitance of a line during the read: ground, the open cell or reference
    // cell, and its couplings. Open lines are taken at the pitch of a folded pair's two
    // lines, so each has Cc to a data line on both sides.
    function automatic real line_total();
        if (arrangement == OPEN)
            return c_line + c_cell + 2.0 * c_pair + c_node;
        return c_line + c_cell + c_pair + c_adjacent + c_node;
    endfunction

    // Fraction of the cell's charge shared at time t from wl_en
    function automatic real shared(input real t, input real level);
        real start, tau;
        start = t_wl + ((level > vdd / 2.0) ? share_one : share_zero);
        tau = (level > vdd / 2.0) ? tau_one : tau_zero;
        return (t <= start) ? 0.0 : 1.0 - $exp(-(t - start) / tau);
    endfunction

    // Line signal of one cell once its charge is shared; the line total holds Cs already
    function automatic real full_signal(input real level);
        return (level - vdd / 2.0) * c_cell / line_total();
    endfunction

    function automatic real cell_signal(input int row, input int pair, input real t);
        if (pair < 0 || pair >= PAIRS)
            return 0.0;
        return full_signal(level_of(row, pair)) * shared(t, level_of(row, pair));
    endfunction

    // Pair differential bl - blb before sense enable. Folded: the cell's line loses the
    // part that couples onto its partner through Cc, and the partner picks up the signal
    // of the next pair's cell line through Cd (line and storage node). Twisted: each
    // neighbour couples equally to both lines, so only Cc is left. Open: the partner sits
    // in the other array, and the cell's line picks up both neighbours' cell lines.
    function automatic real pair_signal(input int row, input int pair, input real t);
        real own, other;
        own = cell_signal(row, pair, t);
        case (arrangement)
            FOLDED: begin
                other = cell_signal(row, row[0] ? pair - 1 : pair + 1, t);
                own = own * (1.0 - c_pair / line_total()) - other * (c_adjacent + c_node) / line_total();
            end
            TWISTED:
                own = own * (1.0 - c_pair / line_total());
            OPEN: begin
                other = cell_signal(row, pair - 1, t) + cell_signal(row, pair + 1, t);
                own = own + other * c_pair / line_total();
            end
        endcase
        return row[0] ? -own : own;
    endfunction

    // Coefficients of the latch equation (I.14), as printed. The printed A takes C1*Cd1
    // where the determinant of (I.5, I.6) gives C1*Cd2; here Cd1 = Cd2, so both agree.
    function automatic real coefficient_a(input real c1, c2, cc, cd1, cd2);
        return c1 * c2 + c1 * cc + c1 * cd1 + cc * c2 + cc * cd2 + c2 * cd1 + cc * cd1 + cd1 * cd2;
    endfunction

    function automatic real coefficient_b(input real gp1, gn1, gp2, gn2, cc);
        return -cc * (gp1 - gn1 + gp2 - gn2);
    endfunction

    function automatic real coefficient_c(input real gp1, gn1, gp2, gn2);
        return -(gp1 - gn1) * (gp2 - gn2);
    endfunction

    // Growing root of the latch on its own nodes. Behind the isolation devices the nodes
    // carry C_LATCH to ground and C_LATCH_PAIR between them, and no neighbour couples in
    // (Cd = 0), so the equation keeps its form with the node's own capacitances.
    function automatic real growing_root(input real g_n, input real g_p);
        real a, b, c;
        a = coefficient_a(c_latch, c_latch, c_latch_pair, 0.0, 0.0);
        b = coefficient_b(g_p, g_n, g_p, g_n, c_latch_pair);
        c = coefficient_c(g_p, g_n, g_p, g_n);
        return (-b + $sqrt(b * b - 4.0 * a * c)) / (2.0 * a);
    endfunction

    // Time from sae to a half-rail differential on the latch nodes, from the differential
    // held at sae. With equal halves the differential starts on the growing mode alone.
    function automatic real sense_time(input real dv0, input real g_n, input real g_p);
        real magnitude;
        magnitude = (dv0 < 0.0) ? -dv0 : dv0;
        if (magnitude >= vdd / 2.0)
            return t_switch;
        if (magnitude < 1e-9)
            return TIME_LIMIT_NS;
        return t_switch + $ln((vdd / 2.0) / magnitude) / growing_root(g_n, g_p);
    endfunction

    function automatic real conductance_n(input real level);
        return (level > vdd / 2.0) ? g_n_one : g_n_zero;
    endfunction

    function automatic real conductance_p(input real level);
        return (level > vdd / 2.0) ? g_p_one : g_p_zero;
    endfunction

    // Read of one row with sense enable at t_sae_edge from wl_en. iso cuts each latch from
    // its lines cut_gap earlier, and the latch holds the differential of that instant until
    // sae, so the sharing that comes after the cut does not reach it. Fills dv_sae_mv,
    // sense_ns and decided, and writes the decision back.
    // A differential inside the noise floor (three sigmas of the latch's input noise)
    // decides at random; the model takes it as wrong, so its code errs late.
    task automatic sense_row(input int row, input real t_sae_edge);
        real t_cut, dv0, level;
        sae_ns = t_sae_edge;
        t_cut = t_sae_edge - cut_gap;
        for (int pair = 0; pair < PAIRS; pair++) begin
            level = level_of(row, pair);
            dv0 = pair_signal(row, pair, t_cut);
            dv_sae_mv[pair] = 1000.0 * dv0;
            dv0 = dv0 - (stored[row][pair] ? 1.0 : -1.0) * offset_mv / 1000.0;
            // the latch starts from its noise when the cut holds less
            sense_ns[pair] = sense_time(((dv0 < 0.0 ? -dv0 : dv0) > noise_mv / 1000.0) ? dv0 : noise_mv / 1000.0,
                                        conductance_n(level), conductance_p(level));
            if ((dv0 < 0.0 ? -dv0 : dv0) <= 3.0 * noise_mv / 1000.0)
                decided[pair] = ~stored[row][pair];
            else
                decided[pair] = (dv0 > 0.0);
        end

        for (int pair = 0; pair < PAIRS; pair++)
            stored[row][pair] = decided[pair];
        if (row == aged_row)
            aged_row = -1;
    endtask

    function automatic real sense_delay(input logic [3:0] code, input logic fast_mode);
        return fast_mode ? sae_fast[code] : sae_slow[code];
    endfunction

    // access at the rising edge
    logic [7:0] word;
    real        slowest;

    always @(posedge clk) begin
        if (en === 1'b1) begin
            if ((^{we, addr, trim, fast}) === 1'bx || (we === 1'b1 && (^din) === 1'bx)) begin
                $error("ormsense_model: access with unknown inputs at %t", $realtime);
            end else if (we) begin
                for (int pair = 0; pair < PAIRS; pair++)
                    stored[addr][pair] = din[pair];
                if (addr == aged_row)
                    aged_row = -1;
            end else begin
                slowest = 0.0;
                sense_row(addr, sense_delay(trim, fast));
                for (int pair = 0; pair < PAIRS; pair++) begin
                    word[pair] = decided[pair];
                    if (sense_ns[pair] > slowest)
                        slowest = sense_ns[pair];
                end
                fork
                    #(t_clk_wl_en + sae_ns + slowest) q = word;
                join_none
            end
        end
    end

endmodule
