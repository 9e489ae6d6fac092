# sar_adc: 10-bit, 500 kS/s SAR ADC with a wide-load reference buffer (IHP SG13G2)

A hard macro for the monitor channel of an optical-link transceiver: a differential, bottom-plate-sampled,
Vcm-switched SAR ADC (input ±0.8 V around a 0.8 V bench reference, 1.08-1.32 V, -40 to 105 C) with its own
reference buffer. The buffer is a two-stage amplifier with embedded capacitor-multiplier compensation (after
"A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM Frequency Compensation", IEEE TCAS-II,
2015): an NMOS-input folded cascode, Rb and a 0.98 pF Cb around the folding mirror, and a class-AB output with a
battery capacitor and a diode-connected PMOS, the battery refreshed by a flying capacitor while the converter
tracks, so that the reference pin stays stable from 20 pF to 10 nF and with a 1 nF tester probe on the analog
test pad. Everything here is schematic-level: hand-written SPICE on the
kit's sg13_lv MOS, rppd and cap_cmim, and the SAR control in SystemVerilog, synthesised onto the kit's cells.

## Block diagram

```
 VREF_IN ──►┌──────────┐ VREF (pin: 20 pF..10 nF)     TEST_AMUX ─► TG ──────────► ATEST_REF (pad)
 (0.8 V)    │sar_refbuf│◄─┐ INN tied to OUT here           └──► TG + 2 Mohm ──► ATEST_CM  (pad)
 sar_bias ─►│ (CM comp)├──┴──┬─────────────┐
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
Sign-off verdict of the run that made this table: SIGNOFF OPEN (`signoff run signoff/sar_adc.toml`, its report build/signoff/sar_adc/report.json). Every figure comes from the schematic (hand-written SPICE with junction areas and estimated wire loads; the converter rows with the synthesised logic on kit-cell transistors in conv8 at tt with 20 pF and the RTL in d_cosim behind kit gates in the other converter runs); nothing is extracted and no model figure exists yet. 'open' rows are on signoff/pending.

| row | what | limit | worst figure, where | status | source |
|---|---|---|---|---|---|
| buf_pm | buffer phase margin, unity-gain loop, reference pin load | >= 40 deg | 43.0322 deg (at least 40) at ss_cold cref=100p; 12 values from 43.032 to 93.915 | pass | schematic |
| buf_pm_pad | buffer phase margin with 1 nF on the analog test pad | >= 40 deg | 86.8425 deg (at least 40) at ss_cold cpad=1n cref=10n; 6 values from 86.843 to 117.06 | pass | schematic |
| buf_gm | buffer gain margin, unity-gain loop, reference pin load | >= 10 dB | 10.982 dB (at least 10) at ff_hot cref=20p; 12 values from 10.982 to 60 | pass | schematic |
| buf_gm_pad | buffer gain margin with 1 nF on the analog test pad | >= 10 dB | 22.5975 dB (at least 10) at tt cpad=1n cref=20p; 6 values from 22.598 to 60 | pass | schematic |
| buf_pm_stretch | stretch: buffer phase margin | >= 50 deg | 43.0322 deg (at least 50) at ss_cold cref=100p; 12 values from 43.032 to 93.915, 1 outside | stretch (gates nothing) | schematic |
| buf_pm_pad_stretch | stretch: buffer phase margin with 1 nF on the analog test pad | >= 50 deg | 86.8425 deg (at least 50) at ss_cold cpad=1n cref=10n; 6 values from 86.843 to 117.06 | stretch (gates nothing) | schematic |
| buf_settle_20p | 1% settling of a 200 mV step, worse of rising and falling, 20 pF | <= 1 us | 0.348019 us (at most 1) at ss_cold cref=20p; 3 values from 0.25594 to 0.34802 | pass | schematic |
| buf_settle_10n | 1% settling of a 200 mV step, worse of rising and falling, 10 nF | <= 20 us | 80 us (at most 20) at tt cref=10n; 3 values from 80 to 80, 3 outside | fail | schematic |
| buf_offset_sigma | buffer input offset, untrimmed, sigma over fixed-seed mismatch samples | <= 2.5 mV | 1.473256 mV (at most 2.5) at tt, sigma of 30 samples | pass | schematic |
| bias_start | time from VDD at 90% until the bias output current is within 5% of its final value, worse of a fast and a slow VDD ramp | <= 20 us | 0 us (at most 20) at tt; 3 values from 0 to 0 | pass | schematic |
| cmp_noise | comparator input-referred noise, an estimate from .noise | <= 0.5 mV | 0.306264 mV (at most 0.5) at ff_hot; 3 values from 0.17795 to 0.30626 | pass | schematic |
| conv_tt | main function at the typical corner: eight DC inputs, 5% to 95% of range, worst code error | <= 4 LSB | 1 LSB (at most 4) at tt cref=20p | pass | schematic |
| conv_codes | eight DC inputs, 5% to 95% of range, worst code error against ideal | <= 4 LSB | 1 LSB (at most 4) at tt cref=20p; 6 values from 1 to 1 | pass | schematic |
| ref_recovery | largest reference error at any comparator decision, against its settled value, 20 pF | <= 0.5 LSB | 2.68126 LSB (at most 0.5) at ss_cold cref=20p; 3 values from 0.14268 to 2.6813, 2 outside | fail | schematic |
| power | total supply power at 500 kS/s, averaged over whole conversions | <= 200 uW | 82.7294 uW (at most 200) at tt cref=20p | pass | schematic |
| test_mode | mid-scale code, test route on with 1 nF on the pad, against test route off | <= 1 LSB | 0 LSB (at most 1) at tt cpad=1n cref=20p; 3 values from 0 to 0 | pass | schematic |
| model_agree | model codes against the transistor codes of the eight-level test | <= 1 LSB | 6 of 6 runs gave no value: at tt cref=20p, no line 'model_err_lsb = number' was printed (only: logic_view, tdone, b9, b8, b7, b6, b5, b4 and 18 more); see build/signoff/sar_adc/spec/conv8/tt_cref_20p/run.log | fail | schematic |
| sndr | SNDR near Nyquist, model with this corner's block parameters | >= 56 dB | there is no [[bench]] named model yet | fail | schematic |
| sndr_stretch | stretch: model SNDR near Nyquist | >= 59 dB | there is no [[bench]] named model yet | stretch (gates nothing) | schematic |
| logic_bench | self-checking bench of the SAR control: failed checks | <= 0 | there is no [[bench]] named logic yet | fail | schematic |
| logic_reset | Icarus reset test: outputs unknown after reset | <= 0 | there is no [[bench]] named logic yet | fail | schematic |
| flow_violations | stock OpenROAD flow: routing and DRC violations after detailed route | <= 0 | there is no [[bench]] named flow yet | fail | schematic |
| flow_setup | worst setup slack at the slow Liberty corner with a 5% derate | >= 0 ns | there is no [[bench]] named flow yet | fail | schematic |
| flow_hold | worst hold slack at the fast Liberty corner with a 5% derate | >= 0 ns | there is no [[bench]] named flow yet | fail | schematic |
| tconv_window (own row) | self-test conversion (TEST_CONV: VCM against VSS, +256 LSB on the 767/768 edge): code inside 764-771 | >= 764 and <= 771 | 747 (at least 764, at most 771) at ff_hot; 3 values from 747 to 767, 1 outside | fail | schematic |
| phases_order (own row) | end-of-sampling sequence PHI_TOP fall, PHI_IN fall, PHI_CM rise: smallest gap between successive edges | >= 0.1 ns | 0.544 ns (at least 0.1) at ff_hot; 3 values from 0.544 to 0.946 | pass | schematic |
| phases_first_dac (own row) | PHI_CM rise to the first DAC step (EN8): at least one clock (DR-3) | >= 62.5 ns | 153.941 ns (at least 62.5) at ss_cold; 3 values from 153.94 to 155 | pass | schematic |
| buf_sys_offset (own row) | buffer offset with nominal devices (DR-1: no systematic offset), follower gain error included, at VREF_IN = 0.8 V | >= -1.5 and <= 1.5 mV | -1.91302 mV (at least -1.5, at most 1.5) at ss_cold; 3 values from -1.913 to 0.82328, 1 outside | fail | schematic |
| cmp_decision (own row) | comparator decision time at 0.8 mV (0.5 LSB), worse polarity | <= 20 ns | 1.3413 ns (at most 20) at ss_cold; 3 values from 0.57041 to 1.3413 | pass | schematic |
| cmp_power (own row) | comparator power at 16 MHz strobes | <= 8 uW | 4.68017 uW (at most 8) at ff_hot; 3 values from 2.949 to 4.6802 | pass | schematic |
<!-- results:end -->

The table above is the report of the last whole sign-off run, `.ci/run` on a fresh clone of commit
2f0f133 with an empty HOME (CI wall time 2189 s on this 8-core machine; verdict SIGNOFF OPEN: every item
that fails is on signoff/pending; the run of 41b51ce before it gave the same figures in 3540 s). Schematic figures from that run's logs
(build/signoff/sar_adc/spec/*/*/run.log): conv8 max_err_lsb = 1 at every corner with 20 pF and 10 nF;
ref_err_lsb 1.37 (tt), 2.68 (ss_cold) and 0.14 (ff_hot) with 20 pF, 0.07-0.09 with 10 nF; power_uw
82.7 at tt (p_ref 56.7, p_ana 1.3, p_dig 24.7, the logic on kit-cell transistors); tconv 767 at tt and
ss_cold, 747 at ff_hot; tmode code_on = code_off = 512 at every corner; buf_sysoff -0.24 mV (tt),
-1.91 mV (ss_cold, over the own row's 1.5 mV), +0.82 mV (ff_hot).

## Run times (DR-13)

Every bench prints wall_s. In the sign-off run above (up to eight ngspice runs at once): conv8 (eight
conversions, 16.15 us simulated) 2146 s at tt with 20 pF (logic on kit-cell transistors, KLU), 947-1177 s
in the five RTL-view runs (ss_cold the slowest); tmode (two conversions in one transient) 225-267 s;
tconv (one conversion) 131 s at tt, 174 s at ss_cold, 144 s at ff_hot. The same runs took 1.6 to 2.1
times as long in the run of 41b51ce, when vmstat showed 20-50 % of the processors' time stolen by the
host of this virtual machine. One converter run at ss_cold: tconv meets the 10 minute target, conv8 does
not; the whole CI misses its 30 minutes (signoff/pending, ci_time). doc/failures.md 26 has the counts
behind the choice of logic view and solver.

## Set-up

On a machine with this workplace's tools (ngspice 45, Icarus, Yosys, the IHP kit in $PDK_ROOT and the
`signoff` command):

    make conv VIN="0.1 -0.45"   # builds the logic, converts each DC input (differential volts at the 0.4 V
                                # common mode) once at tt with 20 pF, RTL view, two runs side by side, and
                                # prints code, ideal code and error: about 3 minutes
    make conv8       # the eight levels (5-95 %) at tt with 20 pF, logic on kit-cell transistors: 35-40 minutes
    make test        # the project's tests (pytest): sizing, RTL bench, measurement helpers
    make size        # the buffer's design figures from an .op of circuits/sar_refbuf.sp at each corner, the
                     # reference document's equations, the circuit's nodal PM prediction beside buf_loop
    make buf-sweep   # outside CI: buf_loop at 14 loads, 20 pF-15 nF, three corners, against make size's
                     # prediction: doc/buf_pm_vs_load.md and .png
    make crossings   # outside CI: each block's shortest bench at the four crossings: doc/crossings.md
    make results     # rewrites the table above from the last sign-off report

`make signoff` runs the whole sign-off; `bash .ci/run` is what CI runs (installs pytest, matplotlib and numpy,
builds from source, `make size`, `make test`, `signoff run`, prints signoff/pending).

## Sign-off

The project needs the `signoff` command (this workplace's tested sign-off tool). `signoff run
signoff/sar_adc.toml` runs every bench at the locked corners (tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 105 C)
and judges each figure against signoff/sar_adc.limits.toml, an exact copy of the locked limits. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item still failing is on
signoff/pending, the list of rows not met and parts not built yet.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one block a file (hand-written SPICE; sar_cdac.sp is typed out by gen_cdac.py, committed beside it) |
| rtl/ | sar_ctrl.sv, synthesis script, gate-netlist-to-SPICE script, TIMING.md |
| benches/ | plain ngspice decks, one per bench, and shared pieces in benches/inc/ |
| sizing/ | gm/ID and gate-delay tables, the buffer's figures and PM prediction (`make size`, `make buf-sweep`) |
| crossings/ | the four crossings as extra corners, and their runner (`make crossings`) |
| signoff/ | sar_adc.toml, the lock's copy, pending |
| tests/ | pytest tests, cases/, fixtures/, faults/ (planted bugs as patches) |
| doc/ | design_review.rst (the one review table), failures.md (design failures met), buf_pm_vs_load.md/.png, crossings.md, results_table.py (writes the table above) |
