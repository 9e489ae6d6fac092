Design review table
===================

The project's one review table: every finding of the plan's review (DR-1 .. DR-14), of the second
review of the plan (R2-1 .. R2-3), of the review of the first landed circuit (R-1 .. R-6) and of the
review of the plan's Revision 2 (RV2-1 .. RV2-5), and of the review of the drawn buffer and of
Revision 3 that followed it (R3-1 .. R3-5, RV3-1 .. RV3-4), and of the datasheet (DS-1). Each row gives the failing case, its severity, the
fix (or the reason there is none yet) and the test, row or run that covers it, with its status.
"Shown" means that the named run printed the figure at the named corner(s). Figures of runs before
the buffer's core was drawn are schematic; since then every bench that holds the buffer simulates its
extracted layout (the other blocks stay schematic), and a cell says which it is. Runs named "sign-off
run" are the whole `.ci/run` on a fresh clone that README.md names; "signoff sim" runs are single
benches at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by, status
   * - DR-1
     - Output-stage polarity: a PMOS M9 on v1 gives a systematic offset of 7-30 mV at tt and ff_hot.
     - high
     - M9 NMOS from v1 at M7's current density; M10 PMOS through Cbat (reference document,
       Section III-A).
     - buf_sysoff at every corner, own row buf_sys_offset (+-1.5 mV); conv_codes at 5 % / 95 %.
       Shown: buf_sys_offset +0.84/-0.44/+1.08 mV at tt/ss_cold/ff_hot (sign-off run of 2e3c06d, extracted buffer); conv_codes 1 LSB worst. At the crossing slow, -40 C, 1.32 V it reads 2.10 mV (make crossings on 2e3c06d, doc/crossings.md; listed: crossing_ss_cold_hv_buf_sysoff).
   * - DR-2
     - Bit-cycle window undefined: a rising-edge-only controller leaves 60 ns to settle.
     - high
     - Decision captured and DAC moved on the strobe cycle's falling edge; Revision 2's schedule
       gives the five largest moves 2.5 cycles (rtl/TIMING.md).
     - conv8.ref_err_lsb (locked row ref_recovery) at every corner; tests/test_rtl.py. Shown: ref_err_lsb 0.39/0.47/0.25 with 20 pF, 0.37/0.44/0.22 with 10 nF at tt/ss_cold/ff_hot (sign-off run of 2e3c06d, extracted buffer); the RTL bench passes in make test.
   * - DR-3
     - End of sampling split between sar_phases and sar_ctrl with nothing ordering them.
     - high
     - PHI_TOP fall, PHI_IN fall, PHI_CM rise from one kit-cell chain in sar_phases; first DAC move
       2.5 cycles later.
     - phases bench, own rows phases_order and phases_first_dac at every corner. Shown: smallest gap 0.665/0.947/0.544 ns, first DAC move 154.7/153.9/155.0 ns after PHI_CM at tt/ss_cold/ff_hot (sign-off run of 563b200).
   * - DR-4
     - Tracking distortion from the TG's Ron(V) near Nyquist, seen by no row.
     - medium
     - Budget Ctot x dRon(V) <= 1 ns at every corner.
     - sampler_ron bench, own row at every corner; the model's SNDR near Nyquist (locked row sndr), whose
       tracking lag takes Ron(V) from sampler_ron's sweep at the same corner; make sine-tt (transistors,
       outside CI). Shown: Ctot x dRon 0.22/0.71/0.11 ns at tt/ss_cold/ff_hot (sign-off run of 563b200);
       model.sndr_db 59.34/59.88/58.77 dB at tt/ss_cold/ff_hot, worst of 16 parts and both loads, 245 kHz
       (fresh-clone CI of 38d398f, model); the transistor sine record at tt, 242 kHz, 64 conversions:
       SNDR 60.10 dB, its codes within 1 code of the model's nominal codes sample by sample (make sine-tt
       on tree a72776d, doc/datasheet.md).
   * - DR-5
     - Dead band of minimum-length TGs, CM switch and comparator at ss_cold.
     - high
     - Lengths from the kit's reverse short-channel effect (make size prints the switch-length check);
       comparator common mode from the rails (Revision 2).
     - sampler_ron and conv_codes at ss_cold; cmp_decision at every corner; crossings
       (doc/crossings.md). Shown: sampler_ron 0.71 ns and conv_codes 1 LSB at ss_cold; cmp_decision 0.97/1.71/0.70 ns (sign-off run of 563b200); sampler_ron and cmp_noise met at the four crossings (doc/crossings.md).
   * - DR-6
     - Top-plate switch leakage during the conversion at 105 C.
     - medium
     - Small top-plate switch; VCMT chosen so that plates stay inside the rails (Revision 2).
     - conv_codes at ff_hot; the full-scale bench at ff_hot and at fast, 105 C, 1.08 V. Shown: conv_fs max_err_lsb 0/0/3 LSB at tt/ss_cold/ff_hot and 4 LSB at ff_hot, 1.08 V (the row's limit; the top plates' off PMOS switches leak at 105 C), conv_codes 1 LSB at ff_hot (sign-off run of 563b200).
   * - DR-7
     - Power-up and slews: the Cbat/MR node self-biased, off its bias for ms after a large slew.
     - high
     - MR shorted while RST_N is low; Revision 2's v1 clamp and Cbat refresh while the converter
       tracks.
     - buf_step prints M10's gate against its replica and the supply current after the steps (own
       row on iq_change_pct); wake bench (own rows). Shown: buf_step's ng10 - nb3 at most 504 mV in the steps, M10's gate within 5.7 mV of its replica after them, supply current within 1.4 % of quiescent (buf_iq_step); wake ready 4.4/6.4/2.4 us with 20 pF, 30/14/43 us with 10 nF (sign-off run of 563b200). The Cbat refresh is the flying capacitor of sar_refbuf; no v1 clamp is in the circuit (doc/failures.md 27, 36).
   * - DR-8
     - Test route switched on with the probe at another voltage pulls VREF and VCM.
     - medium
     - 2 Mohm rppd in the ATEST_CM route; the route's recovery measured.
     - tmode (locked test_mode); tmode recovery bench (own row). Shown: test_mode 0 LSB at every corner; tmode_recovery at tt only, pad at 0 V and at VDD (sign-off run of 563b200; signoff/pending: tmode_recovery_corners).
   * - DR-9
     - The TEST_CONV input sits on the 767/768 edge.
     - low
     - Expected result is the window 764-771.
     - tconv, own row tconv_window at every corner. Shown: tconv 768/768/766 at tt/ss_cold/ff_hot (sign-off run of 563b200); 765-768 at the four crossings (doc/crossings.md).
   * - DR-10
     - Buffer offset: mirror mismatch times Gmb/Gm1.
     - high
     - Offset sum as a constraint; Gmb/Gm1 about 2, M7/M8 in weak inversion, 100 um2 mirror.
     - buf_offset, 30 fixed-seed samples at tt (locked buf_offset_sigma). Shown: sigma 1.90 mV over 30 fixed-seed samples at tt (sign-off run of 2e3c06d, extracted buffer; the schematic with the same devices 1.42 mV over the same seeds, signoff sim --schematic on the tree of a62e835; 1.65 mV on the schematic with three 8/2 um pair fingers a side, sign-off run of 563b200).
   * - DR-11
     - Minimum phase margin and the recovery budget.
     - high
     - (11) evaluated on the drawn circuit by make size; Revision 2's decay-rate budget at 20 pF.
     - buf_pm rows at every corner; make size's prediction beside buf_loop; make buf-sweep
       (doc/buf_pm_vs_load.md). Shown: lowest PM on the extracted core 41.1 deg (ss_cold, 100 pF; sign-off run of 2e3c06d, extracted buffer); make size predicts 51.4 deg there from the schematic's nodal equations, which lack the drawn wiring (the schematic's own buf_loop: 50.1 deg). DR-11's ratio A1 Cp1/((GmbRb-1)Cb) is 5.1/6.0/4.8 on the schematic against 2.8 (signoff/pending: budget_dr11_ratio); at the crossing slow, -40 C, best-case passives PM is 36.7 deg at 100 pF (make crossings on 2e3c06d; listed: crossing_ss_cold_bcs_buf_pm).
   * - DR-12
     - The power row cannot see the logic while it runs in d_cosim.
     - medium
     - conv8 at tt with 20 pF has the synthesised logic on kit-cell transistors.
     - conv8.power_uw (locked power row) with its split. Shown: power 189.4 uW at tt with 20 pF (VDDR 161.5, VDDA 1.5, VDDD 26.3 uW; fresh-clone CI of f3ac306, extracted buffer; doc/ds_power.png; the standing VDDR power by block from power_split beside it in README.md); the plan's 175 uW budget is missed by the common-mode followers, which it did not carry, and by Revision 3's faster local loop and detector (signoff/pending: budget_power).
   * - DR-13
     - CI time: converter runs with no time line.
     - medium
     - Logic view chosen per run (RTL in d_cosim except the power run); short converter decks.
     - every bench prints wall_s; README's run times. The fresh-clone CI of f3ac306 took 3045 s (the clock-stop bench, the detector and the hold-state loop rows added since the 2495 s of 38d398f), conv8 at tt with the logic on transistors and the extracted buffer 2262 s of it (at most 4 ns a step and trtol 10, doc/failures.md 43); the runs add up to about 20,500 s on one core each; the plan's 30 minutes and the aim of 45 are missed and are on signoff/pending (ci_time; doc/failures.md 70).
   * - DR-14
     - Class-AB headroom budgeted at 0.8 V, not at the step's 0.9 V top.
     - medium
     - Headroom at VOUT = 0.9 V, 1.08 V, ss_cold; class-AB peak current in both directions.
     - buf_step at ss_cold with 10 nF (locked buf_settle_10n). Shown: 10 nF settling 10.1/9.5/14.5 us at tt/ss_cold/ff_hot, class-AB peaks 306/444/227 uA sourced, 628/618/548 uA sunk (sign-off run of 2e3c06d, extracted buffer). At the crossing fast, 105 C, 1.08 V, best-case passives it takes 31.1 us (make crossings on 2e3c06d; listed: crossing_ff_hot_lv_buf_settle_10n).
   * - R2-1
     - The buffer had no feedback port, so a loop probe could only sit outside the loop.
     - high
     - sar_refbuf has INN; the top ties it to OUT; buf_loop breaks that tie with Tian's injection.
     - buf_loop. Fixed.
   * - R2-2
     - No sign-off configuration of kind analog for the drawn buffer.
     - high
     - signoff/sar_refbuf.toml of kind analog with the drawn core (layout/sar_refbuf.py): the kit's DRC
       deck, LVS, extraction and the locked buf_pm_drawn on the extracted core alone
       (benches/buf_loop_core.sp); the layout key in signoff/sar_adc.toml puts the extracted core in
       every bench that holds the buffer.
     - signoff/sar_refbuf.toml. Fixed. Shown (sign-off run of 2e3c06d): SIGNOFF PASS; buf_pm_drawn
       lowest 41.1 deg at ss_cold 100 pF on the extracted core; DRC zero markers, LVS matched, 9,318 um2.
   * - R2-3
     - Top-plate leakage is worst at fast devices, 105 C and 1.08 V with the common mode at its ends.
     - medium
     - VCM held against leakage and VCMT inside the rails (Revision 2).
     - The full-scale bench at 0.3 and 0.5 V common mode, at every corner and at fast, 105 C,
       1.08 V (own rows). Shown: conv_fs_codes 0/0/3 LSB, 4 LSB at fast, 105 C, 1.08 V; vcm_held 0.80-1.24 mV and 1.25 mV there; vcmt_held at most 1.30 mV (sign-off run of 563b200).
   * - R-1
     - 10 nF falling step leaves the class-AB battery discharged: VREF 20.6 mV off after 80 us.
     - high
     - v1 clamp below MR's conduction; Cbat refresh while tracking; class-AB peak current.
     - buf_settle_10n at every corner; own row on iq_change_pct; buf_step's ng10 - nb3 figures.
       Shown: buf_settle_10n met at every corner (worst 14.5 us, ff_hot), buf_iq_step within 1.6 % (sign-off run of 2e3c06d, extracted buffer). Fix as built: Cbat refreshed by a flying capacitor while the converter tracks; no v1 clamp (doc/failures.md 27, 36).
   * - R-2
     - VREF does not recover within the bit cycle at 20 pF (ref_err_lsb 1.37 tt, 2.68 ss_cold).
     - high
     - 2.5-cycle windows for EN8..EN4; decay-rate budget; buffer speed.
     - ref_recovery (conv8.ref_err_lsb) at every corner; buf_kick at every corner. Shown: ref_recovery 0.39/0.47/0.25 LSB at tt/ss_cold/ff_hot with 20 pF (sign-off run of 2e3c06d, extracted buffer); buf_kick +0.002/+0.035/-0.000 LSB after 156 ns (signoff sim, extracted buffer, before that run).
   * - R-3
     - make size described another buffer than the one simulated.
     - high
     - make size reads the netlist and an .op per corner, and prints its prediction beside
       buf_loop.
     - make size in CI; make buf-sweep (14 loads, three corners, doc/buf_pm_vs_load.png);
       tests/test_drawn.py and tests/test_sizing.py. Shown: make size in the sign-off run of 2e3c06d predicts the lowest PM at 54.7/51.4/56.3 deg from the schematic's .op against buf_loop's 53.5/50.1/54.4 deg on the schematic and 44.1/41.1/45.0 deg on the extracted core near 100 pF (tt/ss_cold/ff_hot; the schematic carries no wiring since the core is drawn); make buf-sweep writes doc/buf_pm_vs_load.md/.png; tests/test_sizing.py holds the hand-solved, swapped-sign and missing-key cases.
   * - R-4
     - VCM sags under leakage at 105 C; top plates above the supply at full scale.
     - high
     - VCM and VCMT held within 2 mV; VCMT inside the rails; self-test not sampling a sagging node.
     - Full-scale bench (own rows), tconv_window at every corner. Shown: VCM and VCMT are followers of the string's taps (sar_cmbuf); the self-test samples the followed VCM; during the conversion the sampler holds a line whose input is below ground at 0.19-0.28 V (doc/failures.md 37, 40). vcm_held worst 1.24 mV (ff_hot), 1.25 mV at 1.08 V; vcmt_held worst 1.30 mV (ss_cold); the highest top plate at a strobe 1.008 V at a 1.08 V supply (ff_hot); tconv 766-768 (sign-off run of 563b200).
   * - R-5
     - Buffer systematic offset drifts at -40 C (-1.91 mV at ss_cold).
     - medium
     - M9/M7 density match over temperature.
     - buf_sys_offset at every corner. Shown: +0.84/-0.44/+1.08 mV at tt/ss_cold/ff_hot (sign-off run of 2e3c06d, extracted buffer).
   * - R-6
     - Two document folders and two review tables.
     - low
     - One folder, doc/, and this table.
     - The folder. Fixed.
   * - RV2-1
     - A fixed v1 rise cannot bound MR's conduction on a large falling step.
     - high
     - Clamp on v1 referenced to a replica; Cbat refresh while tracking.
     - buf_step's ng10 - nb3 figures and iq_change_pct row; buf_settle_10n. Shown: ng10 - nb3 at most 504 mV in the steps and within 5.7 mV after them; buf_settle_10n and buf_iq_step met (sign-off run of 563b200). The fix taken is the refresh, not a clamp (doc/failures.md 27, 36).
   * - RV2-2
     - A 10 nF bandwidth of 0.15 MHz is out of reach within the stability budget.
     - high
     - Target dropped; the 10 nF step rides on the class-AB peak current and a linear tail.
     - make size prints the bandwidth identity at each corner; buf_settle_10n. make size prints the identity: 139/105/128 kHz at 10 nF; buf_settle_10n met on the class-AB peak, worst 14.5 us at ff_hot (sign-off run of 2e3c06d, extracted buffer).
   * - RV2-3
     - PM alone does not set the 20 pF residue at the strobe.
     - medium
     - Decay-rate budget sigma >= 22 Mrad/s at ss_cold.
     - make size prints sigma at each corner; buf_kick; ref_recovery. make size prints sigma 33.4 Mrad/s at ss_cold with 20 pF (budget 22); ref_recovery met (sign-off run of 563b200).
   * - RV2-4
     - The CDAC's GND switches cannot ground VSN for the self-test.
     - medium
     - The sampler's own VSN switch, never through EN/DP.
     - tconv at every corner. Shown: tconv 768/768/766 (sign-off run of 563b200); VSN is grounded by the sampler's own switch during the self-test.
   * - RV2-5
     - The power lines exceeded the 175 uW budget.
     - low
     - Buffer <= 90 uA with its bias branches; replica scaled 1:4.
     - make size prints the buffer's supply current at each corner; conv8.power_uw. make size prints 81 uA for the buffer at tt (80 uA in the periodic steady state of wake); Mb3 is M10's 1:1 replica, not 1:4 (doc/failures.md 27); power 177.6 uW (sign-off run of 563b200; budget_power on signoff/pending).
   * - R3-1
     - The buffer's state with the clock stopped was left to leakage: RST_N high, no clock, TRK low at
       fast devices, -40 C, 1.32 V, best-case passives: M10's gate 67 mV below its replica's, 20 pF PM
       5.6 deg, GM 0.8 dB; TRK high at ss_cold: no unity crossing.
     - high
     - A clock-loss detector (circuits/sar_clkdet.sp, biased from sar_bias's IDET) drives HOLD_N low
       3-10 us after SMP's last edge, in reset and until the clock runs after it; in the buffer HOLD_N
       turns on Mswhb (Mb3 a plain diode) and Mh, a 2-5 Mohm path from M10's gate to it, so M10 mirrors
       Mb3 by conduction in every pin state. Every buf_loop row is judged in that state (the DC operating
       point), TRK low and high.
     - Rows buf_pm/buf_gm (TRK low), buf_pm_stopped_trk_hi/buf_gm_stopped_trk_hi, buf_hold_ng10,
       clkdet_*, conv_stop_hold/tracking/bit_cycles, every corner; make crossings at the five crossings.
       Shown: fresh-clone CI of f3ac306 (extracted buffer): lowest PM 45.4 deg (ss_cold, 100 pF, TRK low), 49.1 with TRK high; lowest GM 13.5 dB (ff_hot, 20 pF, TRK low), 12.7 dB with TRK high; clkdet hold 4.7/5.3/6.8 us (ff_hot/tt/ss_cold), released at the second TRK edge after a restart and only while TRK is high (0.84-1.00 of VDD: the release latch of doc/failures.md 69, which took the release's kick out of the bit cycles: ref_recovery 0.41 LSB at ff_hot against 0.90 before); conv_stop at tt loses no conversion (code 704 five times), and the same at ss_cold and ff_hot in signoff sim on 558168c; at fast, -40 C, 1.32 V (make crossings on d2d59e2) 20 pF PM 66.9 deg, GM 14.0 dB with TRK low.
   * - R3-2
     - Margins: 1 deg to spare at the locked corners (41.1 deg at ss_cold, 100 pF; ref_recovery
       0.47 LSB) and missed at crossings (36.7 deg, 7.95 dB, buf_settle_10n 31.1 us).
     - high
     - A faster local loop: M3/M4 2 x 8/4 um a side (Gmb x 1.25, make size's need at ss_cold), Rb
       21 um, M10/Mb3 in 8 um fingers for the 10 nF sourcing at 1.08 V; three attempts each recorded
       (doc/failures.md 62, 63).
     - Own rows buf_pm_centre (>= 45 deg) and buf_gm_centre (>= 12 dB) at the locked corners, TRK low
       and high; buf_loop and buf_step at the five crossings (make crossings). Shown: buf_pm_centre/buf_gm_centre and their TRK-high rows met in the CI of f3ac306 (45.4 deg, 12.7 dB); make crossings on d2d59e2: every locked loop row at the five crossings (lowest 40.7 deg at ss_cold_bcs, 100 pF, where the design centre is not held: pending), buf_settle_10n 27.0 us at ff_hot_lv (pending); ref_recovery 0.14/0.38/0.41 LSB (tt/ss_cold/ff_hot, CI of f3ac306).
   * - R3-3
     - Comparator offset 7x its budget: cmp_offset 3.64 mV sigma (own row 0.52 mV), 2.3 LSB of offset
       error, the 4 LSB code row missed in about one part in ten once mismatch is drawn.
     - medium
     - A preamplifier with output offset storage ahead of the StrongARM (circuits/sar_comp.sp): an NMOS
       pair with diode and cross-coupled PMOS loads (k = 0.9, A1 near 15), 400 fF coupling capacitors
       onto the latch inputs, which transmission gates hold at VCMT while PHI_TOP is high; an
       equalizer zeroes the preamplifier's output after each decision, so no bit remembers the last
       residue. The tail current is a quarter share of sar_bias's constant-gm current (ICMP), mirrored
       1:4. Steps and misses in doc/failures.md 75-81.
     - Own row cmp_offset_sigma (30 fixed-seed samples at tt, the whole comparator: storage phase, the
       switches' injection with its mismatch, then the first decision 125 ns after the sampling
       instant); cmp_noise, cmp_decision, cmp_power (12 uW, Revision 3) and the new cmp_kick at every
       corner; every converter row. Shown: fresh-clone CI of 1443514 (schematic comparator):
       cmp_offset_sigma 0.39 mV (30 samples; 3.64 mV before), cmp_noise 0.13-0.18 mV, cmp_decision
       at most 2.45 ns, cmp_power at most 11.67 uW (ff_hot), cmp_kick at most 0.62 mV; conv8 within 1 LSB
       in its five RTL-view runs; the power row's run (conv8 at tt with 20 pF, logic on transistors)
       stopped at 4.01 us (doc/failures.md 83; signoff/pending sar_adc:spec:conv_tt and the rows it
       feeds). The code error with the offsets drawn (make mismatch, model at tt with 20 pF, 200 parts,
       doc/mismatch.md): 1.0 % of the parts above 4 LSB, 25.5 % with the StrongARM alone.
   * - R3-4
     - Power past the plan: 177.6 uW at tt, of which 33 uA in the common-mode followers, outside the
       budget; no room for a faster local loop or a preamplifier.
     - medium
     - The followers' currents were re-derived from their kick rows (VCM 19 -> 13 uA, VCMT 13 -> 5 uA:
       their mid-band output conductance gm_o (1 + gm1 Rz), not the output current, sets the recovery)
       and met every follower row, but two converter runs then stopped at a strobe (doc/failures.md 68):
       the cut is undone. The buffer's mirror took its room anyway (within the buffer's 90 uA); the split
       is printed by block (bench power_split). Not mended: the power aim of Revision 3.
     - Rows power, buf_current_budget (90 uA at tt), vcm/vcmt_follower_kick, vcm/vcmt_held; the power
       split in README.md and doc/datasheet.md. Shown: power_split at tt in the CI of f3ac306: buffer 89.0 uA, bias 8.6 uA, followers 36.8 uA, detector 0.19 uA; conv8 at tt 189.4 uW (VDDR 161.5, VDDA 1.5, VDDD 26.3 uW). The aim of 185 uW is missed (budget_power on pending).
   * - R3-5
     - Measured figures and run histories lived in netlist headers (sar_refbuf.sp about 70 lines,
       sar_cmbuf.sp likewise); doc/crossings.md's figures were raw log lines.
     - low
     - Headers of every block hold function, ports, equations and the reasons for sizes; measured figures
       are in README.md and doc/datasheet.md (written from the sign-off report by make results) and the
       histories in doc/failures.md (71-74 moved there). crossings/run.py writes doc/crossings.md as a
       table of each judged row's worst figure per crossing, from doc/crossings.csv (each bench's run
       named; --bench reruns some benches and keeps the others').
     - The files. Shown: circuits/*.sp (comment-only change, the netlists with comments stripped
       byte-identical before and after); doc/crossings.md from make crossings on d2d59e2 with cmp_noise
       and tconv rerun on the comparator with offset storage.
   * - RV3-1
     - A stronger MR cannot hold M10's gate with the clock stopped (both failures below nb3, where MR is
       off; its zero-bias current swings ~3000x over the corners).
     - high
     - The hold path above instead (conduction by a resistor sized between the loop's need, R_h far
       above 1/(2 pi f_10n (Cbat + Cfly)), and the gate leakage times R_h); M10's gate within 5 mV of its
       refreshed value, for which vq's diode now carries M9's finger current (Mq 2.05/4 um,
       doc/failures.md 59).
     - Own row buf_hold_ng10 (+-5 mV: the operating point against buf_loop's own transient 20
       conversions after the clock starts), every corner and crossing. Shown: buf_hold_ng10 -4.4/+0.7/+4.0 mV (ff_hot/tt/ss_cold, CI of f3ac306); within +-5 mV at the five crossings (make crossings on d2d59e2).
   * - RV3-2
     - The 10 nF step at fast devices, 105 C, 1.08 V was left failing (31.1 us).
     - high
     - M10's sourcing sized there: 8 um fingers (27.5 us); shorter L and more quiescent current tried and
       not kept (doc/failures.md 63). The step settles at the 10 nF loop's own rate there, not on a slew.
     - buf_settle_10n at the crossing ff_hot_lv (make crossings). Shown: 27.0 us (make crossings on d2d59e2; pending, not met).
   * - RV3-3
     - The faster local loop had no power budget.
     - medium
     - make size states the Gmb that the design centre needs at each corner and where its current comes
       from (M3/M4, the bias units); the followers' cut came first.
     - make size in CI (its "Gmb the loop needs" section); row buf_current_budget. Shown: make size in the CI of f3ac306 printed the need (Gmb x 0.94/1.00/0.91 of the drawn one at tt/ss_cold/ff_hot, set by ss_cold) and the buffer at 88.7 uA against 90; buf_current_budget 89.0 uA (power_split).
   * - RV3-4
     - A larger comparator pair cannot reach 0.52 mV: its gate divides the top-plate signal (optimum
       near 0.14 A_VT, 0.6-0.7 mV at about 200 um2, the noise nearly doubled).
     - medium
     - Offset storage only (R3-3): the preamplifier's input pair keeps 4 um2 of gate on each top plate;
       its own offset is stored, and the latch's is divided by the preamplifier's gain.
     - As R3-3. Shown: cmp_offset_sigma 0.39 mV in the fresh-clone CI of 1443514 with the preamplifier's
       8/0.5 um pair on the top plates (4 um2 of gate, as the StrongARM's pair had).
   * - DS-1
     - Wake rows claimed without their running clock; no input source impedance given.
     - low
     - Stated: CLK runs from RST_N's release; converter figures use 1 kohm sources.
     - doc/datasheet.md; wake_20p, wake_10n about text. Documents only: no run.
