// sar_ctrl: conversion control of the 10-bit SAR ADC (sar_adc macro, IHP SG13G2).
//
// CLK 16 MHz (62.5 ns), 32 cycles a conversion (2 us, 500 kS/s), free-running after RST_N rises.
// The exact cycle schedule is in rtl/TIMING.md (Revision 2). In short, with c = the cycle count (0..31):
//   c = 0..3      SMP = 1 (tracking, 4 cycles, 250 ns); EN = DP = 0.
//   c = 4         SMP = 0 at the rising edge; sar_phases makes PHI_TOP fall, PHI_IN fall, PHI_CM rise.
//   c = 4-5       bottom plates settle on VCM (no strobe).
//   c = 6, 9, 12, 15, 18, 21   strobes of bits 9..4 (every third cycle),
//   c = 23, 25, 27, 29         strobes of bits 3..0 (every second cycle):
//                 CMPEN is high around the strobe cycle's high phase, so CLKC = CLK & CMPEN fires the
//                 comparator on the rising edge; on the same cycle's falling edge the decision is
//                 captured and EN/DP move (DR-2). The five largest kicks (EN8..EN4, after the strobes
//                 of bits 9..5) get 2.5 cycles (156 ns) before the next strobe, the four smallest
//                 (EN3..EN0) 1.5 cycles (94 ns).
//   c = 30        DOUT latched on the rising edge; EN/DP return to 0 on the falling edge.
//   c = 31        DONE = 1 for this one cycle (DOUT has been stable for a cycle).
//
// Two clock domains of one clock: a rising-edge group (counter, SMP, DOUT, DONE) and a falling-edge
// group (CMPEN, EN, DP, the last bit). Every output is a flip-flop output, so nothing glitches into
// the analog side. The falling-edge group reads the counter half a cycle after it moved.
//
// Decision polarity: output bit = 1 when VINP > VINN at that step, i.e. V(XP) < V(XN), i.e. OUTN = 1.
// DP_k = the decision that follows bit k+1 (1: P-side capacitor k on VREF, N side on VSS), so the
// upper nine output bits are DP8..DP0 themselves. The decision is OUTN & !OUTP: the NAND SR latch
// holds complementary outputs after a decision, and a pair that is not (both 1: no decision) reads as 0.
// Both latch outputs thus drive one gate input each and see the same load.

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       OUTP,
    input  logic       OUTN,
    output logic       SMP,
    output logic       CMPEN,
    output logic [8:0] EN,
    output logic [8:0] DP,
    output logic [9:0] DOUT,
    output logic       DONE
);
    // Schedule constants (cycles). Changing them changes rtl/TIMING.md.
    localparam logic [4:0] C_TRACK_LAST = 5'd3;   // SMP high in cycles 0..3
    localparam logic [4:0] C_LATCH      = 5'd30;  // DOUT latched at this cycle's rising edge
    localparam logic [4:0] C_DONE       = 5'd31;  // DONE high during this cycle

    // RST_N is asynchronous (a pin): it clears everything at once, and its release is taken
    // through two flip-flops so that every register leaves reset a known time after a rising edge
    // (recovery: a whole cycle for the rising-edge group, half a cycle for the falling-edge one).
    logic [1:0] rst_sync;
    logic       rst_n_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_sync = rst_sync[1];

    logic [4:0] cnt;       // cycle of the conversion, moves on the rising edge
    logic [4:0] cnt_next;
    logic       smp_n;     // SMP stored inverted, so that reset (tracking) is the cleared state
    logic       bit0;      // last decision (bit 0), captured on the falling edge of cycle 29
    logic       dec;       // the comparator's decision: 1 when V(XP) < V(XN)

    assign dec = OUTN && !OUTP;

    assign cnt_next = cnt + 5'd1;   // wraps 31 -> 0

    // ---- rising-edge group ----
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            cnt   <= 5'd0;
            smp_n <= 1'b0;
            DONE  <= 1'b0;
            DOUT  <= 10'd0;
        end else begin
            cnt   <= cnt_next;
            smp_n <= !(cnt_next <= C_TRACK_LAST);
            DONE  <= (cnt_next == C_DONE);
            if (cnt_next == C_LATCH)
                DOUT <= {DP, bit0};
        end
    end

    assign SMP = !smp_n;

    // ---- falling-edge group ----
    // Strobe cycles: 6, 9, 12, 15, 18, 21 (bits 9..4), 23, 25, 27, 29 (bits 3..0).
    // strobe_at(c) = {1, step} when cycle c is a strobe cycle, step = 0 (bit 9) .. 9 (bit 0).
    function automatic logic [4:0] strobe_at(input logic [4:0] c);
        case (c)
            5'd6:    return {1'b1, 4'd0};
            5'd9:    return {1'b1, 4'd1};
            5'd12:   return {1'b1, 4'd2};
            5'd15:   return {1'b1, 4'd3};
            5'd18:   return {1'b1, 4'd4};
            5'd21:   return {1'b1, 4'd5};
            5'd23:   return {1'b1, 4'd6};
            5'd25:   return {1'b1, 4'd7};
            5'd27:   return {1'b1, 4'd8};
            5'd29:   return {1'b1, 4'd9};
            default: return {1'b0, 4'd0};
        endcase
    endfunction

    logic [4:0] st_now;       // strobe_at(cnt)
    logic [4:0] st_next;      // strobe_at(cnt + 1)
    logic       strobe_now;   // this cycle is a strobe cycle
    logic       strobe_next;  // the next cycle is a strobe cycle
    logic [3:0] step;         // 0..9 during strobe cycles: which decision (0 = bit 9)

    assign st_now      = strobe_at(cnt);
    assign st_next     = strobe_at(cnt_next);
    assign strobe_now  = st_now[4];
    assign strobe_next = st_next[4];
    assign step        = st_now[3:0];

    always_ff @(negedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            CMPEN <= 1'b0;
            EN    <= 9'd0;
            DP    <= 9'd0;
            bit0  <= 1'b0;
        end else begin
            // CMPEN rises half a cycle before the strobe edge and falls with the strobe cycle's
            // falling edge: CLK & CMPEN is then exactly the strobe cycle's high phase.
            CMPEN <= strobe_next;
            if (strobe_now) begin
                if (step == 4'd9)
                    bit0 <= dec;
                else begin
                    EN[4'd8 - step] <= 1'b1;
                    DP[4'd8 - step] <= dec;
                end
            end else if (cnt == C_LATCH) begin
                // DOUT took DP at this cycle's rising edge: return the DAC to VCM before tracking.
                EN <= 9'd0;
                DP <= 9'd0;
            end
        end
    end
endmodule
