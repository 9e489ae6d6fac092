// Self-checking Icarus bench of sar_ctrl (RTL or the synthesised kit-cell netlist).
// A behavioural comparator decides on the CDAC residue of a known input, x in LSB
// (x = (VINP - VINN) / LSB); the bench checks each DOUT against clamp(floor(x) + 512, 0, 1023),
// the cycle schedule of rtl/TIMING.md (Revision 2: tracking 0..3, strobes 6, 9, ..., 21, 23, ..., 29,
// EN/DP moving on the strobe cycle's falling edge), that CMPEN only moves while CLK is low (no glitch on
// CLKC = CLK & CMPEN), that EN is 0 while SMP is high, and that no output is unknown from the
// moment RST_N falls. A reset in the middle of a conversion is included.
// Prints: conversions = N, failures = N, reset_unknown = N.
// +define+SWAP_DECISION swaps the comparator's outputs: the bench must then report failures.

`timescale 1ns/1ps

module tb_sar_ctrl;
    localparam real TCLK = 62.5;
    localparam int  NCONV = 24;
    // Revision 2 schedule (rtl/TIMING.md): strobe cycles of bits 9..0
    function automatic int STROBE_CYC(int k);    // k = 0 (bit 9) .. 9 (bit 0)
        return (k < 6) ? 6 + 3 * k : 23 + 2 * (k - 6);
    endfunction

    logic       CLK = 1'b0, RST_N;
    logic       OUTP = 1'b1, OUTN = 1'b0;
    wire        SMP, CMPEN, DONE;
    wire  [8:0] EN, DP;
    wire  [9:0] DOUT;

    sar_ctrl dut (.CLK(CLK), .RST_N(RST_N), .OUTP(OUTP), .OUTN(OUTN), .SMP(SMP), .CMPEN(CMPEN),
                  .EN(EN), .DP(DP), .DOUT(DOUT), .DONE(DONE));

    always #(TCLK / 2) CLK = ~CLK;

    // ---- inputs: fixed edge cases, then a fixed-seed pseudo-random set ----
    real xs[NCONV];
    initial begin
        int unsigned s;
        xs[0] = 0.3;     xs[1] = -0.3;    xs[2] = 511.4;   xs[3] = -511.6;
        xs[4] = 255.7;   xs[5] = -256.2;  xs[6] = 1.5;     xs[7] = -1.5;
        xs[8] = 600.0;   xs[9] = -700.0;  xs[10] = 127.5;  xs[11] = -128.5;
        s = 32'd12345;
        for (int i = 12; i < NCONV; i++) begin
            s = s * 32'd1103515245 + 32'd12345;              // fixed-seed LCG
            xs[i] = ($itor(s >> 8) / 16777216.0) * 1020.0 - 510.0 + 0.25;
        end
    end

    function automatic int ideal_code(real x);
        int c;
        c = $rtoi($floor(x)) + 512;
        if (c < 0) c = 0;
        if (c > 1023) c = 1023;
        return c;
    endfunction

    // CDAC residue in LSB: each switched capacitor k moves the difference by +-2^k.
    function automatic real dac_lsb(logic [8:0] en, logic [8:0] dp);
        real d = 0.0;
        for (int k = 0; k < 9; k++)
            if (en[k] === 1'b1) d += (dp[k] === 1'b1) ? (2.0 ** k) : -(2.0 ** k);
        return d;
    endfunction

    // ---- behavioural comparator: fires on CLKC = CLK & CMPEN rising, SR latch holds ----
    real x_held = 0.0;
    int  conv = -1;           // index of the input now held
    always @(posedge CLK) if (CMPEN === 1'b1) begin
        logic d;
        d = (x_held - dac_lsb(EN, DP)) > 0.0;     // 1: VINP > VINN at this step, V(XP) < V(XN)
        #3;
`ifdef SWAP_DECISION
        OUTN = !d; OUTP = d;
