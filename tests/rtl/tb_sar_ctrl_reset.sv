// Icarus reset test of sar_ctrl (the RTL, or the synthesised kit-cell netlist with the kit's cell
// models): no output may be unknown once RST_N has fallen.
//
// Each case is its own instance (rst_case), so each starts from power-up with every register unknown
// (Icarus starts RTL variables and the kit's flip-flop primitives at X), RST_N unknown until it first
// falls and the comparator's latch outputs OUTP/OUTN unknown until its first strobe. Cases:
//   0-4   clock running from power-up; RST_N falls at 3 ns and rises at 0.1, 0.3, 0.5 (the falling
//         edge), 0.7 and 0.95 of a period after a rising edge;
//   5, 6  no clock (held low, held high); RST_N falls and rises with the clock stopped; the clock
//         starts afterwards;
//   7     clock pin undriven (Z) at power-up; RST_N falls, the clock starts while RST_N is low, RST_N
//         rises at 0.4 of a period after a rising edge;
//   8     clock held low while RST_N falls, started while RST_N is low, RST_N rises at 0.6;
//   9, 10 after two conversions the clock stops (low between strobes; high in the strobe cycle of
//         bit 8, CLKC high), RST_N falls and rises with the clock stopped, then the clock restarts;
//   11    RST_N falls in the strobe cycle of bit 6 of a running conversion, rises at 0.85.
// Every output port (SMP, CMPEN, EN, DP, DOUT, DONE) is sampled every 0.5 ns from RST_N's first fall
// to the end (256 clock periods of simulated time; samples off the clock grid); each port that holds
// an X or Z bit at a sample counts one.
// Each case must then convert (two DONE pulses after its last release) or show an unknown; one that
// does neither proved nothing and stops the test with $fatal (vvp exits non-zero). Cases 9-11 stop
// the same way if the clock or RST_N does not meet the conversion in the state named above.
// Prints: powerup_unknown = N (ports unknown just before RST_N first falls: the test's premise, 6 a
// case), samples = N, per case unknown_caseK = N, and reset_unknown = N (their sum).

