phases: sar_ctrl_rtl (d_cosim) drives sar_phases; end-of-sampling order, first DAC step, CLKC
* The SAR control runs as RTL through the d_cosim wrapper (every output through kit inverters);
* sar_phases is the kit-cell netlist circuits/sar_phases.sp. The comparator is stood in for by two
* kit inverters (OUTN high, OUTP low: every decision 1), which is all the sequence needs.
* Figures: min_gap_ns (smallest of PHI_TOP fall -> PHI_IN fall and PHI_IN fall -> PHI_CM rise, at
* VDD/2), first_dac_gap_ns (PHI_CM rise -> first EN change), track_gap_ns (start of tracking:
* PHI_CM fall -> PHI_IN rise, break before make), clkc_high_ns (strobe width), wall_s.
* Measured on the second conversion after reset. Schedule of Revision 2 (rtl/TIMING.md): SMP falls at
* the rising edge of cycle 4, the first strobe is cycle 6 and EN8 moves on its falling edge, so the
* first DAC step comes 2.5 cycles (156 ns) after SMP's fall, less the phase chain.

.include sar_ctrl_cosim.sp

* supply ramp from 0 in 50 ns (power-up; the operating point at 0 V is trivial, where the full
* supply's one fails at ss_cold); RST_N holds the logic in reset meanwhile
Vdd VDD 0 PWL(0 0 50n {vdd})
Vss VSS 0 0

* 16 MHz clock from the bench: 0.2 ns edges through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src CLK 50
* reset released at 200.1 ns (mid low phase of the clock), 1 ns edge, through 1 kohm
Vrst rst_src 0 PWL(0 0 200n 0 201n {vdd})
Rrst rst_src RST_N 1k

Xctrl VDD VSS CLK RST_N OUTP OUTN SMP CMPEN
+ EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE sar_ctrl_rtl

Xph VDD VSS CLK SMP CMPEN PHI_TOP PHI_IN PHI_CM CLKC sar_phases

* comparator stand-in: kit inverters with their inputs on the rails (OUTN high, OUTP low); the kit
* tie cells hold mid-rail inner nodes that stop the operating point at ss_cold
XCON OUTN VSS VDD VSS sg13g2_inv_1
XCOP OUTP VDD VDD VSS sg13g2_inv_1

* loads: what each output drives
* PHI_TOP: two top-plate TG gates (~30 fF) and the sampler's inverter for the PMOS gates
Cl_top PHI_TOP VSS 30f
XLTOP top_b PHI_TOP VDD VSS sg13g2_inv_1
Cl_topb top_b VSS 30f
* PHI_IN: 2 x 40 fF input TG gates plus ~200 fF of CDAC IN-switch drivers
Cl_in PHI_IN VSS 280f
* PHI_CM: ~200 fF of CDAC CM-switch drivers
Cl_cm PHI_CM VSS 200f
* CLKC: comparator clock input
Cl_clkc CLKC VSS 20f
* EN/DP: one CDAC bit driver input each; DOUT/DONE: output pins' buffers
Cl_en8 EN8 VSS 5f
Cl_en7 EN7 VSS 5f
Cl_en6 EN6 VSS 5f
Cl_en5 EN5 VSS 5f
Cl_en4 EN4 VSS 5f
Cl_en3 EN3 VSS 5f
Cl_en2 EN2 VSS 5f
Cl_en1 EN1 VSS 5f
Cl_en0 EN0 VSS 5f
Cl_dp8 DP8 VSS 5f
Cl_dp7 DP7 VSS 5f
Cl_dp6 DP6 VSS 5f
Cl_dp5 DP5 VSS 5f
Cl_dp4 DP4 VSS 5f
Cl_dp3 DP3 VSS 5f
Cl_dp2 DP2 VSS 5f
Cl_dp1 DP1 VSS 5f
Cl_dp0 DP0 VSS 5f
Cl_done DONE VSS 10f

.control
* wall time by the project's helper (ngspice expands backquotes when it reads the block)
shell sh $ROOT/benches/wall.sh start
save v(VDD) v(CLK) v(SMP) v(CMPEN) v(PHI_TOP) v(PHI_IN) v(PHI_CM) v(CLKC) v(EN8) v(DONE)
* 0.5 ns steps at most; the step shrinks at every edge (interpolated crossings)
tran 0.5n 2.8u
let vh = vecmax(v(VDD))/2
* second conversion after reset: RST_N rises at 200.5 ns; the first conversion starts at the second
* clock edge after it (250 ns + 62.5 ns, reset synchroniser), the second 32 cycles later (2312.5 ns),
* just after t2; its SMP falls at 2562.5 ns, its first strobe rises at 2687.5 ns and EN8 moves at
* 2718.75 ns, inside the 2.8 us run
let t2 = 200n + 33.5*62.5n
meas tran t_smp  when v(SMP)=$&vh fall=1 td=$&t2
meas tran t_top  when v(PHI_TOP)=$&vh fall=1 td=$&t2
meas tran t_in   when v(PHI_IN)=$&vh fall=1 td=$&t2
meas tran t_cm   when v(PHI_CM)=$&vh rise=1 td=$&t2
meas tran t_en   when v(EN8)=$&vh rise=1 td=$&t2
* start of tracking of this conversion (SMP rises at t2)
meas tran t_cmf  when v(PHI_CM)=$&vh fall=1 td=$&t2
meas tran t_inr  when v(PHI_IN)=$&vh rise=1 td=$&t2
meas tran t_ck1  when v(CLKC)=$&vh rise=1 td=$&t2
meas tran t_ck2  when v(CLKC)=$&vh fall=1 td=$&t_ck1
let gap1 = (t_in - t_top)/1n
let gap2 = (t_cm - t_in)/1n
let min_gap_ns = gap1
if gap2 < gap1
  let min_gap_ns = gap2
end
let first_dac_gap_ns = (t_en - t_cm)/1n
let track_gap_ns = (t_inr - t_cmf)/1n
let clkc_high_ns = (t_ck2 - t_ck1)/1n
let smp_to_top_ns = (t_top - t_smp)/1n
echo "gap_top_in_ns = $&gap1"
echo "gap_in_cm_ns = $&gap2"
echo "min_gap_ns = $&min_gap_ns"
echo "first_dac_gap_ns = $&first_dac_gap_ns"
echo "track_gap_ns = $&track_gap_ns"
echo "clkc_high_ns = $&clkc_high_ns"
echo "smp_to_top_ns = $&smp_to_top_ns"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
