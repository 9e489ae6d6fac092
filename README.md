# sar_adc: 10-bit, 500 kS/s SAR ADC with a wide-load reference buffer (IHP SG13G2)

A hard macro for the monitor channel of an optical-link transceiver: a differential, bottom-plate-sampled,
Vcm-switched SAR ADC (input ±0.8 V around a 0.8 V bench reference, 1.08-1.32 V, -40 to 105 C) with its own
reference buffer. The buffer is a two-stage amplifier with embedded capacitor-multiplier compensation (after
"A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM Frequency Compensation", IEEE TCAS-II,
2015): an NMOS-input folded cascode, Rb and a 0.98 pF Cb around the folding mirror, and a class-AB output with a
battery capacitor and a diode-connected PMOS, the battery refreshed by a flying capacitor while the converter
tracks, so that the reference pin stays stable from 20 pF to 10 nF and with a 1 nF tester probe on the analog
test pad. With the clock stopped (in either phase, for any time) or before the first clock edge after reset,
a clock-loss detector (sar_clkdet) puts the buffer into a hold state that conduction defines. The blocks are hand-written SPICE on the kit's sg13_lv MOS, rppd and cap_cmim, and the SAR control
is SystemVerilog synthesised onto the kit's cells. The buffer's core is drawn (layout/sar_refbuf.py, from the
kit's PCells), passes the kit's DRC deck and LVS, and every bench that holds it simulates its extracted
netlist; the other blocks are schematics. A Python model of the conversion (model/) takes its parameters
from block simulations at each corner (the buffer extracted) and gives the SNDR near Nyquist and the
linearity; its codes are compared with the transistor codes of every eight-level run. The SAR control has a
self-checking bench and a reset test in Icarus (RTL and the synthesised netlist) and goes through the kit's
stock OpenROAD flow. The datasheet is doc/datasheet.md.

## Block diagram

```
 VREF_IN ──►┌──────────┐ VREF (pin: 20 pF..10 nF)     TEST_AMUX ─► TG ──────────► ATEST_REF (pad)
 (0.8 V)    │sar_refbuf│◄─┐ INN tied to OUT here           └──► TG + 2 Mohm ──► ATEST_CM  (pad)
 sar_bias ─►│ (CM comp)├──┴──┬─────────────┐        (sar_bias: IBUF, IDET, ICMP to the comparator)
 sar_clkdet►│  HOLD_N  │     │             │   (sar_clkdet: SMP and RST_N in, bias from sar_bias)
            └──────────┘     │ sar_refstring taps (VREF/2, 27/40 VREF) ─► sar_cmbuf ─► VCM 0.40 V, VCMT 0.54 V
 VINP/VINN ─► sar_sampler ─► VSP/VSN ─► sar_cdac (9 bits + dummy a side, 4-way switches) ─► XP/XN ─► sar_comp
 (TEST_CONV: VCM / VSS)        (TGs, top-plate switches)                (preamplifier, offset stored while
                                                                           PHI_TOP is high; StrongARM + SR)
 CLK 16 MHz ─► buf_8 ─► sar_phases (kit cells: PHI_TOP↓ → PHI_IN↓ → PHI_CM↑, CLKC)              │
 RST_N ──────► sar_ctrl (rtl/sar_ctrl.sv, synthesised: sar_ctrl_gates) ◄──────────────────────────┘
                   └─► DOUT[9:0], DONE
```

Supplies: VDDR (buffer and bias), VDDA (comparator, sampler, test routes), VDDD (phases, CDAC drivers, logic);
VSS. In simulation the bench chooses sar_ctrl's view (benches/inc/sar_ctrl_view.sp): the synthesised netlist
on kit-cell transistors in conv8 at tt with 20 pF, the run that the power row judges; the RTL in ngspice's
d_cosim (Icarus), behind kit buffers and gates, in every other converter run (doc/failures.md 26). Timing: 32 clock cycles a conversion, 4 of them tracking (250 ns); the comparator fires on a rising edge and
the decision moves the DAC on the same cycle's falling edge, 156 ns before the next strobe after the five
largest steps and 94 ns after the four smallest (rtl/TIMING.md has the diagram). Codes are offset binary against the 0.8 V bench reference; LSB = 1.5625 mV.

## Results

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

<!-- stop:begin -->
The clock stopped for 12 us and restarted, in the same sign-off run (conv_stop: DC input, 20 pF; clkdet: the detector on its bias):

| corner | stop while tracking: conversions lost | stop in the bit cycles: conversions lost | hold after TRK's last edge, high / low (us) | released after (TRK edges) | TRK at the release (of VDD) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 5.34 / 5.28 | 2 | 0.97 |
| ss_cold | not in the sign-off (signoff/pending: conv_stop_corners) | not in the sign-off (signoff/pending: conv_stop_corners) | 6.85 / 6.72 | 2 | 1.00 |
| ff_hot | not in the sign-off (signoff/pending: conv_stop_corners) | not in the sign-off (signoff/pending: conv_stop_corners) | 4.75 / 4.74 | 2 | 0.84 |
<!-- stop:end -->

The tables above are the reports of the last whole sign-off run, `.ci/run` on a fresh clone of commit
1443514 with an empty HOME (CI wall time 2752 s on this 8-core machine; signoff/sar_adc.toml SIGNOFF FAIL:
53 of 58 spec items passed, and the five others gave no value because one run, conv8 at tt with 20 pF,
stopped at 4.01 us with "Timestep too small" (doc/failures.md 83); those five are on signoff/pending since;
its three planted faults caught in 289 s; signoff/sar_refbuf.toml SIGNOFF PASS). The commits after 1443514
change documents and signoff/pending only. Figures from that run's logs (build/signoff/sar_adc/spec/*/*/
run.log, post.log and command.log; the buffer extracted, the other blocks schematic unless said):
- The comparator (sar_comp: preamplifier with output offset storage, StrongARM, SR latch; schematic):
  cmp_offset_sigma 0.39 mV over 30 fixed-seed samples at tt (the storage phase, the switches' injection
  with its mismatch, then the first decision; the StrongARM alone on the top plates gave 3.64 mV in the
  CI of f3ac306); cmp_noise 0.154/0.131/0.179 mV (tt/ss_cold/ff_hot; the decision's noise and the noise
  stored on Cc, .noise estimates); cmp_decision 1.36/2.45/0.98 ns; cmp_power 7.55/5.20/11.67 uW at 16 MHz
  strobes with the preamplifier and its bias share; cmp_kick 0.48/0.32/0.62 mV on the top plates. Outside
  the sign-off (own decks on the schematic, doc/failures.md 77 and 82): after a saturating conversion, the
  preamplifier's output at the next sampling instant is 0.72 mV (tt) and 1.59 mV (ss_cold) from its
  balance, 0.07 and 0.15 mV at the input; a bit's residue of 50 mV leaves 0.02-0.04 mV at the input of
  the next bit's decision 94 ns later.
