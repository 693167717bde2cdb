// Real-number model of the ormsense core: 16 rows by 8 folded pairs, with the
// calibration logic's core port. Each read shares the cells' charge onto their lines
// with the time course of the word line, and at sense enable each latch resolves by
// the coupled latch equation of "Crosstalk Induced Fault Analysis and Test in DRAMs"
// (Section 3, Appendix I), driven by its neighbours' regeneration. The decided word is
// written back, as the destructive read of the macro does, and appears on q.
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
    localparam real TIME_STEP_NS = 0.001;
    localparam real COARSE_STEP_NS = 0.05;
    localparam real TIME_LIMIT_NS = 50.0;

    // parameters
    // The latch's conductances follow the line levels that a pair passes through while it
    // regenerates, and those differ for a cell line that rises and one that falls, so each
    // direction has its own pair.
    real g_n_one, g_p_one, g_n_zero, g_p_zero;
    real c_line, c_cell, c_pair, c_adjacent, c_node, coupling_scale;
    real vdd, v_one;
    real t_switch, t_clk_wl_en, t_wl;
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

        if (c_line <= 0.0 || c_cell < 0.0 || tau_one <= 0.0 || tau_zero <= 0.0 || vdd <= 0.0)
            $fatal(1, "ormsense_model: C_LINE_FF, TAU_*_NS and VDD must be positive, CS_FF not negative");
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

    // Read of one row with sense enable at t_sae from wl_en. Fills dv_sae_mv, sense_ns
    // and decided, and writes the decision back.
    // The linear latch starts t_switch after sae, the regeneration that the switches lose
    // while they turn on, so the signal is taken there and the sense time includes it.
    task automatic sense_row(input int row, input real t_sae_edge);
        real t_sae;
        real c1, c2, cd1, cd2, a;
        real g_n [PAIRS];
        real g_p [PAIRS];
        real root [PAIRS];
        real lambda1 [PAIRS];
        real lambda2 [PAIRS];
        real settled [PAIRS];
        real remaining [PAIRS];
        real lead [PAIRS];
        real tau [PAIRS];
        real amplitude [PAIRS];

        real cc;
        c1 = c_line + c_cell;
        c2 = c1;
        cc = (arrangement == OPEN) ? 0.0 : c_pair;
        cd1 = (arrangement == OPEN) ? 2.0 * c_pair + c_node : c_adjacent + c_node;
        cd2 = cd1;
        a = coefficient_a(c1, c2, cc, cd1, cd2);

        // roots of each pair, with the conductances of its direction
        // Both halves of a pair take the same conductances, so the constant term of (I.16)
        // is zero.
        for (int pair = 0; pair < PAIRS; pair++) begin
            real b, c;
            g_n[pair] = (level_of(row, pair) > vdd / 2.0) ? g_n_one : g_n_zero;
            g_p[pair] = (level_of(row, pair) > vdd / 2.0) ? g_p_one : g_p_zero;
            b = coefficient_b(g_p[pair], g_n[pair], g_p[pair], g_n[pair], cc);
            c = coefficient_c(g_p[pair], g_n[pair], g_p[pair], g_n[pair]);
            root[pair] = $sqrt(b * b - 4.0 * a * c);
            lambda1[pair] = (-b + root[pair]) / (2.0 * a);
            lambda2[pair] = (-b - root[pair]) / (2.0 * a);
        end
        sae_ns = t_sae_edge;
        t_sae = t_sae_edge + t_switch;

        // signal at sae, and the rest of the sharing still to come
        // The charge that arrives after sae still steers a latch that has only started to
        // resolve, so it drives the pair as a step that settles with the sharing's time
        // constant. Its share of the growing mode is 1 / (1 + lambda1 tau).
        for (int pair = 0; pair < PAIRS; pair++) begin
            real level;
            level = level_of(row, pair);
            settled[pair] = pair_signal(row, pair, t_sae);
            dv_sae_mv[pair] = 1000.0 * pair_signal(row, pair, t_sae_edge);
            remaining[pair] = pair_signal(row, pair, t_sae + 100.0) - settled[pair];
            lead[pair] = t_wl + ((level > vdd / 2.0) ? share_one : share_zero) - t_sae;
            if (lead[pair] < 0.0)
                lead[pair] = 0.0;
            tau[pair] = (level > vdd / 2.0) ? tau_one : tau_zero;
            amplitude[pair] = settled[pair]
                              + remaining[pair] * $exp(-lambda1[pair] * lead[pair]) / (1.0 + lambda1[pair] * tau[pair]);
        end

        for (int pair = 0; pair < PAIRS; pair++) begin
            real v2_left, v1_right, drive, dv0, slope, dv_plus, dv_minus, t, dv, late;
            real g, l1, l2;
            g = g_n[pair] - g_p[pair];
            l1 = lambda1[pair];
            l2 = lambda2[pair];

            // neighbours' lines next to this pair, quiet outside the array
            // Open lines see the mean swing of the two same-side lines around them through
            // 2 Cc, and twisted lines see both lines of a neighbour, which cancel.
            case (arrangement)
                FOLDED: begin
                    v2_left = (pair > 0) ? -amplitude[pair - 1] / 2.0 : 0.0;
                    v1_right = (pair < PAIRS - 1) ? amplitude[pair + 1] / 2.0 : 0.0;
                end
                TWISTED: begin
                    v2_left = 0.0;
                    v1_right = 0.0;
                end
                OPEN: begin
                    v2_left = ((pair > 0 ? amplitude[pair - 1] : 0.0) + (pair < PAIRS - 1 ? amplitude[pair + 1] : 0.0)) / 4.0;
                    v1_right = -v2_left;
                end
            endcase

            // particular solution of (I.16) with equal neighbours, t exp(lambda1 t)
            drive = (cd1 * g * l1 * v2_left
                     + (c2 * cd1 + cd1 * cd2) * l1 * l1 * v2_left
                     - cd2 * g * l1 * v1_right
                     - (c1 * cd2 + cd1 * cd2) * l1 * l1 * v1_right) / root[pair];

            // initial value and slope; the offset allowance works against the stored data
            // With equal halves the differential starts on the growing mode, so dv_minus
            // comes out zero and lambda2 stays with the common mode.
            dv0 = settled[pair] - (stored[row][pair] ? 1.0 : -1.0) * offset_mv / 1000.0;
            slope = l1 * dv0 + drive;
            dv_plus = (slope - drive - l2 * dv0) / (l1 - l2);
            dv_minus = dv0 - dv_plus;

            // time to a half-rail differential
            // Coarse steps find the crossing and fine steps from one coarse step before it
            // place it, so a pair that never resolves costs little.
            t = 0.0;
            dv = dv0;
            for (int pass = 0; pass < 2; pass++) begin
                real step;
                step = (pass == 0) ? COARSE_STEP_NS : TIME_STEP_NS;
                if (pass == 1) begin
                    t = (t > COARSE_STEP_NS) ? t - COARSE_STEP_NS : 0.0;
                    dv = dv0;
                end
                while (t < TIME_LIMIT_NS && (dv < 0.0 ? -dv : dv) < vdd / 2.0) begin
                    t = t + step;
                    late = 0.0;
                    if (t > lead[pair])
                        late = remaining[pair] * ($exp(l1 * (t - lead[pair])) - $exp(-(t - lead[pair]) / tau[pair]))
                               / (1.0 + l1 * tau[pair]);
                    dv = dv_plus * $exp(l1 * t) + dv_minus * $exp(l2 * t) + drive * t * $exp(l1 * t) + late;
                end
                if (t >= TIME_LIMIT_NS)
                    break;
            end
            sense_ns[pair] = t_switch + t;

            // a differential that never leaves zero reads 0
            decided[pair] = (dv > 0.0);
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
