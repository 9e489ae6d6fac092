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
 sar_bias ─►│ (CM comp)├──┴──┬─────────────┐
 sar_clkdet►│  HOLD_N  │     │             │   (sar_clkdet: SMP and RST_N in, bias from sar_bias)
            └──────────┘     │ sar_refstring taps (VREF/2, 27/40 VREF) ─► sar_cmbuf ─► VCM 0.40 V, VCMT 0.54 V
 VINP/VINN ─► sar_sampler ─► VSP/VSN ─► sar_cdac (9 bits + dummy a side, 4-way switches) ─► XP/XN ─► sar_comp
 (TEST_CONV: VCM / VSS)        (TGs, top-plate switches)                                    (StrongARM + SR)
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
Sign-off verdict of the run that made this table: SIGNOFF OPEN (`signoff run signoff/sar_adc.toml`, its report build/signoff/sar_adc/report.json). A figure of a bench that holds the reference buffer comes from the buffer's extracted layout (layout/sar_refbuf.py, extracted by the sign-off: devices and wiring capacitance) with every other block as its schematic (hand-written SPICE with junction areas and estimated wire loads); the other figures come from schematics. The converter rows have the synthesised logic on kit-cell transistors in conv8 at tt with 20 pF and the RTL in d_cosim behind kit gates in the other converter runs. The model rows come from the Python model (model/) with parameters from block runs at the same corner (the buffer extracted); model_agree compares its codes with conv8's transistor codes at each run's corner and load. 'open' rows are on signoff/pending.

