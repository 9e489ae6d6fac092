"""The conversion's schedule (rtl/TIMING.md, Revision 2): 16 MHz clock, 32 cycles a conversion.
Times are from the rising edge of cycle 0 of a conversion (SMP rises: tracking starts)."""
T_CLK = 62.5e-9                       # s, one cycle
T_CONV = 32 * T_CLK                   # s, 2 us: 500 kS/s
T_SAMPLE = 4 * T_CLK                  # SMP falls at cycle 4: PHI_TOP opens, the sampling instant
STROBE_CYCLES = (6, 9, 12, 15, 18, 21, 23, 25, 27, 29)   # decisions of bits 9..0 (rising edges)
T_STROBE = tuple(c * T_CLK for c in STROBE_CYCLES)
# The DAC step after decision i (bits 9..1) moves capacitor group 8 - i on that strobe cycle's
# falling edge; bit 0's decision moves nothing.
T_STEP = tuple((c + 0.5) * T_CLK for c in STROBE_CYCLES[:9])
T_RETURN = 30.5 * T_CLK               # EN and DP back to 0: every bottom plate back on VCM
NBITS = 10
