# sar_ctrl and sar_phases: cycle schedule (Revision 2)

CLK 16 MHz, T = 62.5 ns; 32 cycles a conversion (2 us, 500 kS/s). Cycle c runs from its rising
edge at c·T to the next; its falling edge is at (c + 0.5)·T. Times below are from the rising edge
of cycle 0 of a conversion. Source: `rtl/sar_ctrl.sv` (constants `C_*` and the function
`strobe_at`), `circuits/sar_phases.sp`; checked by `tests/rtl/tb_sar_ctrl.sv` (RTL and the
synthesised netlist, run by `rtl/logic_bench.py`) and `benches/phases.sp`.

## Per cycle

| cycle | rising edge (c·T) | falling edge ((c+0.5)·T) |
|---|---|---|
| 0 (0 ns) | SMP rises: tracking starts. sar_phases: PHI_TOP rise, then PHI_CM fall, then PHI_IN rise | |
| 1-3 | tracking (4 cycles in all, 250 ns) | |
| 4 (250 ns) | SMP falls. sar_phases: PHI_TOP fall (the sampling instant), then PHI_IN fall, then PHI_CM rise, each a few gate delays after the previous one | |
| 5 | bottom plates settle on VCM (no strobe) | CMPEN rises |
| 6 (375 ns) | strobe of bit 9: CLKC rises, the comparator decides | bit 9 captured: EN8 = 1, DP8 = bit 9; CMPEN falls (CLKC falls with CLK) |
| 7 | DAC and reference settle | |
| 8 | DAC and reference settle | CMPEN rises |
| 9 (562.5 ns) | strobe of bit 8 | EN7 = 1, DP7 = bit 8; CMPEN falls |
| 12, 15, 18 | strobes of bits 7, 6, 5 (each after two settling cycles) | EN6, EN5, EN4 set, DP6, DP5, DP4 = bits 7, 6, 5 |
| 21 (1312.5 ns) | strobe of bit 4 | EN3 = 1, DP3 = bit 4 |
| 22 | DAC and reference settle | CMPEN rises |
| 23, 25, 27 | strobes of bits 3, 2, 1 (each after one settling cycle) | EN2, EN1, EN0 set, DP2, DP1, DP0 = bits 3, 2, 1 (EN0: the last DAC step) |
| 29 (1812.5 ns) | strobe of bit 0 | bit 0 captured (no DAC step) |
| 30 (1875 ns) | DOUT9..0 = {DP8..DP0, bit 0} latched | EN8..0 = 0, DP8..0 = 0: the CDAC returns to VCM |
| 31 (1937.5 ns) | DONE rises (high for this one cycle) | |
| 32 = 0 | DONE falls, SMP rises: next conversion | |

Strobe cycles: 6, 9, 12, 15, 18, 21 (bits 9..4, every third cycle), 23, 25, 27, 29 (bits 3..0, every
second cycle). EN_k and DP_k move on the falling edge of the strobe cycle of bit k + 1. CMPEN rises on
the falling edge before each strobe cycle and falls on the strobe cycle's own falling edge.

```
cycle     | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |...|21 |22 |23 |...|27 |28 |29 |30 |31 | 0
CLK       |‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|   |‾|_|‾|_|‾|_|   |‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
SMP       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________________________________________________|‾‾
PHI_TOP   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________________________________________________|‾‾ (SMP + ~0.1-0.2 ns)
PHI_IN    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________________________________________________|‾  (PHI_TOP + gap)
PHI_CM    ________________ |‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__ (PHI_IN + gap)
CMPEN     ______________________|‾‾‾|_______|‾‾‾|_   ...   _|‾‾‾|_|‾‾‾|_ ... _|‾‾‾|_|‾‾‾|_________
CLKC      ________________________|‾|_________|‾|_   ...   ___|‾|___|‾|_ ... ___|‾|___|‾|_________
EN8       __________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______
EN0       ______________________________________________________________________|‾‾‾‾‾|_______
DOUT      ====================== previous code =========================================|= new ==
DONE      _____________________________________________________________________________|‾‾‾|___
```

## Windows that follow from it

- Tracking: 4 cycles, 250 ns (input through the 1 kohm bench source: τ ≈ 2.5 ns; top-plate TG τ ≈ 9 ns).
- Sampling instant: SMP fall (cycle 4 rising edge) + kit delays; SMP -> PHI_TOP measured at the phases
  bench: 0.09 ns (ff_hot) to 0.20 ns (ss_cold).
- End-of-sampling gaps (PHI_TOP fall -> PHI_IN fall -> PHI_CM rise), each a delay cell and a gate;
  smallest of the two (phases_order, at least 0.1 ns): 0.544 ns (ff_hot), 0.665 ns (tt), 0.947 ns
  (ss_cold).
- Bottom plates to VCM before the first strobe: 2 cycles less the chain, ~123 ns.
- First DAC step after PHI_CM rise (DR-3; phases_first_dac, at least 62.5 ns): 2.5 cycles less the
  chain: 155.00 ns (ff_hot), 154.67 ns (tt), 153.94 ns (ss_cold).
- Comparator: CLKC high for half a cycle (31.2 ns measured); its decision is read on the falling edge,
  so it must resolve within ~31 ns less the kit output and input delays.
- DAC and reference settling after each step, to the next strobe: 2.5 cycles (156.25 ns) after the
  five largest steps (EN8..EN4, strobes of bits 9..5), 1.5 cycles (93.75 ns) after the four smallest
  (EN3..EN0, strobes of bits 4..1). The reference kick scales with the bit's weight, so the long
  windows go to the kicks that need them (Revision 2; the DR-2 budget of ≤ 0.3 LSB at every strobe).
- DOUT is stable from cycle 30 of one conversion to cycle 30 of the next; DONE's rising edge comes one
  cycle after DOUT moved and its falling edge 31 cycles before DOUT moves again.
- CLKC = CLK & CMPEN cannot glitch: CMPEN is a falling-edge flip-flop and only moves while CLK is low
  (its fall coincides with CLK's fall, both towards 0).

Phases bench figures (`signoff sim signoff/sar_adc.toml phases --corner C`, schematic, schedule above):

| corner | gap PHI_TOP->PHI_IN | gap PHI_IN->PHI_CM | min_gap_ns | first_dac_gap_ns | track_gap_ns | clkc_high_ns | smp_to_top_ns |
|---|---|---|---|---|---|---|---|
| tt | 0.665 | 0.772 | 0.665 | 154.67 | 0.804 | 31.24 | 0.123 |
| ss_cold | 0.947 | 1.144 | 0.947 | 153.94 | 1.178 | 31.22 | 0.196 |
| ff_hot | 0.544 | 0.602 | 0.544 | 155.00 | 0.635 | 31.24 | 0.090 |

## Reset

RST_N is asynchronous and active low. It clears every register at once: SMP = 1 (tracking),
CMPEN = 0, EN = DP = 0, DOUT = 0, DONE = 0, the cycle counter at cycle 0. Its release passes through
a two-flip-flop synchroniser: the logic leaves reset at the second rising edge of CLK after RST_N
rises, and the first conversion's cycle 1 starts at the third. Conversions then run freely; the
first one has tracked for the whole reset plus 3 cycles.
Checked by `tests/rtl/tb_sar_ctrl.sv` (reset values, and the schedule after release at several phases)
and `tests/rtl/tb_sar_ctrl_reset.sv` (no output unknown after RST_N first falls, from power-up with
every register unknown, with and without a running clock).