`else
        OUTN = d;  OUTP = !d;
`endif
    end

    // ---- checks ----
    int failures = 0, unknowns = 0, nconv = 0;
    int cyc = -1;             // cycle within the conversion (0..31); reset holds cycle 0
    int strobes = 0;
    bit in_reset = 1'b1;
    bit aborted = 1'b0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL t=%0.2f ns cyc=%0d: %s", $realtime, cyc, what);
    endtask

    // No output unknown once RST_N has fallen (checked 1 ns after every clock edge).
    always @(CLK) if ($realtime > 1.0) begin
        #1;
        if ($isunknown({SMP, CMPEN, EN, DP, DOUT, DONE})) begin
            unknowns++;
            if (unknowns <= 5) $display("UNKNOWN t=%0.2f ns: SMP=%b CMPEN=%b EN=%b DP=%b DOUT=%b DONE=%b",
                                        $realtime, SMP, CMPEN, EN, DP, DOUT, DONE);
        end
    end

    // CMPEN may only move while CLK is low.
    always @(CMPEN) if (!in_reset && CLK !== 1'b0) fail("CMPEN moved while CLK was high");

    // The input is sampled when SMP falls.
    always @(negedge SMP) if (!in_reset) begin
        conv++;
        x_held = xs[conv % NCONV];
        aborted = 1'b0;
    end

    // Cycle schedule, checked 5 ns after each rising edge.
    always @(posedge CLK) begin
        #5;
        if (!in_reset) begin
            cyc = (cyc + 1) % 32;
            if (cyc == 0) strobes = 0;
            if (cyc >= 0) begin
                if ((SMP === 1'b1) != (cyc >= 0 && cyc <= 3))
                    fail($sformatf("SMP=%b in cycle %0d", SMP, cyc));
                if (SMP === 1'b1 && EN !== 9'd0) fail("EN not 0 while SMP is high");
                if ((DONE === 1'b1) != (cyc == 31)) fail($sformatf("DONE=%b in cycle %0d", DONE, cyc));
                if (CMPEN === 1'b1) begin
                    if (strobes > 9 || cyc != STROBE_CYC(strobes)) fail($sformatf("strobe %0d in cycle %0d", strobes, cyc));
                    strobes++;
                end
                if (DONE === 1'b1) begin
                    if (strobes != 10) fail($sformatf("%0d strobes in a conversion", strobes));
                    if (!aborted && conv >= 0) begin
                        nconv++;
                        if (DOUT !== ideal_code(x_held))
                            fail($sformatf("x = %0.3f LSB: DOUT = %0d, expected %0d",
                                           x_held, DOUT, ideal_code(x_held)));
                    end
                end
            end
        end
    end

    // EN/DP may only move on the falling edge of a strobe cycle of bits 9..1 (the DAC step after
    // that decision), or of cycle 30 (back to 0); so each DAC step has 2.5 or 1.5 cycles before
    // the next strobe. (cyc holds the current cycle here: the falling edge is 31 ns after it moved)
    always @(EN or DP) if (!in_reset && cyc >= 0) begin
        bit ok_cycle;
        ok_cycle = (cyc == 30);
        for (int i = 0; i < 9; i++) if (cyc == STROBE_CYC(i)) ok_cycle = 1'b1;
        if (CLK !== 1'b0 || !ok_cycle) fail($sformatf("EN/DP moved in cycle %0d with CLK=%b", cyc, CLK));
    end

    // DOUT may only change at the rising edge of cycle 30.
    // (cyc still holds the previous cycle here: the schedule check runs 5 ns after the edge)
    always @(DOUT) if (!in_reset && cyc != 29) fail($sformatf("DOUT moved in cycle %0d", (cyc + 1) % 32));

    initial begin
        // reset from power-up, released in the middle of a low phase
        #0.5 RST_N = 1'b0;
        #(3.3 * TCLK);
        if ({SMP, CMPEN, EN, DP, DOUT, DONE} !== {1'b1, 1'b0, 9'd0, 9'd0, 10'd0, 1'b0})
            fail("outputs not at their reset values");
        in_reset = 1'b0;
        RST_N = 1'b1;
        cyc = -2;             // two rising edges through the reset synchroniser, then cycle 1
        // run 14 conversions, then reset in the middle of a conversion
        wait (nconv == 14);
        #(18.2 * TCLK);
        RST_N = 1'b0; in_reset = 1'b1; aborted = 1'b1;
        #2;
        if ({SMP, CMPEN, EN, DP, DONE} !== {1'b1, 1'b0, 9'd0, 9'd0, 1'b0})
            fail("reset in a conversion did not clear the outputs");
        #(2.5 * TCLK);
        RST_N = 1'b1; in_reset = 1'b0; cyc = -2; strobes = 0;
        wait (nconv == 14 + NCONV - 13);
        #(2 * TCLK);
        $display("conversions = %0d", nconv);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", unknowns);
        $finish;
    end

    initial begin
        #(200 * 32 * TCLK);
        $display("TIMEOUT: bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("reset_unknown = %0d", unknowns);
        $finish;
    end
endmodule
