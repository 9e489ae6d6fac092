# Design review table

Each finding of the plan's review (DR-1 .. DR-14) and of the second review of the plan (R2-1 .. R2-3),
with the bench, row or test that covers it and its status now. "Shown" means the named run printed the
figure at the named corner(s); the figures themselves are in README.md's table and in
build/signoff/sar_adc/report.json after `signoff run`. Everything here is schematic-level: nothing is
drawn or extracted yet.

| finding | covered by | status |
|---|---|---|
| DR-1 output-stage polarity, systematic offset | sar_refbuf (M9 NMOS from v1 at M7's density, M10 PMOS through Cbat); buf_sysoff prints sys_offset_mv (nominal devices) at every corner; own row buf_sys_offset (within +-1.5 mV); conv8 at 5 % / 95 % | shown: -0.24 mV tt, +0.82 mV ff_hot; -1.91 mV at ss_cold misses the own row (signoff/pending) |
| DR-2 bit-cycle window | rtl/sar_ctrl.sv captures and moves the DAC on the strobe cycle's falling edge (rtl/TIMING.md); conv8.ref_err_lsb at every corner; tests/test_rtl.py | shown at every corner (sign-off runs of 41b51ce and 2f0f133): conv8 max_err_lsb 1 with 20 pF and 10 nF; ref_err_lsb 1.37 (tt) and 2.68 (ss_cold) at 20 pF miss ref_recovery (signoff/pending), 0.14 at ff_hot |
| DR-3 end-of-sampling order | sar_phases (one kit-cell chain); phases bench min_gap_ns (own row phases_order) and first_dac_gap_ns (own row phases_first_dac) at tt, ss_cold, ff_hot | shown |
| DR-4 tracking distortion, Ron(V) | sampler TGs at L = 0.5 um (about 0.9 kohm peak at ss_cold from the first sweep) | pending: sampler_ron bench and the model's Ron(V) not built |
| DR-5 dead band at ss_cold | lengths from the kit's reverse short-channel effect (sampler 0.5 um, comparator input 0.5 um, VCMT 0.70 V from the comparator's ss_cold sweep); `make size` prints the switch length check | partly shown: conv8 and cmp_noise at ss_cold run in the sign-off; sampler_ron pending |
| DR-6 top-plate leakage | small top-plate TG (2/4 um, L 0.5 um) | pending: conv8 at ff_hot reads max_err_lsb 1, but tconv at ff_hot reads 747 (signoff/pending tconv_window, cause not found; leakage is the first suspect); the 1.08 V fast-hot case (R2-3) is not built |
| DR-7 Cbat / MR power-up | MR and its replica shorted while RST_N is low; buf_step prints M10's current after the steps | partly: buf_step shows M10's bias back after 20 pF steps; at 10 nF the falling step discharges Cbat (buf_settle_10n open); wake bench pending |
| DR-8 test route at another voltage | sar_atest: 2 Mohm rppd in the VCM route (20x the string's 100 kohm); tmode converts with the route on from the operating point (1 nF on each pad), then with the route opened between the conversions (locked row test_mode) | test_mode shown at every corner, dcode_lsb 0 (schematic, sign-off runs of 41b51ce and 2f0f133); pending: the route switched on mid-run and its recovery (tmode_recovery) not built |
| DR-9 self-test on the 767/768 edge | tconv bench, own row tconv_window (764-771) | shown: 767 at tt and ss_cold; 747 at ff_hot misses (signoff/pending) |
| DR-10 buffer offset | `make size` offset sum as a constraint (Gmb/Gm1 1.38); buf_offset 30 fixed-seed samples at tt (locked row buf_offset_sigma) | shown: sigma 1.47 mV at tt (first cut) |
| DR-11 minimum phase margin, recovery budget | `make size` prints (10)/(11) per corner: predicted load of lowest PM 318 pF at tt; buf_loop sweep at tt: lowest PM 50.4 deg at 100 pF of the four locked loads | shown at tt (prediction next to the sweep); the recovery budget (GBW >= 3.5 MHz at ss_cold) is not met (2.3 MHz); ref_recovery judged by conv8 |
| DR-12 logic power | conv8 at tt with 20 pF, the power row's run, has the synthesised sar_ctrl on kit-cell transistors (benches/inc/sar_ctrl_view.sp); every other converter run has the RTL in d_cosim (doc/failures.md 26); conv8 prints power_uw and its split (p_ref_uw, p_ana_uw, p_dig_uw) in that run | shown at tt: power_uw 82.7 (p_ref 56.7, p_ana 1.3, p_dig 24.7) in the sign-off runs of 41b51ce and 2f0f133 |
| DR-13 CI time | every bench prints wall_s; README gives the converter run times | shown; not met: CI 2189 s (target 30 min; sign-off run of 2f0f133); conv8 at ss_cold 1177 s against 10 min (tconv 174 s meets it); conv8 2146 s at tt with the logic on transistors; under up to eight runs at once (signoff/pending ci_time) |
| DR-14 class-AB headroom | buf_step at ss_cold 10 nF | pending with buf_settle_10n |
| R2-1 the buffer had no feedback port | sar_refbuf has INN; the top ties it to OUT; buf_loop breaks that tie with Tian's double injection | fixed |
| R2-2 no configuration of kind analog for the drawn buffer | a signoff/sar_refbuf.toml of kind analog comes with the layout | not built yet (listed in signoff/pending) |
| R2-3 top-plate leakage worst at fast, 105 C, 1.08 V and the common-mode ends | a leakage case at ff, 105 C, 1.08 V with full-scale inputs at 0.3 and 0.5 V common mode | not built yet (listed in signoff/pending) |

R2-1 .. R2-3 are the cases of the second review of the plan; doc/design_review.rst describes each in the
project's words with what was done about it.