`timescale 1ns/1ps

module rst_case #(parameter int ID = 0) (output int unknowns, output int powerup_unknown,
                                          output int samples, output int dones);
    localparam real TCLK = 62.5;
    localparam real T_END = 256 * TCLK;

    logic       clk_r = 1'b0, run = 1'b0, flt = 1'b0;
    logic       RST_N;             // unknown at power-up
    logic       OUTP, OUTN;        // the comparator's latch: unknown until its first strobe
    wire        CLK = flt ? 1'bz : clk_r;
    wire        SMP, CMPEN, DONE;
    wire  [8:0] EN, DP;
    wire  [9:0] DOUT;
    wire        CLKC = CLK & CMPEN;

    sar_ctrl dut (.CLK(CLK), .RST_N(RST_N), .OUTP(OUTP), .OUTN(OUTN), .SMP(SMP), .CMPEN(CMPEN),
                  .EN(EN), .DP(DP), .DOUT(DOUT), .DONE(DONE));

    // The clock toggles on one grid for every case: rising edges at (k + 0.5) * TCLK while run is 1.
    always #(TCLK / 2) if (run) clk_r = ~clk_r;

    // Analog side, as in tb_sar_ctrl.sv: input x (LSB) held at SMP's fall, binary CDAC, comparator on
    // CLKC's rising edge.
    real  x_held = 0.0;
    real  dac;
    logic decision;
    always @(negedge SMP) x_held = -300.375 + 97.25 * ID;
    always @(posedge CLKC) begin
        dac = 0.0;
        for (int k = 0; k < 9; k++) if (EN[k] === 1'b1) dac += (DP[k] === 1'b1) ? 2.0 ** k : -(2.0 ** k);
        // an X or Z bit in EN or DP (the reduction XOR; $isunknown({EN, DP}) let a known pair
        // through as X in this block under Icarus 13)
        if (^{EN, DP} === 1'bx) decision = 1'bx;
        else if (x_held - dac > 0.0) decision = 1'b1;
        else decision = 1'b0;
        #3;
        OUTN = decision;
        OUTP = !decision;
    end

    // absolute time of rising edge k plus a fraction of a period
    function automatic real edge_t(int k, real frac);
        return (k + 0.5) * TCLK + frac * TCLK;
    endfunction

    task automatic wait_until(real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // ---- sampling ----
    bit fell = 1'b0;
    int pre = 0;                    // unknown ports at the last sample before RST_N first fell
    // ports holding an X or Z bit (the reduction XOR of a vector is X if any bit is X or Z)
    function automatic int n_unknown();
        return (^SMP === 1'bx) + (^CMPEN === 1'bx) + (^EN === 1'bx) + (^DP === 1'bx) +
               (^DOUT === 1'bx) + (^DONE === 1'bx);
    endfunction

    initial begin
        unknowns = 0;
        samples = 0;
        dones = 0;
        powerup_unknown = 0;
        #0.13;
        while ($realtime < T_END) begin
            if (fell) begin
                unknowns += n_unknown();
                samples++;
            end else
                pre = n_unknown();
            #0.5;
        end
    end

    // DONE pulses since RST_N last rose: each case must convert after its last release
    always @(posedge RST_N) dones = 0;
    always @(posedge DONE) if (RST_N === 1'b1) dones++;

    always @(negedge RST_N) if (!fell) begin
        powerup_unknown = pre;             // the outputs as power-up left them
        fell = 1'b1;
    end

    // ---- the case ----
    initial begin
        case (ID)
            0, 1, 2, 3, 4: begin
                run = 1'b1;
                #3 RST_N = 1'b0;
                case (ID)
                    0: wait_until(edge_t(3, 0.1));
                    1: wait_until(edge_t(5, 0.3));
                    2: wait_until(edge_t(4, 0.5));
                    3: wait_until(edge_t(6, 0.7));
                    4: wait_until(edge_t(2, 0.95));
                endcase
                RST_N = 1'b1;
            end
            5, 6: begin
                clk_r = (ID == 6);
                #3 RST_N = 1'b0;
                wait_until(200.3);
                RST_N = 1'b1;
                wait_until(400.0);
                run = 1'b1;
            end
            7: begin
                flt = 1'b1;
                #3 RST_N = 1'b0;
                wait_until(150.0);
                flt = 1'b0;
                run = 1'b1;
                wait_until(edge_t(8, 0.4));
                RST_N = 1'b1;
            end
            8: begin
                #3 RST_N = 1'b0;
                wait_until(150.0);
                run = 1'b1;
                wait_until(edge_t(6, 0.6));
                RST_N = 1'b1;
            end
            9, 10: begin
                run = 1'b1;
                #3 RST_N = 1'b0;
                wait_until(edge_t(3, 0.2));
                RST_N = 1'b1;
                // rising edge 5 starts cycle 0 (the third after release starts cycle 1); after two
                // whole conversions, case 9 stops the clock low after the falling edge of cycle 13
                // (between strobes, DAC steps taken), case 10 high in cycle 9 (bit 8's strobe)
                if (ID == 9) wait_until(edge_t(5 + 64 + 13, 0.6));
                else         wait_until(edge_t(5 + 64 + 9, 0.2));
                run = 1'b0;
                if (ID == 9 && !(CLK === 1'b0 && EN !== 9'd0 && SMP === 1'b0))
                    $fatal(1, "case 9: not stopped low in the middle of a conversion");
                if (ID == 10 && CLKC !== 1'b1)
                    $fatal(1, "case 10: not stopped in a strobe (CLKC high)");
                #100 RST_N = 1'b0;
                #200 RST_N = 1'b1;
                #200 run = 1'b1;
            end
            11: begin
                run = 1'b1;
                #3 RST_N = 1'b0;
                wait_until(edge_t(3, 0.8));
                RST_N = 1'b1;
                wait_until(edge_t(5 + 32 + 15, 0.2));    // strobe cycle of bit 6, CLKC high
                if (CLKC !== 1'b1) $fatal(1, "case 11: RST_N does not fall in a strobe");
                RST_N = 1'b0;
                wait_until(edge_t(5 + 32 + 17, 0.85));
                RST_N = 1'b1;
            end
        endcase
    end
endmodule

module tb_sar_ctrl_reset;
    localparam int NCASE = 12;
    int unknowns[NCASE], powerup[NCASE], samples[NCASE], dones[NCASE];

    rst_case #(0)  c0  (unknowns[0],  powerup[0],  samples[0],  dones[0]);
    rst_case #(1)  c1  (unknowns[1],  powerup[1],  samples[1],  dones[1]);
    rst_case #(2)  c2  (unknowns[2],  powerup[2],  samples[2],  dones[2]);
    rst_case #(3)  c3  (unknowns[3],  powerup[3],  samples[3],  dones[3]);
    rst_case #(4)  c4  (unknowns[4],  powerup[4],  samples[4],  dones[4]);
    rst_case #(5)  c5  (unknowns[5],  powerup[5],  samples[5],  dones[5]);
    rst_case #(6)  c6  (unknowns[6],  powerup[6],  samples[6],  dones[6]);
    rst_case #(7)  c7  (unknowns[7],  powerup[7],  samples[7],  dones[7]);
    rst_case #(8)  c8  (unknowns[8],  powerup[8],  samples[8],  dones[8]);
    rst_case #(9)  c9  (unknowns[9],  powerup[9],  samples[9],  dones[9]);
    rst_case #(10) c10 (unknowns[10], powerup[10], samples[10], dones[10]);
    rst_case #(11) c11 (unknowns[11], powerup[11], samples[11], dones[11]);

    initial begin
        int total, p, s;
        total = 0; p = 0; s = 0;
        #(257 * 62.5);
        for (int i = 0; i < NCASE; i++) begin
            $display("unknown_case%0d = %0d (DONE pulses after the last release: %0d)", i, unknowns[i],
                     dones[i]);
            // a case that never converts after release and never shows an unknown proved nothing
            if (dones[i] < 2 && unknowns[i] == 0)
                $fatal(1, "case %0d did not convert after its last release", i);
            total += unknowns[i];
            p += powerup[i];
            s += samples[i];
        end
        $display("powerup_unknown = %0d", p);
        $display("samples = %0d", s);
        $display("reset_unknown = %0d", total);
        $finish;
    end
endmodule
