// Self-checking Icarus bench of sar_ctrl (the RTL, or the synthesised kit-cell netlist with the kit's
// cell models), around a model of the analog side.
//
// Analog model. The input x (in LSB: x = (VINP - VINN) / LSB) is held when SMP falls (the sampling
// instant). The CDAC moves the difference by the binary weight of each switched capacitor:
//     dac = sum over k with EN[k] = 1 of (DP[k] ? +2^k : -2^k)      (k = 0..8, LSB units)
// (DP = 1 puts the P side's capacitor k on VREF and the N side's on VSS). The comparator fires on the
// rising edge of CLKC = CLK & CMPEN and, 3 ns later, its SR latch holds OUTN = 1, OUTP = 0 when
// x - dac > 0 (V(XP) < V(XN): output bit 1, rtl/sar_ctrl.sv's header), the complement otherwise; an
// unknown EN, DP or CMPEN gives unknown outputs. The latch holds between strobes.
//
// Inputs, every code class (x never an integer, so no decision is a tie):
//   ends       codes 0, 1, 1022, 1023 and inputs beyond full scale on both sides;
//   mid        511/512, both sides of mid-scale;
//   edges      for each bit b, both sides (x = t -+ 1/8 LSB) of the transitions t = 2^b*k - 512 from
//              code 2^b*k - 1 to 2^b*k with k odd (bits 0..b flip there, b the highest): every k for
//              bits 9..5, eight k (the three lowest, two middle, the three highest) for bits 4..0;
//   random     a fixed-seed pseudo-random set over -540..+540 LSB (beyond full scale included).
// Ideal code: clamp(floor(x) + 512, 0, 1023).
//
// Checks, each a failure when it misses:
//   - every output, 5 ns after every clock edge, against a reference of rtl/TIMING.md (Revision 2):
//     SMP high in cycles 0..3; CMPEN high from the falling edge before each strobe cycle (6, 9, 12,
//     15, 18, 21, 23, 25, 27, 29) to the strobe cycle's falling edge; after the strobe of step j
//     (bit 9 - j), EN[8-j] = 1 and DP[8-j] = bit 9 - j of the ideal code from that cycle's falling
//     edge until the falling edge of cycle 30; DOUT = the ideal code from the rising edge of cycle 30;
//     DONE high in cycle 31 only; while RST_N is low, and until the synchroniser lets go (cycle 1
//     starts at the third rising edge after RST_N rises), the reset values (SMP = 1, all else 0);
//   - SMP, DOUT and DONE move only at a rising edge of CLK, CMPEN, EN and DP only at a falling edge
//     (so CLKC cannot glitch), any of them also when RST_N falls;
//   - the outputs are at their reset values 2 ns after RST_N falls (asynchronous clear);
//   - the bench ends with every input converted once and every planned reset done.
// Resets: one from power-up, then twelve in the middle of conversions (tracking, right after the
// sampling instant, strobe cycles with CLKC high, between strobes, after DOUT is latched, during DONE),
// released at several phases of CLK; a conversion cut by a reset is done again with the same input.
// Limit: a cycle count (MAX_CYCLES); past it the bench stops with $fatal (vvp exits non-zero).
// Prints: conversions = N, resets = N, failures = N.

