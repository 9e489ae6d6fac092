# sar_adc: 10-bit, 500 kS/s SAR ADC with a wide-load reference buffer (IHP SG13G2)

Hard macro for the monitor channel of an optical-link transceiver: a differential, bottom-plate-sampled,
Vcm-switched SAR ADC with its own reference buffer, stable from 20 pF to 10 nF on the reference pin and
with a 1 nF tester probe on the analog test pad. What each figure comes from is said beside it: the
**extracted** layout (the reference buffer's drawn core, extracted with its wiring capacitance, the
other blocks as schematics), the **schematic** (hand-written SPICE with junction areas and estimated
wire loads), or the **model** (model/, Python, with parameters from block simulations at the same
corner). Every number here was printed by a named run; none is typed in from memory. The tables between
the markers are written by `make results` from the last sign-off run's report, the plots (doc/ds_*.png)
by `make datasheet` from the same run's folders; each plot's title names its run. The mismatch block and
doc/ds_mismatch.png are written by `make mismatch` (outside CI), which names its own run.

## Pins

| pin | kind | function |
|---|---|---|
| VDDR | supply | reference buffer, its bias, the reference string and the common-mode followers (1.08-1.32 V) |
| VDDA | supply | comparator, sampler drivers, test routes |
| VDDD | supply | clock buffer, phase generator, CDAC drivers, SAR control |
| VSS | ground | common ground |
| CLK | digital in | 16 MHz conversion clock; 32 cycles a conversion (500 kS/s); may stop in either phase and restart (the operating range below) |
| RST_N | digital in | active-low asynchronous reset; released through a two-flop synchroniser. Low: the SAR control clears (tracking), the buffer's class-AB battery is reset to its bias (MR shorted) and the buffer is held (sar_clkdet) until the clock runs after the release and SMP is high |
| VINP, VINN | analog in | differential input, +-VREF full scale (+-0.8 V) around a 0.3-0.5 V common mode; tracked for 4 cycles (250 ns), sampled when SMP falls (cycle 4) |
| VREF_IN | analog in | 0.8 V reference from the board (high impedance: the buffer's input pair) |
| VREF | analog out | the buffer's output, the converter's reference; 20 pF to 10 nF to ground on the board |
| TEST_AMUX | digital in, static | 1: VREF to ATEST_REF through a transmission gate, VCM to ATEST_CM through a gate and a series rppd |
| TEST_CONV | digital in, static | 1: the converter samples VCM (P) against VSS (N): +VREF/2, a code in 764-771 |
| ATEST_REF, ATEST_CM | analog out | test pads (a tester probe of 1 nF is allowed) |
| DOUT9..DOUT0 | digital out | the code, offset binary: ideal = clamp(floor((VINP - VINN)/LSB) + 512, 0, 1023), LSB = 1.5625 mV; latched at cycle 30, held for a whole conversion |
| DONE | digital out | high for cycle 31 of each conversion (DOUT stable since the cycle before) |

Every converter figure here (the benches with the extracted buffer and the other blocks as schematics,
and the model) is measured with each input driven through 1 kohm (benches/inc/adc_rig.sp,
model/params.py). A source of higher impedance must settle each side's sampling capacitance, starting
from VCM, within the 250 ns of tracking.

## Operating range and timing

- Supply 1.08-1.32 V, -40 to 105 C; the locked corners are tt (1.2 V, 27 C), ss_cold (slow devices,
  1.08 V, -40 C, worst-case passives) and ff_hot (fast, 1.32 V, 105 C, best-case passives).
- Conversion: 2 us, 32 cycles of CLK (rtl/TIMING.md): tracking in cycles 0-3, the sampling instant at the
  fall of SMP (cycle 4), the ten decisions at the rising edges of cycles 6, 9, ..., 21, 23, ..., 29, DOUT
  latched at cycle 30, DONE in cycle 31. Latency: a code is on DOUT 1.69 us after its sampling instant.
- The first conversion after RST_N rises is valid once the reference is ready. Rows wake_20p and
  wake_10n give that time from the end of the supply ramp, with CLK running from the release of RST_N.
  Start CLK with that release. Until the clock runs, sar_clkdet holds the buffer, which then sources
  only its quiescent current, and with 10 nF on VREF the reference is not ready within the 100 us of
  wake_10n.
- The clock may stop in either phase, for any time, and restart; RST_N may rise before the first clock
  edge. A clock-loss detector (sar_clkdet, biased from sar_bias) puts the reference buffer into a hold
  state 3-10 us after SMP's last edge, in reset, and after reset until the clock runs: the buffer's
  class-AB gate (M10's) is then held at its replica's by conduction (a weak 2-5 Mohm path and a switch)
  instead of floating on its battery capacitor, and its loop is the running one (rows buf_hold_ng10,
  buf_pm_stopped_trk_hi, buf_gm_stopped_trk_hi and the locked loop rows, all judged in that state).
  The detector releases the hold only while SMP is high (tracking), never inside a conversion's bit
  cycles: at the first tracking phase after the clock restarts (row clkdet_release_tracking); the
  conversion that a restart from a stop in tracking begins runs in the hold state, which serves it.
  Conversions lost after a stop
  (rows conv_stop_tracking and conv_stop_bit_cycles):

<!-- stop:begin -->
The clock stopped for 12 us and restarted, in the same sign-off run (conv_stop: DC input, 20 pF; clkdet: the detector on its bias):

| corner | stop while tracking: conversions lost | stop in the bit cycles: conversions lost | hold after TRK's last edge, high / low (us) | released after (TRK edges) | TRK at the release (of VDD) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 5.34 / 5.28 | 2 | 0.97 |
| ss_cold | not in the sign-off (signoff/pending: conv_stop_corners) | not in the sign-off (signoff/pending: conv_stop_corners) | 6.85 / 6.72 | 2 | 1.00 |
| ff_hot | not in the sign-off (signoff/pending: conv_stop_corners) | not in the sign-off (signoff/pending: conv_stop_corners) | 4.75 / 4.74 | 2 | 0.84 |
<!-- stop:end -->

Outside the sign-off, conv_stop at ss_cold and ff_hot (`signoff sim signoff/sar_adc.toml conv_stop`, tree
558168c, the same circuits and bench): code 704 in all five conversions, no conversion lost after either
stop. In these runs no stop cost a conversion: the conversion that a stop in tracking delays samples after
the restart, and the one that a stop in the bit cycles cuts held its top plates through the 12 us stop and
still read right; a longer stop in the bit cycles was not run and may lose that one conversion (row
conv_stop_bit_cycles allows one).

## Results of the sign-off run

The sign-off command (`signoff run signoff/sar_adc.toml`) runs every bench at the three corners and
judges each row; its last line is its verdict, and only SIGNOFF PASS is signed off. Rows not met yet are
listed in signoff/pending with their reasons. The tables and plots below come from the fresh-clone CI of
tree 1443514 (`.ci/run`, 2752 s; sar_adc SIGNOFF FAIL: 53 of 58 items passed, the five others gave no
value because conv8 at tt with 20 pF, the power row's run, stopped at 4.01 us with "Timestep too small"
(doc/failures.md 83; those five rows are on signoff/pending since); sar_refbuf SIGNOFF PASS); later
commits change documents and signoff/pending only. The comparator is the preamplifier with offset storage
ahead of the StrongARM: cmp_offset_sigma 0.39 mV over 30 fixed-seed samples at tt in that run.

<!-- results:begin -->
Sign-off verdict of the run that made this table: SIGNOFF FAIL (`signoff run signoff/sar_adc.toml`, its report build/signoff/sar_adc/report.json). A figure of a bench that holds the reference buffer comes from the buffer's extracted layout (layout/sar_refbuf.py, extracted by the sign-off: devices and wiring capacitance) with every other block as its schematic (hand-written SPICE with junction areas and estimated wire loads); the other figures come from schematics. The converter rows have the synthesised logic on kit-cell transistors in conv8 at tt with 20 pF and the RTL in d_cosim behind kit gates in the other converter runs. The model rows come from the Python model (model/) with parameters from block runs at the same corner (the buffer extracted); model_agree compares its codes with conv8's transistor codes at each run's corner and load. 'open' rows are on signoff/pending.

| row | what | limit | worst figure, where | status | source |
|---|---|---|---|---|---|
| buf_pm | buffer phase margin, unity-gain loop, reference pin load | >= 40 deg | 45.4258 deg (at least 40) at ss_cold cref=100p; 12 values from 45.426 to 95.038 | pass | extracted buffer, other blocks schematic |
| buf_pm_pad | buffer phase margin with 1 nF on the analog test pad | >= 40 deg | 91.5599 deg (at least 40) at ss_cold cpad=1n cref=10n; 6 values from 91.56 to 107.81 | pass | extracted buffer, other blocks schematic |
| buf_gm | buffer gain margin, unity-gain loop, reference pin load | >= 10 dB | 13.4758 dB (at least 10) at ff_hot cref=20p; 12 values from 13.476 to 60 | pass | extracted buffer, other blocks schematic |
| buf_gm_pad | buffer gain margin with 1 nF on the analog test pad | >= 10 dB | 20.8278 dB (at least 10) at ff_hot cpad=1n cref=20p; 6 values from 20.828 to 60 | pass | extracted buffer, other blocks schematic |
| buf_pm_stretch | stretch: buffer phase margin | >= 50 deg | 45.4258 deg (at least 50) at ss_cold cref=100p; 12 values from 45.426 to 95.038, 3 outside | stretch (gates nothing) | extracted buffer, other blocks schematic |
| buf_pm_pad_stretch | stretch: buffer phase margin with 1 nF on the analog test pad | >= 50 deg | 91.5599 deg (at least 50) at ss_cold cpad=1n cref=10n; 6 values from 91.56 to 107.81 | stretch (gates nothing) | extracted buffer, other blocks schematic |
| buf_settle_20p | 1% settling of a 200 mV step, worse of rising and falling, 20 pF | <= 1 us | 0.127671 us (at most 1) at ss_cold cref=20p; 3 values from 0.0792 to 0.12767 | pass | extracted buffer, other blocks schematic |
| buf_settle_10n | 1% settling of a 200 mV step, worse of rising and falling, 10 nF | <= 20 us | 16.073 us (at most 20) at ff_hot cref=10n; 3 values from 10.318 to 16.073 | pass | extracted buffer, other blocks schematic |
| buf_offset_sigma | buffer input offset, untrimmed, sigma over fixed-seed mismatch samples | <= 2.5 mV | 2.029605 mV (at most 2.5) at tt, sigma of 30 samples | pass | extracted buffer, other blocks schematic |
| bias_start | time from VDD at 90% until the bias output current is within 5% of its final value, worse of a fast and a slow VDD ramp | <= 20 us | 0.20342 us (at most 20) at ss_cold; 3 values from 0 to 0.20342 | pass | extracted buffer, other blocks schematic |
| cmp_noise | comparator input-referred noise, an estimate from .noise | <= 0.5 mV | 0.178654 mV (at most 0.5) at ff_hot; 3 values from 0.13104 to 0.17865 | pass | schematic |
| conv_tt | main function at the typical corner: eight DC inputs, 5% to 95% of range, worst code error | <= 4 LSB | 1 of 1 runs gave no value: at tt cref=20p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.01167e-06, timestep = 5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | error | extracted buffer, other blocks schematic |
| conv_codes | eight DC inputs, 5% to 95% of range, worst code error against ideal | <= 4 LSB | 1 of 6 runs gave no value: at tt cref=20p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.01167e-06, timestep = 5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | error | extracted buffer, other blocks schematic |
| ref_recovery | largest reference error at any comparator decision, against its settled value, 20 pF | <= 0.5 LSB | 1 of 3 runs gave no value: at tt cref=20p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.01167e-06, timestep = 5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | error | extracted buffer, other blocks schematic |
| power | total supply power at 500 kS/s, averaged over whole conversions | <= 200 uW | 1 of 1 runs gave no value: at tt cref=20p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.01167e-06, timestep = 5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | error | extracted buffer, other blocks schematic |
| test_mode | mid-scale code, test route on with 1 nF on the pad, against test route off | <= 1 LSB | 0 LSB (at most 1) at tt cpad=1n cref=20p; 3 values from 0 to 0 | pass | extracted buffer, other blocks schematic |
| model_agree | model codes against the transistor codes of the eight-level test | <= 1 LSB | 1 of 6 runs gave no value: at tt cref=20p, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.01167e-06, timestep = 5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | error | model (conv8's post: block runs at the run's corner and load) against transistors (extracted buffer, other blocks schematic) |
| sndr | SNDR near Nyquist, model with this corner's block parameters | >= 56 dB | 59.502 dB (at least 56) at ff_hot; 3 values from 59.502 to 59.886 | pass | model (model/), block parameters simulated at the corner: extracted buffer, other blocks schematic |
| sndr_stretch | stretch: model SNDR near Nyquist | >= 59 dB | 59.502 dB (at least 59) at ff_hot; 3 values from 59.502 to 59.886 | stretch (gates nothing) | model (model/), block parameters simulated at the corner: extracted buffer, other blocks schematic |
| logic_bench | self-checking bench of the SAR control: failed checks | <= 0 | 0 (at most 0) at tt | pass | RTL and synthesised kit-cell netlist (Icarus) |
| logic_reset | Icarus reset test: outputs unknown after reset | <= 0 | 0 (at most 0) at tt | pass | RTL and synthesised kit-cell netlist (Icarus) |
| flow_violations | stock OpenROAD flow: routing and DRC violations after detailed route | <= 0 | 0 (at most 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| flow_setup | worst setup slack at the slow Liberty corner with a 5% derate | >= 0 ns | 9.1365 ns (at least 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| flow_hold | worst hold slack at the fast Liberty corner with a 5% derate | >= 0 ns | 0.1321 ns (at least 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| tmode_recovery (own row) | test route switched on mid-run with 1 nF on each pad charged to 0 V or to VDD: time from the switching until the mid-scale code is back within 1 LSB of its route-off value and VREF (read at each DONE) within 0.5 LSB of its route-off value, for good. A test program switches the route and reads codes in the same insertion; 20 us (ten conversions, the 10 nF step settling row's own time) lets it do so without an extra wait | <= 20 us | 11.9725 us (at most 20) at tt pad=1; 2 values from 5.9725 to 11.973 | pass | extracted buffer, other blocks schematic |
| conv_stop_hold (own row) | clock stopped for 12 us in each phase of a conversion (conv_stop): HOLD_N's highest level in the last 4 us of either stop, so the buffer is in its hold state | <= 0.1 V | 2.78617e-07 V (at most 0.1) at tt | pass | extracted buffer, other blocks schematic |
| conv_stop_tracking (own row) | clock stopped for 12 us while the converter tracks, then restarted: conversions completed after the restart before the codes are back within 1 LSB of the converter before the stop (the delayed conversion samples after the restart, so none may be lost) | <= 0 | 0 (at most 0) at tt | pass | extracted buffer, other blocks schematic |
| conv_stop_bit_cycles (own row) | clock stopped for 12 us in a conversion's bit cycles, then restarted: conversions completed after the restart before the codes are back within 1 LSB of the converter before the stop (the cut conversion has held its top plates for the stop and may be lost; the next one is valid) | <= 1 | 0 (at most 1) at tt | pass | extracted buffer, other blocks schematic |
| tconv_window (own row) | self-test conversion (TEST_CONV: VCM against VSS, +256 LSB on the 767/768 edge): code inside 764-771 | >= 764 and <= 771 | 766 (at least 764, at most 771) at ff_hot; 3 values from 766 to 768 | pass | extracted buffer, other blocks schematic |
| phases_order (own row) | end-of-sampling sequence PHI_TOP fall, PHI_IN fall, PHI_CM rise: smallest gap between successive edges | >= 0.1 ns | 0.544 ns (at least 0.1) at ff_hot; 3 values from 0.544 to 0.947 | pass | schematic |
| phases_first_dac (own row) | PHI_CM rise to the first DAC step (EN8): at least one clock (DR-3) | >= 62.5 ns | 153.943 ns (at least 62.5) at ss_cold; 3 values from 153.94 to 155 | pass | schematic |
| buf_iq_step (own row) | buffer supply current after the two 200 mV steps against its quiescent value (R-1: class-AB battery kept), TRK driven as the macro drives it (the Cbat refresh) | >= -10 and <= 10 % | 1.14391 % (at least -10, at most 10) at ff_hot cref=10n; 6 values from 0.028265 to 1.1439 | pass | extracted buffer, other blocks schematic |
| buf_sys_offset (own row) | buffer offset with nominal devices (DR-1: no systematic offset), follower gain error included, at VREF_IN = 0.8 V | >= -1.5 and <= 1.5 mV | -1.25801 mV (at least -1.5, at most 1.5) at ss_cold; 3 values from -1.258 to -0.79575 | pass | extracted buffer, other blocks schematic |
| cmp_decision (own row) | comparator decision time at 0.8 mV (0.5 LSB), worse polarity | <= 20 ns | 2.4521 ns (at most 20) at ss_cold; 3 values from 0.9784 to 2.4521 | pass | schematic |
| cmp_power (own row) | comparator power at 16 MHz strobes, preamplifier and its share of sar_bias included (architecture.md Revision 3: the preamplifier with offset storage within 12 uW) | <= 12 uW | 11.6658 uW (at most 12) at ff_hot; 3 values from 5.1964 to 11.666 | pass | schematic |
| cmp_kick (own row) | the top plates' largest move while the comparator decides (strobes 2 and 3 of cmp_noise, against their value just before the strobe): at most 1 LSB, so that the share of it mismatched between the sides, and its echo on VCM through the bottom plates, stay small parts of the code budget's 0.5 LSB for charge injection | <= 1.5625 mV | 0.6222 mV (at most 1.5625) at ff_hot; 3 values from 0.3241 to 0.6222 | pass | schematic |
| wake_20p (own row) | reference ready after power-up with 20 pF: from the end of the VDD ramp (RST_N released) until VREF stays within 0.5 LSB and the buffer's supply current within 10 % of their final values, worse of a 1 us and a 100 us ramp. The host starts converting a few conversions after it releases reset; 10 us (five conversions) keeps the first valid code inside the wake-up time a monitor channel is given after the transceiver powers up | <= 10 us | 6.39472 us (at most 10) at ss_cold cref=20p; 3 values from 2.3798 to 6.3947 | pass | extracted buffer, other blocks schematic |
| wake_10n (own row) | reference ready after power-up with 10 nF on the pin, same measure: a board that fits 10 nF for a quiet reference accepts a longer wake, but within one power-sequencing step of the transceiver (100 us, the scale of a regulator's soft start), so the host needs no board-dependent wait | <= 100 us | 48.6629 us (at most 100) at ff_hot cref=10n; 3 values from 12 to 48.663 | pass | extracted buffer, other blocks schematic |
| conv_fs_codes (own row) | full scale, +0.78 V and -0.78 V at the 0.3 V and the 0.5 V input common mode (top plates at VCMT -+0.47 V): worst code error against ideal | <= 4 LSB | 1 LSB (at most 4) at tt; 3 values from 1 to 1 | pass | extracted buffer, other blocks schematic |
| conv_fs_codes_ff_lowv (own row) | full-scale codes as conv_fs_codes, fast devices at 105 C and the lowest supply | <= 4 LSB | 1 LSB (at most 4) at ff_hot vdd=1.08 | pass | extracted buffer, other blocks schematic |
| vcm_held (own row) | VCM against VREF/2 at rest, worst at every sampling instant and comparator strobe over full-scale inputs at 0.3 and 0.5 V common mode (the self-test samples VCM; R-4) | <= 2 mV | 1.70125 mV (at most 2) at ff_hot; 3 values from 0.60573 to 1.7012 | pass | extracted buffer, other blocks schematic |
| vcm_held_ff_lowv (own row) | VCM held as vcm_held, fast devices at 105 C and the lowest supply | <= 2 mV | 1.65011 mV (at most 2) at ff_hot vdd=1.08 | pass | extracted buffer, other blocks schematic |
| vcm_follower_kick (own row) | VCM's follower alone (cmbuf_kick): worst deviation at ten strobes after the plates' +0.24 pC kick at PHI_CM and the strobes' own kicks, as conv_fs takes them at the 0.5 V input common mode | <= 2 mV | 0.1452 mV (at most 2) at ff_hot; 3 values from 0.1365 to 0.1452 | pass | schematic |
| vcmt_follower_kick (own row) | VCMT's follower alone (cmbuf_kick): VCMT at the sampling instant, 245 ns after the top plates come back with their bottoms on an input common mode 0.2 V higher, against VCMT before | >= -2 and <= 2 mV | -0.7394 mV (at least -2, at most 2) at ff_hot; 3 values from -0.7394 to -0.4818 | pass | schematic |
| vcmt_held (own row) | VCMT against 27/40 VREF at rest, worst at every sampling instant (the top plates take it there), full-scale inputs at 0.3 and 0.5 V common mode, a 0.2 V common-mode step included | <= 2 mV | 1.37979 mV (at most 2) at ff_hot; 3 values from 0.35904 to 1.3798 | pass | extracted buffer, other blocks schematic |
| sampler_ron (own row) | sampling path (input TG and the CDAC's IN switches): Ctot x (Ron_max - Ron_min) over 0-0.8 V (DR-4: tracking distortion near Nyquist) | <= 1 ns | 0.710061 ns (at most 1) at ss_cold; 3 values from 0.10549 to 0.71006 | pass | schematic |
| cmp_offset_sigma (own row) | comparator input offset, sigma over 30 fixed-seed mismatch samples. Limit from the code-accuracy budget (architecture.md): the comparator's offset line is 1 LSB of the 4 LSB code error, and an untrimmed random offset must stay inside it at 3 sigma: sigma <= 1.5625 mV / 3 = 0.52 mV | <= 0.52 mV | 0.3933911 mV (at most 0.52) at tt, sigma of 30 samples | pass | schematic |
| clkdet_detect_hi (own row) | clock-loss detector: TRK stopped high (the converter's SMP held high while tracking); time from TRK's last edge to HOLD high. At least 3 us: one and a half conversions, so a running clock never trips it; at most 10 us: five conversions, so the buffer's hold path is on before leakage moves Cbat (architecture.md Revision 3) | >= 3 and <= 10 us | 4.74529 us (at least 3, at most 10) at ff_hot; 3 values from 4.7453 to 6.8493 | pass | schematic |
| clkdet_detect_lo (own row) | clock-loss detector: TRK stopped low (the clock stopped while converting); time from TRK's last edge to HOLD high, the same window | >= 3 and <= 10 us | 4.73938 us (at least 3, at most 10) at ff_hot; 3 values from 4.7394 to 6.7209 | pass | schematic |
| clkdet_running (own row) | clock-loss detector, clock running (250 ns high every 2 us): the detector's node det stays below the comparator's trip point in effect by at least this margin (det's highest value in the running windows against det where the comparator decides in the two stops) | >= 100 mV | 136.379 mV (at least 100) at ss_cold; 3 values from 136.38 to 246.95 | pass | schematic |
| clkdet_release (own row) | clock-loss detector: TRK pulses from the clock's restart until HOLD falls, worst of the restart after a stop high, after a stop low and after reset released before the clock (a level held high at the restart counts as the first pulse) | <= 3 | 2 (at most 3) at tt; 3 values from 2 to 2 | pass | schematic |
| clkdet_release_tracking (own row) | clock-loss detector: TRK's level at the instant HOLD falls as a fraction of VDD, lowest of the four releases; the release latch lets the buffer leave its hold only in a tracking phase (TRK high), where the reference carries no charge, never inside a conversion's bit cycles | >= 0.8 | 0.841882 (at least 0.8) at ff_hot; 3 values from 0.84188 to 1 | pass | schematic |
| clkdet_current (own row) | clock-loss detector: average current from VDD, the detector plus IDET (its branch of sar_bias), higher of clock running and clock stopped | <= 1 uA | 0.896019 uA (at most 1) at tt | pass | schematic |
| buf_pm_stopped_trk_hi (own row) | buffer phase margin with the clock stopped while the converter tracks (TRK high, RST_N high: the hold state that sar_clkdet sets), reference pin load; the locked rows judge the same state with TRK low | >= 40 deg | 49.1369 deg (at least 40) at ss_cold cref=100p trk=1; 12 values from 49.137 to 102.18 | pass | extracted buffer, other blocks schematic |
| buf_gm_stopped_trk_hi (own row) | buffer gain margin with the clock stopped while the converter tracks (TRK high, the hold state), reference pin load | >= 10 dB | 12.7422 dB (at least 10) at ff_hot cref=20p trk=1; 12 values from 12.742 to 60 | pass | extracted buffer, other blocks schematic |
| buf_hold_ng10 (own row) | M10's gate in the clockless operating point (the hold state, where every buf_loop row is judged) against its refreshed value with the clock running: ng10 - nb3g at the operating point less the same 20 conversions after the clock starts (buf_loop's transient), TRK low and high. The 20 pF gain margin moves 2-3 dB per 10 mV of it | >= -5 and <= 5 mV | -4.41897 mV (at least -5, at most 5) at ff_hot cref=20p ng10tran=1 trk=0; 6 values from -4.419 to 4.0443 | pass | extracted buffer, other blocks schematic |
| buf_pm_centre (own row) | design centre of the buffer's phase margin (architecture.md Revision 3): 5 deg above the locked 40 deg at the locked corners, clock stopped with TRK low (the locked rows' runs), reference pin load | >= 45 deg | 45.4258 deg (at least 45) at ss_cold cref=100p; 12 values from 45.426 to 95.038 | pass | extracted buffer, other blocks schematic |
| buf_pm_centre_trk_hi (own row) | design centre of the buffer's phase margin as buf_pm_centre, clock stopped with TRK high (buf_pm_stopped_trk_hi's runs) | >= 45 deg | 49.1369 deg (at least 45) at ss_cold cref=100p trk=1; 12 values from 49.137 to 102.18 | pass | extracted buffer, other blocks schematic |
| buf_gm_centre (own row) | design centre of the buffer's gain margin (architecture.md Revision 3): 2 dB above the locked 10 dB at the locked corners, clock stopped with TRK low (the locked rows' runs), reference pin load | >= 12 dB | 13.4758 dB (at least 12) at ff_hot cref=20p; 12 values from 13.476 to 60 | pass | extracted buffer, other blocks schematic |
| buf_gm_centre_trk_hi (own row) | design centre of the buffer's gain margin as buf_gm_centre, clock stopped with TRK high (buf_gm_stopped_trk_hi's runs) | >= 12 dB | 12.7422 dB (at least 12) at ff_hot cref=20p trk=1; 12 values from 12.742 to 60 | pass | extracted buffer, other blocks schematic |
| buf_current_budget (own row) | the buffer's supply current with its bias branches, the converter's TRK running (power_split), against the plan's budget of 90 uA (RV2-5); the split of the reference side's power by block is printed beside it | <= 90 uA | 89.0104 uA (at most 90) at tt | pass | extracted buffer, other blocks schematic |

The drawn buffer core (`signoff run signoff/sar_refbuf.toml`, its report build/signoff/sar_refbuf/report.json): SIGNOFF PASS.

| check or row | result | source |
|---|---|---|
| drc | pass, 1 of 1 items passed | layout |
| lvs | pass, 1 of 1 items passed | layout |
| pex | pass, 1 of 1 items passed | layout |
| faults | pass, 1 of 1 items passed | layout |
| buf_pm_drawn | pass: 45.4259 deg (at least 40) at ss_cold cref=100p; 12 values from 45.426 to 95.038 | extracted core |
| corners | pass: tt, ss_cold, ff_hot | extracted core |
| sar_refbuf.area_um2 | 9758.7 | layout |
| sar_refbuf.wiring_fF | 893.0 | layout |
<!-- results:end -->

## The model

The model (model/, one module a mechanism) converts samples through the sampled charge of each side
(kT/C), the CDAC's groups with unit mismatch drawn from the kit's MIM matching (its ngspice library
capacitors_mod_mismatch.lib, section "cmim": 1 %/sqrt(area/um2) a unit), the comparator's offset and
input noise, the reference at each strobe (the running reference with the buffer's offset, plus the
extracted buffer's response to every DAC step's charge, plus the pin's noise), the sampling path's
Ron(V) tracking lag through the bench's 1 kohm source, and the top plates' leakage. Its parameters come
from block runs that the same bench makes at its own corner (model/params.py); conv8's post script
(model/agree.py) makes its own block runs at the transistor run's corner and load and compares codes.

<!-- model:begin -->
Model bench `model` in the same sign-off run (model/bench.py: 16 parts with CDAC mismatch, kT/C, comparator and reference noise, fixed seeds; a 4096-point coherent sine at -0.5 dBFS near Nyquist and a 16-hit ramp; parameters from block runs at the corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, worst part and load (dB) | 59.73 | 59.89 | 59.5 |
| SNDR 20 pF (dB) | 59.73 | 59.89 | 59.5 |
| SNDR 10 nF (dB) | 59.93 | 59.98 | 59.68 |
| SNDR median part (dB) | 60.29 | 60.46 | 60.1 |
| SFDR, worst part (dB) | 72.17 | 71.37 | 71.49 |
| ENOB, worst | 9.63 | 9.655 | 9.592 |
| DNL, largest magnitude (LSB) | 0.565 | 0.5646 | 0.503 |
| INL end-point, largest magnitude (LSB) | 0.6292 | 0.6369 | 0.6719 |
| missing codes | 0 | 0 | 0 |
| comparator noise (mV rms, .noise estimate) | 0.1543 | 0.131 | 0.1787 |
| comparator offset, nominal (mV) | 0.002441 | -0.002441 | 0.002441 |
| VREF noise 20 pF (uV rms, .noise estimate) | 149.8 | 126.7 | 176 |
| VREF noise 10 nF (uV rms, .noise estimate) | 22.74 | 19.53 | 26.09 |
| VREF running, 20 pF (V) | 0.79874 | 0.79902 | 0.79828 |
| top plate Cx (fF) | 1288 | 1398 | 1177 |
| top-plate parasitic (fF) | 83.38 | 83.86 | 83.23 |
| CDAC unit (fF) | 2.352 | 2.567 | 2.137 |
| sampling path Ron min (ohm) | 94.12 | 79.43 | 115.7 |
| sampling path Ron max (ohm) | 214.9 | 449.4 | 170.5 |
| top-plate switch, tracking (ohm) | 2152 | 5582 | 1715 |
| top-plate drift at VCMT-0.45 V (mV/us) | 0.01852 | 0.0008288 | 2.26 |
<!-- model:end -->

The DNL of a 16-hit ramp carries the histogram's own spread, about 1/sqrt(16) = 0.25 LSB rms a code,
besides the comparator and reference noise drawn at each conversion: the largest |DNL| of 0.5-0.56 LSB is
mostly that spread. The INL steps at codes 256, 512 and 768, the transitions of the two largest bits,
where the drawn mismatch of the largest capacitor groups shows.

![model spectrum](ds_spectrum.png)

![model DNL and INL](ds_linearity.png)

## The converter on transistors

The eight levels of the locked code rows, converted back to back on transistors (the buffer extracted,
the other blocks schematic; the logic on kit-cell transistors at tt with 20 pF, the RTL in d_cosim in
the other runs): each code against ideal, and the model's codes against them (model_agree).

![codes of the eight levels](ds_codes.png)

In this run the tt 20 pF line is not a set of codes: that run stopped at 4.01 us (doc/failures.md 83) and
read no conversion after it; the five other runs are within 1 LSB of ideal.

### Code error with mismatch drawn (model)

The eight levels above are converted by parts with nominal devices: the conv rows judge the corner alone.
A part also carries the comparator's and the buffer's random offsets (their sigmas are the sign-off's own
rows cmp_offset_sigma and buf_offset_sigma, 30 fixed-seed samples at tt) and the CDAC's unit mismatch.
`make mismatch` (outside CI) draws all three in 200 model parts at tt with 20 pF, no noise, and converts
the same eight levels; doc/mismatch.md holds the sigmas, the runs it read and made, and each source alone.

<!-- mismatch:begin -->
From `make mismatch` (model at tt with 20 pF: block runs on tree 1443514+changes, 2026-12-26 22:00 UTC;
sigmas from the sign-off report written 2026-12-26 21:59 UTC; doc/mismatch.md holds the sigmas and the
run): 200 model parts convert conv8's eight levels with mismatch drawn and no noise; each part's worst
code error in LSB:

| parts with | median | 90th percentile | 99th percentile | maximum | parts over 4 LSB |
|---|---|---|---|---|---|
| corner only (the nominal part) | 1 | 1 | 1 | 1 | 0.0 % |
| all three drawn | 1 | 3 | 4.01 | 5 | 1.0 % |
| comparator offset only | 1 | 1 | 2 | 2 | 0.0 % |
| buffer offset only | 1 | 2.1 | 4 | 5 | 0.5 % |
| CDAC units only | 1 | 1 | 1 | 1 | 0.0 % |

conv8 on transistors at tt with 20 pF, nominal devices (row conv_tt, the same report): "1 of 1 runs gave
no value: at tt cref=20p, ngspice: doAnalyses: TRAN: Timestep too small; time = 4.01167e-06, timestep =
5e-21: trouble with node "test_amux", tran simulation(s) aborted and 1 more; see
build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log".
<!-- mismatch:end -->

![worst code error over the parts](ds_mismatch.png)

A second comparison, outside CI (`make sine-tt`, transistors at tt with 20 pF, the buffer extracted, the
logic's RTL in d_cosim): a coherent sine near Nyquist, -0.5 dBFS, 242.19 kHz (31 cycles in 64
conversions), converted in eight segments of eight conversions, against the model's codes for the same
record at the same corner (bench model_sine, its nominal part without noise: the transistor run's own
conditions). Run on tree a72776d (segment 6 stopped at 15.70 us with "timestep too small" at a 1 ns
largest step and was run again with 0.5 ns, doc/failures.md 55; the model side was run again on the
final model, with the top-plate switch in its tracking lag):

| record of 64 conversions | SNDR (dB) | SFDR (dB) |
|---|---|---|
| transistors | 60.10 | 67.11 |
| ideal 10-bit quantiser at the same sampling instants | 61.23 | |
| model, nominal part, no noise | 61.54 | 69.35 |
| model, 16 parts with mismatch and noise: median, worst | 59.95, 58.85 | |

Sample by sample the transistor codes and the model's nominal codes differ by at most 1 code (mean 0.00,
standard deviation 0.47 LSB over the 64 samples); the transistor record's SNDR is 1.44 dB below the
model's. A 64-point record resolves SNDR coarsely: an ideal quantiser alone reads 60.5 to 62.9 dB over
the sine's phase (model/measure.py). The transistor samples trail the sampling edge by 7.0 ns, a phase
(the series resistance of the source, the input and top-plate switches times the array).

## Reference buffer

Phase margin, gain margin and unity-gain frequency of the loop against the load at the three corners,
simulated on the extracted core beside make size's nodal prediction (doc/buf_pm_vs_load.md, written by
`make buf-sweep`; its run is named there):

![buffer PM against load](buf_pm_vs_load.png)

The 200 mV steps of buf_step (extracted core), 20 pF and 10 nF, three corners:

![buffer steps](ds_steps.png)

## Power

The power row's run (conv8 at tt with 20 pF, the logic on kit-cell transistors), split by supply:

![power split](ds_power.png)

<!-- power:begin -->
Power at tt, 500 kS/s, in the same sign-off run: the converter's supplies from conv8 (20 pF, the SAR control on kit-cell transistors), and the reference side's standing power by block from power_split (TRK running; the CDAC's reference charge, which conv8's VDDR figure holds, left out):

| part | uW |
|---|---|
| converter, all supplies (conv8: power row) | 193.1 |
| VDDR: reference side, converting (conv8) | 162.2 |
| VDDA: comparator, sampler drivers, test routes (conv8) | 5.0 |
| VDDD: clock buffer, phases, CDAC drivers, SAR control (conv8) | 26.0 |
| VDDR standing, by block (power_split): sar_refbuf, the string's current through VREF (2.52 uA) included | 106.8 |
| VDDR standing: sar_bias (its IDET branch feeds the detector) | 11.1 |
| VDDR standing: sar_cmbuf (VCM and VCMT followers) | 44.1 |
| VDDR standing: sar_clkdet | 0.2 |
| VDDR standing, sum | 162.3 |
<!-- power:end -->
In this run the conv8 figures above come from a run that stopped at 4.01 us (doc/failures.md 83): its
supply currents are averaged from 0.135 to 4.01 us only (the first two conversions, the first of them in
the clock-loss detector's hold), so the power row is not judged (signoff/pending: sar_adc:spec:power);
they are not the row's figure. The preamplifier adds about 2.5 uA to VDDA and a 0.6 uA share to sar_bias.

## The drawn core

The reference buffer's core, drawn from the kit's PCells by layout/sar_refbuf.py (DRC clean against the
kit's deck and LVS-matched to circuits/sar_refbuf.sp in `signoff run signoff/sar_refbuf.toml`):

![the drawn core](sar_refbuf_layout.png)

## Crossings of the operating range

Beside the three locked corners, `make crossings` (outside CI) runs each block's shortest bench at the
five crossings of the specification's ranges (crossings/crossings.toml; the buffer extracted, the other
blocks schematic). From its runs that doc/crossings.md names (the buffer's, bias, detector, phases,
sampler and follower benches on tree d2d59e2; cmp_noise and tconv rerun on the comparator with offset
storage); doc/crossings.md holds every judged row's figure at each crossing:

| crossing | devices, supply, temperature, passives | buffer: lowest PM / GM (deg / dB) | 1 % settling 20 pF / 10 nF (us) | hold after TRK's last edge, high / low (us) | self-test code |
|---|---|---|---|---|---|
| ss_cold_hv | slow, 1.32 V, -40 C, worst case | 52.4 / 14.2 | 0.12 / 9.3 | 6.24 / 6.11 | 768 |
| ff_hot_lv | fast, 1.08 V, 105 C, best case | 49.4 / 14.2 | 0.14 / 27.0 (limit 20: not met) | 5.37 / 5.36 | 766 |
| ss_cold_bcs | slow, 1.08 V, -40 C, best case | 40.7 / 15.6 | 0.11 / 9.7 | 4.72 / 4.63 | 768 |
| ff_hot_wcs | fast, 1.32 V, 105 C, worst case | 55.7 / 12.3 | 0.13 / 19.8 | 7.00 / 6.97 | 766 |
| ff_cold_hv | fast, 1.32 V, -40 C, best case | 49.4 / 12.2 | 0.08 / 9.8 | 3.92 / 3.85 | 768 |

The locked loop rows (40 deg, 10 dB) hold at every crossing, with the clock stopped and TRK low or high;
the design centre (45 deg) does not at ss_cold_bcs (40.7 deg at 100 pF). The 10 nF step at ff_hot_lv
(27.0 us against 20) and the detector's 1 uA at the two fast, hot crossings (1.35 and 1.17 uA) are on
signoff/pending.

## Not covered here

signoff/pending lists every row not met, every crossing of the operating range that misses a row, and
every part of the specification not built; in the run above that includes the converter's power and
its codes at tt with 20 pF (the run stopped). The comparator's offset (own row cmp_offset_sigma, met) is an
offset error common to every code: it moves no SNDR or linearity figure above; its spread in the code
error, with the buffer's offset and the CDAC's mismatch, is in the mismatch block above (make mismatch).