- conv8 (transistors): codes 50 182 314 446 578 709 841 973 in the four RTL-view runs at ss_cold and
  ff_hot (20 pF and 10 nF), 50 182 314 446 577 709 841 973 at tt with 10 nF, against the ideal 51 182 314
  446 577 709 841 972: 1 LSB at most. The run at tt with 20 pF (the logic on kit-cell transistors, the
  power row's) stopped at 4.01 us (signoff/pending: sar_adc:spec:conv_tt, power, conv_codes,
  ref_recovery, model_agree). ref_err_lsb 0.38/0.42 with 20 pF (ss_cold/ff_hot) and 0.11/0.34/0.38 with
  10 nF (tt/ss_cold/ff_hot). Power: not measured in this run; 189.4 uW in the CI of f3ac306, before the
  preamplifier (signoff/pending: budget_power).
- model_agree (conv8's post, model/agree.py, block runs at the run's corner and load): 1 LSB in the four
  runs at ss_cold and ff_hot (level 4: 578 against the model's 577), 0 at tt with 10 nF; the model's
  codes are 50 182 314 446 577 709 841 973 at every corner and load.
- model (model/bench.py): sndr_db 59.50 dB the worst (ff_hot), 59.89 dB the best over tt/ss_cold/ff_hot,
  worst of 16 parts and both loads at 245 kHz; the 59 dB stretch row is met at every corner with the
  comparator's noise now 0.13-0.18 mV. Its block runs go three at a time (model/params.py).
- The code error with mismatch drawn (make mismatch after this run, model at tt with 20 pF, 200 parts,
  doc/mismatch.md): worst error over the eight levels median 1, 90th percentile 3, largest 5 LSB, 1.0 %
  of the parts above 4 LSB (the buffer's offset the larger share; the comparator's offset alone at most 2
  LSB); the nominal part 1 LSB.
- The clock stopped and restarted (conv_stop at tt): code 704 in all five conversions, no conversion lost
  after the stop in tracking or the one in the bit cycles, HOLD_N at most 0.3 uV in the stops' last 4 us.
  clkdet: the hold 5.34/6.85/4.75 us after TRK's last edge held high and 5.28/6.72/4.74 us held low
  (tt/ss_cold/ff_hot), released at the second TRK edge after each restart, TRK at 0.84-1.00 of VDD at the
  release; 0.90 uA at tt.
- The buffer in its hold state (every buf_loop row): lowest PM 45.4 deg (ss_cold, 100 pF, TRK low; 49.1
  with TRK high), lowest GM 13.5 dB (ff_hot, 20 pF; 12.7 dB with TRK high): the design centre of 45 deg
  and 12 dB holds at the locked corners. buf_hold_ng10 (M10's gate in the hold against its refreshed
  value): +0.68/+4.04/-4.42 mV with TRK low, +0.71/+4.04/-4.31 mV with TRK high (tt/ss_cold/ff_hot).
  power_split at tt: buffer 89.0 uA with its bias branches (budget 90), sar_bias 9.25 uA (with the
  comparator's ICMP share), the common-mode
  followers 36.8 uA, the detector 0.19 uA. make size (in the same CI) prints the Gmb the design centre
  needs: 0.94/1.00/0.91 of the drawn one (tt/ss_cold/ff_hot), set by ss_cold.
- logic: 448 conversions checked on the RTL and the kit-cell netlist, failures 0, reset_unknown 0; flow:
  violations 0, setup slack 9.14 ns (slow Liberty), hold slack 0.13 ns (fast Liberty), both with the 5 %
  derate, 255 cells.
- tconv 768 at tt and ss_cold, 766 at ff_hot; tmode code_on = code_off = 512 at every corner; tmode_rec
  (tt) recovered 5.97 us after the route switched on with the pad at 0 V, 11.97 us with it at VDD;
  buf_sysoff -1.14 mV (tt), -1.26 mV (ss_cold), -0.80 mV (ff_hot); conv_fs worst code error 1/1/1 LSB,
  1 LSB at ff_hot with 1.08 V; VCM and VCMT within 2 mV of their taps at every sampling instant and
  strobe (1.70 mV the largest, VCM at ff_hot; VCMT 1.38 mV).
The comparator, phases, sampler, detector and common-mode follower rows hold no buffer and are schematic
only. The specification asks for the buffer's offset sigma from a schematic mismatch run; the sign-off
runs buf_offset on the extracted core (2.03 mV above; 1.92 mV in the CI of f3ac306 over the same seeds, whose draws fall on other devices since sar_bias gained its ICMP output); the schematic of an earlier revision of the buffer
gave 1.42 mV over the same 30 fixed seeds (`signoff sim signoff/sar_adc.toml buf_offset --schematic
--samples 30`, tree of a62e835); it is not rerun on this revision's schematic.
The crossings of the specification's ranges (`make crossings`, outside CI; each bench's run, tree and
netlists named there) are in doc/crossings.md, a row's judged figure per crossing, from the data in
doc/crossings.csv; the runs that miss a row there are listed on
signoff/pending (keys crossing_*), and the detector's current at the fast crossings under
clkdet_current_corners.

## The drawn buffer core

layout/sar_refbuf.py (a KLayout script, `make layout`) draws circuits/sar_refbuf.sp from the kit's PCells
(nmos, pmos, ptap1, ntap1, rppd, cmim) and writes build/layout/sar_refbuf.gds, which is never committed. It
places five device rows from placement tables and joins them with straight wires: a routing channel of
Metal3 tracks between rows (drains and sources go up to the channel above on Metal2, gates down to the
one below), one Metal4 trunk a net right of the rows (the logic lines' left of them), and the four MIMs
over the rows with Metal4 drops in the gap between their two columns. What the circuit needs from it, as drawn:

- the input pair M1/M2 as four 6/2 um fingers a side in one row, A B B A | B A A B between dummies (common
  centroid on the middle tie); the folding mirror M7/M8 and M9 (one 5/2 um finger, DR-1) interdigitated,
  M9 A B A B | B A B A M9, between dummies; M3/M4 A B B A between dummies; M10 and its replica Mb3
  interdigitated about a well tie; MR beside its replica MRb, each in a well of its own on its source;
- Rb upright at the mirror row's end, its foot on vb and its head on g; Cbat over the M10 row with its
  top plate on M10's gate (the reference document's Section III-A); Cfly over the mirror and input-pair
  rows; Cb at the upper right, its top plate on g (over the mirror it cost the 20 pF falling step at
  ff_hot its margin: doc/failures.md 48); a Metal4 shield on VSS under every bottom plate that is not VSS;
- the hold path's Mh (0.15/30 um, a 2-5 Mohm resistor) upright in the free column right of the bias row,
  in a well of its own on nb3 with a tie at each end joined by a Metal1 strap (LU.a), and Mswhb among the
  PMOS switches; HOLD_N, driven by sar_clkdet outside the core, goes straight to both PMOS gates (an
  inverter in the core took it over its area budget: doc/failures.md 61);
- the loop's high-impedance nets (v1, vb, g, ng10, nb3g, cft, cfb, nb3, nf1, nf2, vq) each between quiet
  tracks and trunks, and the logic lines (TRK, trkb, RST_N, HOLD_N) at the far end of each channel behind a rail,
  their trunks left of the rows where no MIM lies (doc/failures.md 46-48);
- substrate ties in every NMOS row at most 20 um from any N+ (LU.b, measured by rules/own_rules.drc) and
  NWell ties in every PMOS row; every port labelled on Metal4 in the top cell, and the inner nets that
  benches read (nb3, nb3g, ng10, v1, vb, g) labelled too.

![the drawn core](doc/sar_refbuf_layout.png)

doc/sar_refbuf_layout.png is written by the same script (`make layout-png`). Area and wiring capacitance
(the sign-off's figures sar_refbuf.area_um2 and sar_refbuf.wiring_fF) are in the drawn core's table above.
`signoff run signoff/sar_refbuf.toml` holds the core to the kit's DRC deck (zero markers), to LVS against
circuits/sar_refbuf.sp, extracts it, and judges the locked row buf_pm_drawn on the extracted core alone
(benches/buf_loop_core.sp: the bias and the reference string are their schematics, read by the bench as
fixtures). The kit's LU.b and wide-metal spacing rules are measured by the project too
(rules/own_rules.drc); kind analog takes no own deck in the sign-off, so tests/test_layout_rules.py runs
it on the core in `make test`, and its cases are in tests/test_rules.py. The planted layout fault
(tests/faults/refbuf_tie_out_of_reach.patch, a tie left out of the mirror row) is caught by that script.

## Run times (DR-13)

Every bench prints wall_s. In the sign-off run above (up to eight runs at once): conv8 (eight conversions,
16.15 us simulated) 1097-1114 s in the five RTL-view runs, each followed by its post script's block runs;
the run at tt with 20 pF (logic on kit-cell transistors, KLU, at most 4 ns a step and trtol 10:
doc/failures.md 43) stopped after 517 s at 4.01 us (doc/failures.md 83), where it took 2262 s whole in
the CI of f3ac306; tmode_rec (twelve conversions with the 1 nF pad) 1560 and 1579 s; conv_stop 1064 s;
conv_fs 525-534 s; tmode 273-312 s; tconv 139-143 s; the model 162-185 s a corner; cmp_offset 31-34 s a
sample (30 samples); cmp_noise 48 s. The spec check took 2317 s and the three planted faults 289 s after it;
the CI 2752 s. With the tt run whole the runs add up to about 20,500 s on one core each, so on eight cores
the spec check cannot end much before 2560 s, and the whole CI near 51 minutes misses the plan's 30 and
the aim of 45 (signoff/pending, ci_time). An RTL-view run forces ngspice's trtol to 1 (XSPICE devices);
'set xtrtol=3' made them 1.3-1.4 times faster but moved codes by 1 LSB, so the converter runs keep it
(doc/failures.md 70). doc/failures.md 26 has the counts behind the choice of logic view and solver.

## Set-up

On a machine with this workplace's tools (ngspice 45, Icarus, Yosys, the IHP kit in $PDK_ROOT and the
`signoff` command):

    make conv VIN="0.1 -0.45"   # builds the logic, converts each DC input (differential volts at the 0.4 V
                                # common mode) once at tt with 20 pF, RTL view, two runs side by side, and
                                # prints code, ideal code and error: about 3 minutes
    make conv8       # the eight levels (5-95 %) at tt with 20 pF, logic on kit-cell transistors: about 36 minutes
    make layout      # draws the buffer's core: build/layout/sar_refbuf.gds (seconds); make layout-png redraws
                     # doc/sar_refbuf_layout.png
    make test        # the project's tests (pytest): sizing, RTL bench, measurement helpers, the own rules
                     # script's cases and the script on the drawn core
    make size        # the buffer's design figures from an .op of circuits/sar_refbuf.sp at each corner with the
                     # drawn core's wiring from its own extraction, the reference document's equations, the
                     # circuit's nodal PM and GM prediction beside buf_loop on the schematic and on the
                     # extracted core, and the Gmb that the design centre needs with its current account
    make buf-sweep   # outside CI: buf_loop on the extracted core at 14 loads, 20 pF-15 nF, three corners,
                     # against make size's prediction: doc/buf_pm_vs_load.md and .png
    make crossings   # outside CI: each block's shortest bench at the five crossings: doc/crossings.md, .csv
    make logic       # the logic bench: tests/rtl/tb_sar_ctrl.sv and tb_sar_ctrl_reset.sv on the RTL and on
                     # the kit-cell netlist (rtl/logic_bench.py, a few seconds; logs in build/logic)
    make flow        # sar_ctrl through the kit's stock OpenROAD flow to a routed block, then its setup slack
                     # with only the slow Liberty loaded and its hold slack with only the fast, both with a
                     # 5 % derate and the flow's own RC extraction (flow/run.py, about a minute)
    make sine-tt     # outside CI: a -0.5 dBFS coherent sine near Nyquist (64 conversions, 31 cycles) at tt on
                     # transistors, eight segments JOBS at a time (default 8; 21-28 minutes each in the run of a72776d), and the
                     # model's figure for the same record beside it: build/sine/codes.csv, sndr_db, model_sndr_db
    make mismatch    # outside CI: the code error's spread over 200 model parts with the comparator's and the
                     # buffer's offset (sigmas from the last sign-off report) and the CDAC's units drawn, at
                     # tt with 20 pF: doc/mismatch.md, doc/ds_mismatch.png, the datasheet's mismatch block
    make results     # rewrites the tables above and in doc/datasheet.md from the last sign-off report
    make datasheet   # the datasheet's plots (doc/ds_*.png) from the last sign-off run's folders

`make signoff` runs the whole sign-off (both configurations); `bash .ci/run` is what CI runs (installs
pytest, matplotlib and numpy, checks the tools and the OpenROAD flow, builds the logic and the layout from
source, `make size`, `make test`, `signoff run` of signoff/sar_adc.toml and of signoff/sar_refbuf.toml,
prints signoff/pending). The test command is `make test`.

## Sign-off

The project needs the `signoff` command (this workplace's tested sign-off tool). `signoff run
signoff/sar_adc.toml` runs every bench at the locked corners (tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 105 C)
and judges each figure against signoff/sar_adc.limits.toml, an exact copy of the locked limits; the
buffer's cell there has its layout key, so its benches simulate the extracted core. `signoff run
signoff/sar_refbuf.toml` (kind analog, including signoff/sar_refbuf.limits.toml, also an exact copy) checks
the drawn core. Each run's last line is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that every item still failing is on signoff/pending, the list of rows not met and parts not built yet.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one block a file (hand-written SPICE; sar_cdac.sp is typed out by gen_cdac.py, committed beside it) |
| rtl/ | sar_ctrl.sv, synthesis script, gate-netlist-to-SPICE script, logic_bench.py (the logic bench's runner), TIMING.md |
| benches/ | plain ngspice decks, one per bench, and shared pieces in benches/inc/ |
| layout/ | sar_refbuf.py: the buffer's core drawn from the kit's PCells (`make layout`) |
| model/ | the conversion model, one module a mechanism (cdac, sampler, comparator, reference, sar), its block runs (params.py, decks/), the measurements (measure.py), the bench `model`, conv8's agreement post (agree.py), the sine record's counterpart (record.py) and the code error's spread with mismatch drawn (mismatch.py, `make mismatch`) |
| flow/ | the OpenROAD flow's design configuration, SDC, timing script and runner for sar_ctrl (`make flow`) |
| rules/ | own_rules.drc: the project's own LU.b and wide-metal spacing measure (KLayout) |
| sizing/ | gm/ID and gate-delay tables, the buffer's figures and PM prediction (`make size`, `make buf-sweep`) |
| crossings/ | the five crossings as extra corners, and their runner (`make crossings`) |
| signoff/ | sar_adc.toml and sar_refbuf.toml, the lock's copies, pending |
| tests/ | pytest tests, cases/, fixtures/, faults/ (planted bugs as patches), rtl/ (the logic bench and the reset test) |
| doc/ | datasheet.md and its plots ds_*.png (written by datasheet.py), design_review.rst (the one review table), failures.md (design failures met), buf_pm_vs_load.md/.png, crossings.md and crossings.csv (written by crossings/run.py), mismatch.md and ds_mismatch.png (written by `make mismatch`), sar_refbuf_layout.png (written by layout/sar_refbuf.py), results_table.py (writes the tables above and the datasheet's) |