`timescale 1ns/1ps

module tb_sar_ctrl;
    localparam real TCLK = 62.5;
    localparam int  MAX_CYCLES = 16000;     // the bench needs about 7,700

    logic       CLK = 1'b0, RST_N;
    logic       OUTP, OUTN;
    wire        SMP, CMPEN, DONE;
    wire  [8:0] EN, DP;
    wire  [9:0] DOUT;
    wire        CLKC = CLK & CMPEN;

    sar_ctrl dut (.CLK(CLK), .RST_N(RST_N), .OUTP(OUTP), .OUTN(OUTN), .SMP(SMP), .CMPEN(CMPEN),
                  .EN(EN), .DP(DP), .DOUT(DOUT), .DONE(DONE));

    always #(TCLK / 2) CLK = ~CLK;

    // ---- schedule of rtl/TIMING.md (Revision 2) ----
    function automatic int strobe_cycle(int j);      // step j = 0 (bit 9) .. 9 (bit 0)
        return (j < 6) ? 6 + 3 * j : 23 + 2 * (j - 6);
    endfunction

    function automatic bit is_strobe(int c);
        for (int j = 0; j < 10; j++) if (strobe_cycle(j) == c) return 1'b1;
        return 1'b0;
    endfunction

    // DAC steps taken by the falling edge of cycle m: the steps after the strobes of bits 9..1,
    // all returned to 0 on the falling edge of cycle 30.
    function automatic int steps_after_fall(int m);
        int n = 0;
        if (m < 0 || m >= 30) return 0;
        for (int j = 0; j < 9; j++) if (strobe_cycle(j) <= m) n++;
        return n;
    endfunction

    function automatic int ideal_code(real x);
        int c;
        c = $rtoi($floor(x)) + 512;
        if (c < 0) c = 0;
        if (c > 1023) c = 1023;
        return c;
    endfunction

    // ---- inputs ----
    localparam int C_ENDS = 0, C_MID = 1, C_EDGES = 2, C_RANDOM = 3;
    real xs[$];
    int  xcls[$];
    int  class_conv[4] = '{0, 0, 0, 0};

    function automatic string class_name(int c);
        case (c)
            C_ENDS:  return "ends";
            C_MID:   return "mid";
            C_EDGES: return "edges";
            default: return "random";
        endcase
    endfunction

    task automatic add(real x, int c);
        xs.push_back(x);
        xcls.push_back(c);
    endtask

    task automatic build_inputs();
        int unsigned s;
        int m, t;
        int pick[8];
        // ends: code 0 and 1 (transition at x = -511), 1022 and 1023 (at x = +511), beyond full scale
        add(-511.5, C_ENDS);   add(-511.125, C_ENDS); add(-510.875, C_ENDS); add(-512.125, C_ENDS);
        add(-600.25, C_ENDS);  add(-5000.5, C_ENDS);
        add(511.5, C_ENDS);    add(510.875, C_ENDS);  add(511.125, C_ENDS);  add(512.125, C_ENDS);
        add(700.25, C_ENDS);   add(5000.5, C_ENDS);
        // mid-scale: 511 / 512
        add(-0.125, C_MID); add(0.125, C_MID); add(-0.875, C_MID); add(0.875, C_MID);
        add(-0.5, C_MID);   add(0.5, C_MID);
        // every bit's edge: transitions 2^b*k - 1 -> 2^b*k, k odd
        for (int b = 9; b >= 0; b--) begin
            m = ((1023 >> b) + 1) / 2;                     // number of odd k with 2^b*k <= 1023
            if (m <= 16) begin
                for (int i = 0; i < m; i++) begin
                    t = (1 << b) * (2 * i + 1) - 512;
                    add(t - 0.125, C_EDGES); add(t + 0.125, C_EDGES);
                end
            end else begin
                pick = '{0, 1, 2, m / 2 - 1, m / 2, m - 3, m - 2, m - 1};
                for (int i = 0; i < 8; i++) begin
                    t = (1 << b) * (2 * pick[i] + 1) - 512;
                    add(t - 0.125, C_EDGES); add(t + 0.125, C_EDGES);
                end
            end
        end
        // fixed-seed pseudo-random set: integer part over -540..+540, fraction 1/8..7/8
        s = 32'd12345;
        for (int i = 0; i < 64; i++) begin
            real x;
            s = s * 32'd1103515245 + 32'd12345;
            x = $itor(int'((s >> 12) % 1081) - 540);
            s = s * 32'd1103515245 + 32'd12345;
            x += $itor((s >> 16) % 7 + 1) / 8.0;
            add(x, C_RANDOM);
        end
    endtask

    // ---- analog model: CDAC and comparator ----
    function automatic real dac_lsb(logic [8:0] en, logic [8:0] dp);
        real acc;
        acc = 0.0;
        for (int k = 0; k < 9; k++)
            if (en[k]) acc += dp[k] ? (2.0 ** k) : -(2.0 ** k);
        return acc;
    endfunction

    int  idx = 0;             // input of the conversion under way (moves on when one is checked)
    real x_held = 0.0;
    always @(negedge SMP) if (RST_N === 1'b1) x_held = xs[idx];

    logic decision;           // the comparator's decision at the last strobe
    always @(posedge CLKC) begin
        // an X or Z bit in EN or DP (the reduction XOR; $isunknown({EN, DP}) let a known pair
        // through as X in this block under Icarus 13)
        if (^{EN, DP} === 1'bx || CLKC !== 1'b1) decision = 1'bx;
        else if (x_held - dac_lsb(EN, DP) > 0.0) decision = 1'b1;
        else decision = 1'b0;
        #3;
        OUTN = decision;
        OUTP = !decision;
    end

    // ---- reference of the schedule ----
    int   failures = 0, nconv = 0, nresets = 0;
    int   cyc = -2;           // cycle of the conversion; -2, -1: reset and synchroniser
    logic [9:0] exp_dout = 10'd0;
    real  t_rst = -1.0;       // time RST_N last fell
    bit   armed = 1'b0;       // set when RST_N first falls

    task automatic fail(string what);
        failures++;
        if (failures <= 30) $display("FAIL t=%0.2f ns cycle %0d: %s", $realtime, cyc, what);
    endtask

    // The cycle count: rising edges while RST_N is high; the second one after release gives cycle 0
    // (rst_n_sync rises), the third cycle 1. DOUT takes the new code at the rising edge of cycle 30.
    always @(posedge CLK) if (RST_N === 1'b1) begin
        cyc = (cyc < 0) ? cyc + 1 : (cyc + 1) % 32;
        if (cyc == 30) exp_dout = ideal_code(x_held);
    end

    task automatic check_outputs(string where);
        logic       e_smp, e_cmpen, e_done;
        logic [8:0] e_en, e_dp;
        logic [9:0] code;
        int         n;
        bit         rose;
        rose = (CLK === 1'b1);
        if (RST_N !== 1'b1 || cyc < 0) begin
            {e_smp, e_cmpen, e_en, e_dp, e_done} = {1'b1, 1'b0, 9'd0, 9'd0, 1'b0};
        end else begin
            e_smp   = (cyc <= 3);
            e_done  = (cyc == 31);
            e_cmpen = rose ? is_strobe(cyc) : is_strobe((cyc + 1) % 32);
            n       = rose ? steps_after_fall(cyc - 1) : steps_after_fall(cyc);
            code    = ideal_code(x_held);
            e_en = 9'd0;
            e_dp = 9'd0;
            for (int j = 0; j < n; j++) begin
                e_en[8 - j] = 1'b1;
                e_dp[8 - j] = code[9 - j];
            end
        end
        if ({SMP, CMPEN, EN, DP, DOUT, DONE} !== {e_smp, e_cmpen, e_en, e_dp, exp_dout, e_done})
            fail($sformatf("%s%s edge: SMP=%b CMPEN=%b EN=%b DP=%b DOUT=%0d DONE=%b, expected %b %b %b %b %0d %b",
                           where, rose ? "rising" : "falling", SMP, CMPEN, EN, DP, DOUT, DONE,
                           e_smp, e_cmpen, e_en, e_dp, exp_dout, e_done));
    endtask

    // Every output 5 ns after every clock edge; a conversion is counted at DONE.
    always @(CLK) if (armed) begin
        #5;
        check_outputs("");
        if (CLK === 1'b1 && RST_N === 1'b1 && cyc == 31) begin
            nconv++;
            class_conv[xcls[idx]]++;
            idx++;
        end
    end

    // Outputs move only at their clock edge (or when RST_N falls).
    function automatic bit on_edge_grid();
        real h = $realtime / (TCLK / 2);
        return ($realtime > 0.0) && (h - $floor(h + 0.5) < 1e-6) && (h - $floor(h + 0.5) > -1e-6);
    endfunction

    always @(SMP or DOUT or DONE) if (armed && !(RST_N === 1'b0 && $realtime == t_rst))
        if (!(CLK === 1'b1 && on_edge_grid()))
            fail($sformatf("SMP/DOUT/DONE moved off a rising edge (SMP=%b DOUT=%0d DONE=%b)", SMP, DOUT, DONE));

    always @(CMPEN or EN or DP) if (armed && !(RST_N === 1'b0 && $realtime == t_rst))
        if (!(CLK === 1'b0 && on_edge_grid()))
            fail($sformatf("CMPEN/EN/DP moved off a falling edge (CMPEN=%b EN=%b DP=%b)", CMPEN, EN, DP));

    // ---- resets in the middle of conversions ----
    // after conversion R_AFTER, in cycle R_CYC at R_F1 of a period after its rising edge, RST_N falls;
    // it rises R_HOLD periods later, at R_F2 of a period after a rising edge.
    localparam int NRST = 12;
    int  R_AFTER[NRST] = '{  8,   20,   35,    50,   70,   90,  110,  130,  150,  170,  190,  210};
    int  R_CYC[NRST]   = '{  2,    4,    6,     9,   14,   21,   25,   29,   30,   30,   31,    0};
    real R_F1[NRST]    = '{0.3,  0.2, 0.25,  0.75,  0.6,  0.1,  0.4,  0.2,  0.3,  0.7, 0.55,  0.1};
    int  R_HOLD[NRST]  = '{  2,    1,    3,     0,    1,    2,    1,    4,    1,    1,    2,   40};
    real R_F2[NRST]    = '{0.6,  0.1,  0.9,  0.95,  0.5,  0.3, 0.75, 0.05, 0.45,  0.2, 0.65,  0.8};

    task automatic reset_fall(string why);
        t_rst = $realtime;
        exp_dout = 10'd0;
        cyc = -2;
        RST_N = 1'b0;
        armed = 1'b1;
        #2;
        if ({SMP, CMPEN, EN, DP, DOUT, DONE} !== {1'b1, 1'b0, 9'd0, 9'd0, 10'd0, 1'b0})
            fail($sformatf("%s: outputs not at their reset values 2 ns after RST_N fell", why));
    endtask

    initial begin
        build_inputs();
        // power-up: every register unknown, RST_N unknown until it falls
        #0.5;
        reset_fall("power-up reset");
        #(3.3 * TCLK - 2.0);
        RST_N = 1'b1;
        for (int e = 0; e < NRST; e++) begin
            wait (nconv >= R_AFTER[e]);
            forever begin
                @(posedge CLK);
                #1;
                if (RST_N === 1'b1 && cyc == R_CYC[e]) break;
            end
            #(R_F1[e] * TCLK - 1.0);
            if (is_strobe(R_CYC[e]) && R_F1[e] < 0.5 && CLKC !== 1'b1)
                fail($sformatf("reset %0d: planned in a strobe, but CLKC is not high", e));
            reset_fall($sformatf("reset %0d (cycle %0d + %0.2f)", e, R_CYC[e], R_F1[e]));
            #((R_HOLD[e] + R_F2[e] - R_F1[e]) * TCLK - 2.0);
            RST_N = 1'b1;
            nresets++;
        end
        wait (idx == xs.size());
        #(2 * TCLK);
        if (nconv != xs.size()) fail($sformatf("%0d conversions for %0d inputs", nconv, xs.size()));
        if (nresets != NRST) fail($sformatf("%0d of %0d resets done", nresets, NRST));
        for (int c = 0; c < 4; c++) $display("class %s: %0d conversions", class_name(c), class_conv[c]);
        $display("conversions = %0d", nconv);
        $display("resets = %0d", nresets);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (MAX_CYCLES) @(posedge CLK);
        $display("TIMEOUT: %0d cycles, %0d of %0d inputs converted, %0d failures", MAX_CYCLES, idx,
                 xs.size(), failures);
        $fatal(1, "bench did not finish within its cycle count");
    end
endmodule
