Design review table
===================

The project's one review table: every finding of the plan's review (DR-1 .. DR-14), of the second
review of the plan (R2-1 .. R2-3), of the review of the first landed circuit (R-1 .. R-6) and of the
review of the plan's Revision 2 (RV2-1 .. RV2-5). Each row gives the failing case, its severity, the
fix (or the reason there is none yet) and the test, row or run that covers it, with its status.
"Shown" means that the named run printed the figure at the named corner(s); figures are schematic
(nothing is drawn or extracted yet). Runs named "sign-off run" are the whole `.ci/run` on a fresh
clone that README.md names; "signoff sim" runs are single benches at one corner.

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
       STATUS-DR1
   * - DR-2
     - Bit-cycle window undefined: a rising-edge-only controller leaves 60 ns to settle.
     - high
     - Decision captured and DAC moved on the strobe cycle's falling edge; Revision 2's schedule
       gives the five largest moves 2.5 cycles (rtl/TIMING.md).
     - conv8.ref_err_lsb (locked row ref_recovery) at every corner; tests/test_rtl.py. STATUS-DR2
   * - DR-3
     - End of sampling split between sar_phases and sar_ctrl with nothing ordering them.
     - high
     - PHI_TOP fall, PHI_IN fall, PHI_CM rise from one kit-cell chain in sar_phases; first DAC move
       2.5 cycles later.
     - phases bench, own rows phases_order and phases_first_dac at every corner. STATUS-DR3
   * - DR-4
     - Tracking distortion from the TG's Ron(V) near Nyquist, seen by no row.
     - medium
     - Budget Ctot x dRon(V) <= 1 ns at every corner.
     - sampler_ron bench, own row at every corner. STATUS-DR4
   * - DR-5
     - Dead band of minimum-length TGs, CM switch and comparator at ss_cold.
     - high
     - Lengths from the kit's reverse short-channel effect (make size prints the switch-length check);
       comparator common mode from the rails (Revision 2).
     - sampler_ron and conv_codes at ss_cold; cmp_decision at every corner; crossings
       (doc/crossings.md). STATUS-DR5
   * - DR-6
     - Top-plate switch leakage during the conversion at 105 C.
     - medium
     - Small top-plate switch; VCMT chosen so that plates stay inside the rails (Revision 2).
     - conv_codes at ff_hot; the full-scale bench at ff_hot and at fast, 105 C, 1.08 V. STATUS-DR6
   * - DR-7
     - Power-up and slews: the Cbat/MR node self-biased, off its bias for ms after a large slew.
     - high
     - MR shorted while RST_N is low; Revision 2's v1 clamp and Cbat refresh while the converter
       tracks.
     - buf_step prints M10's gate against its replica and the supply current after the steps (own
       row on iq_change_pct); wake bench (own rows). STATUS-DR7
   * - DR-8
     - Test route switched on with the probe at another voltage pulls VREF and VCM.
     - medium
     - 2 Mohm rppd in the ATEST_CM route; the route's recovery measured.
     - tmode (locked test_mode); tmode recovery bench (own row). STATUS-DR8
   * - DR-9
     - The TEST_CONV input sits on the 767/768 edge.
     - low
     - Expected result is the window 764-771.
     - tconv, own row tconv_window at every corner. STATUS-DR9
   * - DR-10
     - Buffer offset: mirror mismatch times Gmb/Gm1.
     - high
     - Offset sum as a constraint; Gmb/Gm1 about 2, M7/M8 in weak inversion, 100 um2 mirror.
     - buf_offset, 30 fixed-seed samples at tt (locked buf_offset_sigma). STATUS-DR10
   * - DR-11
     - Minimum phase margin and the recovery budget.
     - high
     - (11) evaluated on the drawn circuit by make size; Revision 2's decay-rate budget at 20 pF.
     - buf_pm rows at every corner; make size's prediction beside buf_loop; make buf-sweep
       (doc/buf_pm_vs_load.md). STATUS-DR11
   * - DR-12
     - The power row cannot see the logic while it runs in d_cosim.
     - medium
     - conv8 at tt with 20 pF has the synthesised logic on kit-cell transistors.
     - conv8.power_uw (locked power row) with its split. STATUS-DR12
   * - DR-13
     - CI time: converter runs with no time line.
     - medium
     - Logic view chosen per run (RTL in d_cosim except the power run); short converter decks.
     - every bench prints wall_s; README's run times. STATUS-DR13
   * - DR-14
     - Class-AB headroom budgeted at 0.8 V, not at the step's 0.9 V top.
     - medium
     - Headroom at VOUT = 0.9 V, 1.08 V, ss_cold; class-AB peak current in both directions.
     - buf_step at ss_cold with 10 nF (locked buf_settle_10n). STATUS-DR14
   * - R2-1
     - The buffer had no feedback port, so a loop probe could only sit outside the loop.
     - high
     - sar_refbuf has INN; the top ties it to OUT; buf_loop breaks that tie with Tian's injection.
     - buf_loop. Fixed.
   * - R2-2
     - No sign-off configuration of kind analog for the drawn buffer.
     - high
     - signoff/sar_refbuf.toml of kind analog comes with the layout.
     - Not built yet (signoff/pending: analog_config).
   * - R2-3
     - Top-plate leakage is worst at fast devices, 105 C and 1.08 V with the common mode at its ends.
     - medium
     - VCM held against leakage and VCMT inside the rails (Revision 2).
     - The full-scale bench at 0.3 and 0.5 V common mode, at every corner and at fast, 105 C,
       1.08 V (own rows). STATUS-R23
   * - R-1
     - 10 nF falling step leaves the class-AB battery discharged: VREF 20.6 mV off after 80 us.
     - high
     - v1 clamp below MR's conduction; Cbat refresh while tracking; class-AB peak current.
     - buf_settle_10n at every corner; own row on iq_change_pct; buf_step's ng10 - nb3 figures.
       STATUS-R1
   * - R-2
     - VREF does not recover within the bit cycle at 20 pF (ref_err_lsb 1.37 tt, 2.68 ss_cold).
     - high
     - 2.5-cycle windows for EN8..EN4; decay-rate budget; buffer speed.
     - ref_recovery (conv8.ref_err_lsb) at every corner; buf_kick at every corner. STATUS-R2
   * - R-3
     - make size described another buffer than the one simulated.
     - high
     - make size reads the netlist and an .op per corner, and prints its prediction beside
       buf_loop.
     - make size in CI; make buf-sweep (14 loads, three corners, doc/buf_pm_vs_load.png);
       tests/test_drawn.py and tests/test_sizing.py. STATUS-R3
   * - R-4
     - VCM sags under leakage at 105 C; top plates above the supply at full scale.
     - high
     - VCM and VCMT held within 2 mV; VCMT inside the rails; self-test not sampling a sagging node.
     - Full-scale bench (own rows), tconv_window at every corner. STATUS-R4
   * - R-5
     - Buffer systematic offset drifts at -40 C (-1.91 mV at ss_cold).
     - medium
     - M9/M7 density match over temperature.
     - buf_sys_offset at every corner. STATUS-R5
   * - R-6
     - Two document folders and two review tables.
     - low
     - One folder, doc/, and this table.
     - The folder. Fixed.
   * - RV2-1
     - A fixed v1 rise cannot bound MR's conduction on a large falling step.
     - high
     - Clamp on v1 referenced to a replica; Cbat refresh while tracking.
     - buf_step's ng10 - nb3 figures and iq_change_pct row; buf_settle_10n. STATUS-RV21
   * - RV2-2
     - A 10 nF bandwidth of 0.15 MHz is out of reach within the stability budget.
     - high
     - Target dropped; the 10 nF step rides on the class-AB peak current and a linear tail.
     - make size prints the bandwidth identity at each corner; buf_settle_10n. STATUS-RV22
   * - RV2-3
     - PM alone does not set the 20 pF residue at the strobe.
     - medium
     - Decay-rate budget sigma >= 22 Mrad/s at ss_cold.
     - make size prints sigma at each corner; buf_kick; ref_recovery. STATUS-RV23
   * - RV2-4
     - The CDAC's GND switches cannot ground VSN for the self-test.
     - medium
     - The sampler's own VSN switch, never through EN/DP.
     - tconv at every corner. STATUS-RV24
   * - RV2-5
     - The power lines exceeded the 175 uW budget.
     - low
     - Buffer <= 90 uA with its bias branches; replica scaled 1:4.
     - make size prints the buffer's supply current at each corner; conv8.power_uw. STATUS-RV25