| row | what | limit | worst figure, where | status | source |
|---|---|---|---|---|---|
| buf_pm | buffer phase margin, unity-gain loop, reference pin load | >= 40 deg | 41.1102 deg (at least 40) at ss_cold cref=100p; 12 values from 41.11 to 88.112 | pass | extracted buffer, other blocks schematic |
| buf_pm_pad | buffer phase margin with 1 nF on the analog test pad | >= 40 deg | 87.5723 deg (at least 40) at ss_cold cpad=1n cref=10n; 6 values from 87.572 to 103.92 | pass | extracted buffer, other blocks schematic |
| buf_gm | buffer gain margin, unity-gain loop, reference pin load | >= 10 dB | 11.3748 dB (at least 10) at ff_hot cref=20p; 12 values from 11.375 to 60 | pass | extracted buffer, other blocks schematic |
| buf_gm_pad | buffer gain margin with 1 nF on the analog test pad | >= 10 dB | 18.0734 dB (at least 10) at tt cpad=1n cref=20p; 6 values from 18.073 to 60 | pass | extracted buffer, other blocks schematic |
| buf_pm_stretch | stretch: buffer phase margin | >= 50 deg | 41.1102 deg (at least 50) at ss_cold cref=100p; 12 values from 41.11 to 88.112, 3 outside | stretch (gates nothing) | extracted buffer, other blocks schematic |
| buf_pm_pad_stretch | stretch: buffer phase margin with 1 nF on the analog test pad | >= 50 deg | 87.5723 deg (at least 50) at ss_cold cpad=1n cref=10n; 6 values from 87.572 to 103.92 | stretch (gates nothing) | extracted buffer, other blocks schematic |
| buf_settle_20p | 1% settling of a 200 mV step, worse of rising and falling, 20 pF | <= 1 us | 0.208632 us (at most 1) at ss_cold cref=20p; 3 values from 0.106 to 0.20863 | pass | extracted buffer, other blocks schematic |
| buf_settle_10n | 1% settling of a 200 mV step, worse of rising and falling, 10 nF | <= 20 us | 14.5089 us (at most 20) at ff_hot cref=10n; 3 values from 9.474 to 14.509 | pass | extracted buffer, other blocks schematic |
| buf_offset_sigma | buffer input offset, untrimmed, sigma over fixed-seed mismatch samples | <= 2.5 mV | 1.90428 mV (at most 2.5) at tt, sigma of 30 samples | pass | extracted buffer, other blocks schematic |
| bias_start | time from VDD at 90% until the bias output current is within 5% of its final value, worse of a fast and a slow VDD ramp | <= 20 us | 0.17889 us (at most 20) at ss_cold; 3 values from 0 to 0.17889 | pass | extracted buffer, other blocks schematic |
| cmp_noise | comparator input-referred noise, an estimate from .noise | <= 0.5 mV | 0.301971 mV (at most 0.5) at ff_hot; 3 values from 0.17056 to 0.30197 | pass | schematic |
| conv_tt | main function at the typical corner: eight DC inputs, 5% to 95% of range, worst code error | <= 4 LSB | 0 LSB (at most 4) at tt cref=20p | pass | extracted buffer, other blocks schematic |
| conv_codes | eight DC inputs, 5% to 95% of range, worst code error against ideal | <= 4 LSB | 1 LSB (at most 4) at tt cref=10n; 6 values from 0 to 1 | pass | extracted buffer, other blocks schematic |
| ref_recovery | largest reference error at any comparator decision, against its settled value, 20 pF | <= 0.5 LSB | 0.472245 LSB (at most 0.5) at ss_cold cref=20p; 3 values from 0.25018 to 0.47225 | pass | extracted buffer, other blocks schematic |
| power | total supply power at 500 kS/s, averaged over whole conversions | <= 200 uW | 177.608 uW (at most 200) at tt cref=20p | pass | extracted buffer, other blocks schematic |
| test_mode | mid-scale code, test route on with 1 nF on the pad, against test route off | <= 1 LSB | 0 LSB (at most 1) at tt cpad=1n cref=20p; 3 values from 0 to 0 | pass | extracted buffer, other blocks schematic |
| model_agree | model codes against the transistor codes of the eight-level test | <= 1 LSB | 1 LSB (at most 1) at tt cref=20p; 6 values from 1 to 1 | pass | model (conv8's post: block runs at the run's corner and load) against transistors (extracted buffer, other blocks schematic) |
| sndr | SNDR near Nyquist, model with this corner's block parameters | >= 56 dB | 58.766 dB (at least 56) at ff_hot; 3 values from 58.766 to 59.879 | pass | model (model/), block parameters simulated at the corner: extracted buffer, other blocks schematic |
| sndr_stretch | stretch: model SNDR near Nyquist | >= 59 dB | 58.766 dB (at least 59) at ff_hot; 3 values from 58.766 to 59.879, 1 outside | stretch (gates nothing) | model (model/), block parameters simulated at the corner: extracted buffer, other blocks schematic |
| logic_bench | self-checking bench of the SAR control: failed checks | <= 0 | 0 (at most 0) at tt | pass | RTL and synthesised kit-cell netlist (Icarus) |
| logic_reset | Icarus reset test: outputs unknown after reset | <= 0 | 0 (at most 0) at tt | pass | RTL and synthesised kit-cell netlist (Icarus) |
| flow_violations | stock OpenROAD flow: routing and DRC violations after detailed route | <= 0 | 0 (at most 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| flow_setup | worst setup slack at the slow Liberty corner with a 5% derate | >= 0 ns | 9.1365 ns (at least 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| flow_hold | worst hold slack at the fast Liberty corner with a 5% derate | >= 0 ns | 0.1321 ns (at least 0) at tt | pass | OpenROAD flow: routed sar_ctrl, OpenRCX parasitics |
| tmode_recovery (own row) | test route switched on mid-run with 1 nF on each pad charged to 0 V or to VDD: time from the switching until the mid-scale code is back within 1 LSB of its route-off value and VREF (read at each DONE) within 0.5 LSB of its route-off value, for good. A test program switches the route and reads codes in the same insertion; 20 us (ten conversions, the 10 nF step settling row's own time) lets it do so without an extra wait | <= 20 us | 11.9725 us (at most 20) at tt pad=1; 2 values from 5.9725 to 11.973 | pass | extracted buffer, other blocks schematic |
| tconv_window (own row) | self-test conversion (TEST_CONV: VCM against VSS, +256 LSB on the 767/768 edge): code inside 764-771 | >= 764 and <= 771 | 766 (at least 764, at most 771) at ff_hot; 3 values from 766 to 768 | pass | extracted buffer, other blocks schematic |
| phases_order (own row) | end-of-sampling sequence PHI_TOP fall, PHI_IN fall, PHI_CM rise: smallest gap between successive edges | >= 0.1 ns | 0.544 ns (at least 0.1) at ff_hot; 3 values from 0.544 to 0.947 | pass | schematic |
| phases_first_dac (own row) | PHI_CM rise to the first DAC step (EN8): at least one clock (DR-3) | >= 62.5 ns | 153.943 ns (at least 62.5) at ss_cold; 3 values from 153.94 to 155 | pass | schematic |
| buf_iq_step (own row) | buffer supply current after the two 200 mV steps against its quiescent value (R-1: class-AB battery kept), TRK driven as the macro drives it (the Cbat refresh) | >= -10 and <= 10 % | 1.51841 % (at least -10, at most 10) at ss_cold cref=20p; 6 values from -0.0025331 to 1.5184 | pass | extracted buffer, other blocks schematic |
| buf_sys_offset (own row) | buffer offset with nominal devices (DR-1: no systematic offset), follower gain error included, at VREF_IN = 0.8 V | >= -1.5 and <= 1.5 mV | 1.07802 mV (at least -1.5, at most 1.5) at ff_hot; 3 values from -0.4358 to 1.078 | pass | extracted buffer, other blocks schematic |
| cmp_decision (own row) | comparator decision time at 0.8 mV (0.5 LSB), worse polarity | <= 20 ns | 1.7124 ns (at most 20) at ss_cold; 3 values from 0.69927 to 1.7124 | pass | schematic |
| cmp_power (own row) | comparator power at 16 MHz strobes | <= 8 uW | 4.34482 uW (at most 8) at ff_hot; 3 values from 2.6947 to 4.3448 | pass | schematic |
| wake_20p (own row) | reference ready after power-up with 20 pF: from the end of the VDD ramp (RST_N released) until VREF stays within 0.5 LSB and the buffer's supply current within 10 % of their final values, worse of a 1 us and a 100 us ramp. The host starts converting a few conversions after it releases reset; 10 us (five conversions) keeps the first valid code inside the wake-up time a monitor channel is given after the transceiver powers up | <= 10 us | 6.38886 us (at most 10) at ss_cold cref=20p; 3 values from 2.3772 to 6.3889 | pass | extracted buffer, other blocks schematic |
| wake_10n (own row) | reference ready after power-up with 10 nF on the pin, same measure: a board that fits 10 nF for a quiet reference accepts a longer wake, but within one power-sequencing step of the transceiver (100 us, the scale of a regulator's soft start), so the host needs no board-dependent wait | <= 100 us | 45.0428 us (at most 100) at ff_hot cref=10n; 3 values from 16 to 45.043 | pass | extracted buffer, other blocks schematic |
| conv_fs_codes (own row) | full scale, +0.78 V and -0.78 V at the 0.3 V and the 0.5 V input common mode (top plates at VCMT -+0.47 V): worst code error against ideal | <= 4 LSB | 3 LSB (at most 4) at ff_hot; 3 values from 0 to 3 | pass | extracted buffer, other blocks schematic |
| conv_fs_codes_ff_lowv (own row) | full-scale codes as conv_fs_codes, fast devices at 105 C and the lowest supply | <= 4 LSB | 4 LSB (at most 4) at ff_hot vdd=1.08 | pass | extracted buffer, other blocks schematic |
| vcm_held (own row) | VCM against VREF/2 at rest, worst at every sampling instant and comparator strobe over full-scale inputs at 0.3 and 0.5 V common mode (the self-test samples VCM; R-4) | <= 2 mV | 1.22815 mV (at most 2) at ff_hot; 3 values from 0.81033 to 1.2282 | pass | extracted buffer, other blocks schematic |
| vcm_held_ff_lowv (own row) | VCM held as vcm_held, fast devices at 105 C and the lowest supply | <= 2 mV | 1.24133 mV (at most 2) at ff_hot vdd=1.08 | pass | extracted buffer, other blocks schematic |
| vcm_follower_kick (own row) | VCM's follower alone (cmbuf_kick): worst deviation at ten strobes after the plates' +0.24 pC kick at PHI_CM and the strobes' own kicks, as conv_fs takes them at the 0.5 V input common mode | <= 2 mV | 0.1452 mV (at most 2) at ff_hot; 3 values from 0.1365 to 0.1452 | pass | schematic |
| vcmt_follower_kick (own row) | VCMT's follower alone (cmbuf_kick): VCMT at the sampling instant, 245 ns after the top plates come back with their bottoms on an input common mode 0.2 V higher, against VCMT before | >= -2 and <= 2 mV | -0.7394 mV (at least -2, at most 2) at ff_hot; 3 values from -0.7394 to -0.4818 | pass | schematic |
| vcmt_held (own row) | VCMT against 27/40 VREF at rest, worst at every sampling instant (the top plates take it there), full-scale inputs at 0.3 and 0.5 V common mode, a 0.2 V common-mode step included | <= 2 mV | 1.30264 mV (at most 2) at ss_cold; 3 values from 0.60935 to 1.3026 | pass | extracted buffer, other blocks schematic |
| sampler_ron (own row) | sampling path (input TG and the CDAC's IN switches): Ctot x (Ron_max - Ron_min) over 0-0.8 V (DR-4: tracking distortion near Nyquist) | <= 1 ns | 0.71008 ns (at most 1) at ss_cold; 3 values from 0.10549 to 0.71008 | pass | schematic |
| cmp_offset_sigma (own row) | comparator input offset, sigma over 30 fixed-seed mismatch samples. Limit from the code-accuracy budget (architecture.md): the comparator's offset line is 1 LSB of the 4 LSB code error, and an untrimmed random offset must stay inside it at 3 sigma: sigma <= 1.5625 mV / 3 = 0.52 mV | <= 0.52 mV | 3.643947 mV (at most 0.52) at tt, sigma of 30 samples | fail | schematic |

The drawn buffer core (`signoff run signoff/sar_refbuf.toml`, its report build/signoff/sar_refbuf/report.json): SIGNOFF PASS.

| check or row | result | source |
|---|---|---|
| drc | pass, 1 of 1 items passed | layout |
| lvs | pass, 1 of 1 items passed | layout |
| pex | pass, 1 of 1 items passed | layout |
| faults | pass, 1 of 1 items passed | layout |
| buf_pm_drawn | pass: 41.1109 deg (at least 40) at ss_cold cref=100p; 12 values from 41.111 to 88.112 | extracted core |
| corners | pass: tt, ss_cold, ff_hot | extracted core |
| sar_refbuf.area_um2 | 9317.7 | layout |
| sar_refbuf.wiring_fF | 856.7 | layout |
<!-- results:end -->

<!-- model:begin -->
Model bench `model` in the same sign-off run (model/bench.py: 16 parts with CDAC mismatch, kT/C, comparator and reference noise, fixed seeds; a 4096-point coherent sine at -0.5 dBFS near Nyquist and a 16-hit ramp; parameters from block runs at the corner):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, worst part and load (dB) | 59.34 | 59.88 | 58.77 |
| SNDR 20 pF (dB) | 59.34 | 59.88 | 58.77 |
| SNDR 10 nF (dB) | 59.5 | 59.96 | 58.92 |
| SNDR median part (dB) | 59.81 | 60.34 | 59.25 |
| SFDR, worst part (dB) | 72.79 | 72.63 | 71.02 |
| ENOB, worst | 9.565 | 9.654 | 9.469 |
| DNL, largest magnitude (LSB) | 0.4994 | 0.5626 | 0.5008 |
| INL end-point, largest magnitude (LSB) | 0.8023 | 0.7189 | 0.6871 |
| missing codes | 0 | 0 | 0 |
| comparator noise (mV rms, .noise estimate) | 0.2323 | 0.1706 | 0.302 |
| comparator offset, nominal (mV) | -0.006104 | 0.006104 | 0.006104 |
| VREF noise 20 pF (uV rms, .noise estimate) | 151.6 | 121.2 | 173.3 |
| VREF noise 10 nF (uV rms, .noise estimate) | 22.41 | 18.22 | 25.16 |
| VREF running, 20 pF (V) | 0.80043 | 0.80004 | 0.80111 |
| top plate Cx (fF) | 1261 | 1371 | 1150 |
| top-plate parasitic (fF) | 56.65 | 56.5 | 56.46 |
| CDAC unit (fF) | 2.352 | 2.567 | 2.137 |
| sampling path Ron min (ohm) | 94.12 | 79.43 | 115.7 |
| sampling path Ron max (ohm) | 214.9 | 449.4 | 170.5 |
| top-plate switch, tracking (ohm) | 2152 | 5582 | 1715 |
| top-plate drift at VCMT-0.45 V (mV/us) | 0.0192 | 0.0007939 | 2.316 |
<!-- model:end -->

<!-- power:begin -->
<!-- power:end -->

<!-- stop:begin -->
<!-- stop:end -->

The tables above are the reports of the last whole sign-off run, `.ci/run` on a fresh clone of commit
38d398f with an empty HOME (CI wall time 2495 s on this 8-core machine; signoff/sar_adc.toml SIGNOFF OPEN:
the one item that fails, cmp_offset_sigma, is on signoff/pending; its three planted faults caught;
signoff/sar_refbuf.toml SIGNOFF PASS). The commits after 38d398f change documents and the outside-CI sine
runner only. Figures from that run's logs (build/signoff/sar_adc/spec/*/*/run.log, post.log and
command.log; the buffer extracted, the other blocks schematic unless said):
- conv8 (transistors): codes 51 182 314 446 577 709 841 972 at tt with 20 pF (the ideal codes), within
  1 LSB of ideal at every corner and load; ref_err_lsb 0.39/0.47/0.25 with 20 pF and 0.37/0.44/0.22 with
  10 nF (tt/ss_cold/ff_hot); power_uw 177.6 at tt (p_ref 149.8, p_ana 1.5, p_dig 26.3, the logic on
  kit-cell transistors).
- model_agree (conv8's post, model/agree.py, block runs at the run's corner and load): 1 LSB in all six
  runs, the model's codes 51 183 314 446 577 709 840 972 at tt. The differences are single codes: at tt
  levels 1 and 6, whose inputs lie 0.14 LSB from a code edge (182/841 against 183/840); at ss_cold the
  lowest level (50 against 51); at ff_hot the two end levels read 1 LSB nearer mid-scale on transistors
  (52/971 against 51/972) and level 2 (315 against 314). The model has no term yet for that ff_hot
  compression of about 0.2 %.
- model (model/bench.py): sndr_db 59.34/59.88/58.77 dB, worst of 16 parts and both loads at 245 kHz
  (the 20 pF load is the worse at every corner); 59 dB (the stretch row) is missed at ff_hot, where the
  comparator's noise estimate is 0.30 mV rms.
- logic: 448 conversions checked on the RTL and the kit-cell netlist, failures 0, reset_unknown 0; flow:
  violations 0, setup slack 9.14 ns (slow Liberty), hold slack 0.13 ns (fast Liberty), both with the 5 %
  derate, 255 cells.
- tconv 768 at tt and ss_cold, 766 at ff_hot; tmode code_on = code_off at every corner; tmode_rec (tt)
  recovered 5.97 us after the route switched on with the pad at 0 V, 11.97 us with it at VDD; buf_sysoff
  +0.84 mV (tt), -0.44 mV (ss_cold), +1.08 mV (ff_hot); conv_fs worst code error 0/0/3 LSB, 4 LSB at
  ff_hot with 1.08 V; VCM and VCMT within 2 mV of their taps at every sampling instant and strobe.
The comparator, phases, sampler and common-mode follower rows hold no buffer and are schematic only. The
specification asks for the buffer's offset sigma from a schematic mismatch run; the sign-off runs
buf_offset on the extracted core (1.90 mV above); the schematic with the same devices gives 1.42 mV over
the same 30 fixed seeds (`signoff sim signoff/sar_adc.toml buf_offset --schematic --samples 30`, tree of
a62e835).
The crossings of the specification's ranges (`make crossings`, outside CI) are in doc/crossings.md; the
runs that miss a row there are listed on signoff/pending (keys crossing_*).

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
16.15 us simulated) 1943 s at tt with 20 pF (logic on kit-cell transistors, KLU, at most 4 ns a step and
trtol 10: doc/failures.md 43), 1021-1081 s in the five RTL-view runs, each followed by its post script's
block runs (about a minute); tmode_rec (twelve conversions with the 1 nF pad) 1432 and 1421 s; conv_fs
484-539 s; tmode 270-282 s; tconv 152-162 s; model 131-149 s a corner; flow 66 s; logic 3 s. The spec
check took 2161 s and the three planted faults 275 s after it (the CDAC fault runs the model at every
corner). conv8 at tt with 20 pF is the long pole. The whole CI takes 42 minutes and misses the plan's 30
(DR-13; signoff/pending, ci_time). doc/failures.md 26 has the counts behind the choice of logic view and
solver.

## Set-up

On a machine with this workplace's tools (ngspice 45, Icarus, Yosys, the IHP kit in $PDK_ROOT and the
`signoff` command):

    make conv VIN="0.1 -0.45"   # builds the logic, converts each DC input (differential volts at the 0.4 V
                                # common mode) once at tt with 20 pF, RTL view, two runs side by side, and
                                # prints code, ideal code and error: about 3 minutes
    make conv8       # the eight levels (5-95 %) at tt with 20 pF, logic on kit-cell transistors: about 32 minutes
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
    make crossings   # outside CI: each block's shortest bench at the five crossings: doc/crossings.md
    make logic       # the logic bench: tests/rtl/tb_sar_ctrl.sv and tb_sar_ctrl_reset.sv on the RTL and on
                     # the kit-cell netlist (rtl/logic_bench.py, a few seconds; logs in build/logic)
    make flow        # sar_ctrl through the kit's stock OpenROAD flow to a routed block, then its setup slack
                     # with only the slow Liberty loaded and its hold slack with only the fast, both with a
                     # 5 % derate and the flow's own RC extraction (flow/run.py, about a minute)
    make sine-tt     # outside CI: a -0.5 dBFS coherent sine near Nyquist (64 conversions, 31 cycles) at tt on
                     # transistors, eight segments JOBS at a time (default 8; 21-28 minutes each in the run of a72776d), and the
                     # model's figure for the same record beside it: build/sine/codes.csv, sndr_db, model_sndr_db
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
| model/ | the conversion model, one module a mechanism (cdac, sampler, comparator, reference, sar), its block runs (params.py, decks/), the measurements (measure.py), the bench `model`, conv8's agreement post (agree.py) and the sine record's counterpart (record.py) |
| flow/ | the OpenROAD flow's design configuration, SDC, timing script and runner for sar_ctrl (`make flow`) |
| rules/ | own_rules.drc: the project's own LU.b and wide-metal spacing measure (KLayout) |
| sizing/ | gm/ID and gate-delay tables, the buffer's figures and PM prediction (`make size`, `make buf-sweep`) |
| crossings/ | the five crossings as extra corners, and their runner (`make crossings`) |
| signoff/ | sar_adc.toml and sar_refbuf.toml, the lock's copies, pending |
| tests/ | pytest tests, cases/, fixtures/, faults/ (planted bugs as patches), rtl/ (the logic bench and the reset test) |
| doc/ | datasheet.md and its plots ds_*.png (written by datasheet.py), design_review.rst (the one review table), failures.md (design failures met), buf_pm_vs_load.md/.png, crossings.md, sar_refbuf_layout.png (written by layout/sar_refbuf.py), results_table.py (writes the tables above and the datasheet's) |
