# Design failures met, with cause and fix

Each entry: what did not work, why, and what was done. Figures are from schematic simulations
(`signoff sim signoff/sar_adc.toml BENCH --corner C`) unless said otherwise. Open ones say so.

## Reference buffer (sar_refbuf) and bias (sar_bias)

1. **Wide PMOS fingers carried no current.** M10 as one 30 um finger gave 0.5 uA where 5 um fingers gave
   3 uA at the same Vsg: the kit's PMOS model loses its current above about 12-15 um a finger, and the
   NMOS current per um grows with finger width (x3 from 2 to 40 um). Fix: every wide device is repeated
   ng=1 fingers, and ratioed devices use the same finger width.
2. **M10's gate drifted off its bias through gate leakage.** The kit models gate tunnelling: 1.2 pA
   (ss_cold) to 48 pA (ff_hot) into M10's gate; with a lone diode-connected MR the DC state put M10's gate
   100-340 mV above Mb3's, M10 nearly off, VREF 56 mV low at ss_cold. Fix: Mb3 is a full replica of M10,
   diode-connected through a replica MRb with its own reset switch; the two gates agree within 5 mV at
   every corner.
3. **ngspice's default gmin faked that failure at ss_cold** (1 pA/V to ground decides a node held by pA):
   M10 at 125 uA, VREF -111 mV. Fix: every deck with the buffer runs with gmin = 1e-15 (set for the whole
   configuration in signoff/sar_adc.toml, [spice] options).
4. **First sizing unstable at 20 pF** (Gm1 105 uS, Gmb 100 uS, GmbRb 3.5, Cb 0.9 pF, 12 uA output stage:
   PM -39 deg, GM -12 dB at tt, good at 100 pF-10 nF): the left-half-plane zero 2Gmb/((GmbRb+1)Cb) sat
   near the GBW and the local loop's unity gain on the multiplier's own poles. Fix: Gmb/Gm1 about 2 with a
   100 um2 mirror, GmbRb about 5, a 1.5 pF MIM on v1 (the remedy named in the reference document, Section
   II-B), 5 uA output stage.
5. **Cascode bias too weak**: Mb6 1/2 um left M3/M4 0.11 V and in triode (10.7 uA instead of 17). Fix: Mb6
   0.5/4 um; M3 has 0.21-0.43 V over the corners.
6. **10 nF step settling (buf_settle_10n).** On the falling 0.9 -> 0.7 V step at 10 nF the first
   stage drives v1 up to sink the slew current; M10's gate follows through Cbat above VDD, MR and the
   reset switch discharge Cbat, and afterwards M10 sits 0.1-0.2 V over-driven and VREF 15-20 mV off for
   more than 80 us (DR-7). At ff_hot the rising step is short of drive too: M10's gate can fall only by
   v1's idle level (0.16 V). Attempts recorded (MR 4/0.3 um; MR 0.3/2 um; wider M9 and more output
   current; a PMOS clamp on v1 with Cbat 3 pF; two MR in series; a falling-step boost mirrored from the
   clamp): the best closed 10 nF at all three corners (6.1/8.3, 4.1/6.6, 16.1/12.0 us) but broke the 20 pF
   loop at ff_hot (PM -21.8 deg); others closed tt and ss_cold only. The cell kept is the first cut (all
   other rows met); the row stays pending with 80 us (not settled in the 80 us window). What is left is
   structural: a slew boost on both sides that is off at rest, or a level shift for M10's drive.
   Closed by entry 36: with the flying-capacitor refresh and the TRK train of the macro in buf_step,
   10 nF settles in 9.5/8.2/14.0 us (tt/ss_cold/ff_hot).
7. **A weak or stacked MR leaves the DC state ambiguous at -40 C**: two 4/0.3 um in series, or one
   0.15/10 um, cannot carry the replica's gate leakage; the loop bench's operating point landed with nb3 at
   0.08-0.38 V and VREF at 0.93 V. Fix so far: MR stays 4/0.3 um; a weaker MR needs a bias that does not
   rest on pA leakage.

27. **v1 clamp and larger class-AB stage for the 10 nF step (R-1, Revision 2 (a)).** Three attempts,
   each on the cell with the Cbat refresh, figures from buf_step at cref=10n and buf_loop (schematic):
   (1) M9 25 x 5/2 um, M10 24 x 5/0.3 (1:4 replica, Mb3 6 fingers at 5 units), Cbat 3 pF, NMOS diode clamp
   2/2 um on v1 with a matched one on vb: 10 nF settles in 8.3 us at tt (iq +11 %), but the 20 pF loop
   is unstable (PM -13 deg, UGF 17.7 MHz): GmL x5 puts the local loop's unity gain on the multiplier's
   poles (reference document, eq. (3): the lightest load grows with GmL). (2) Output stage halved (M9 14,
   M10 12 fingers), Cp1 3-4.5 pF, Rb 20-25 kohm: 20 pF GM 9.5-13 dB but PM 29-37 deg at 100 pF-1 nF at
   ss_cold (eq. (11): Cp1 up, PM_min down); the NMOS diode clamp's Delta v1 grows with temperature (n
   UT ln of a density ratio) while MR's loss grows with the hot gate leakage, so ff_hot lost 30-70 mV of
   Cbat (iq +22-62 %); a diode clamp also loads v1 (A1 ~ 2.5 at ff_hot), so each uA of shifted
   output current moves VREF. (3) PMOS diode clamp (v1 to VSS, 3-4 x 5/0.3 um, CTAT like MR), Cbat 5.8
   pF, weaker MR (1/0.3 or 0.3/2 um a finger), A1 set by 52 kohm from v1 to a V_GS7 replica: 10 nF in
   12-15 us at tt and ss_cold, 19.7 us at ff_hot in one variant, loop PM 42-75 deg and 20 pF GM 12.3-15.8
   dB at tt and ff_hot; but the DC state at ss_cold is not defined: with the pA currents of -40 C the
   operating point of buf_loop and buf_sysoff put nb3 0.10-0.27 V below nb3g and M10's gate 45-100 mV
   off (sys_offset 60-86 mV, loop results that change with a 1-finger edit), the 1:4 replica (MR as four
   fingers) alone does the same (ss_cold 10 nF PM 46 deg, sys_offset within limits but GM 9.5 dB at 100
   pF), and the weak MR reverse leak (nb3 above ng10) pumps Cbat on the rising step at ff_hot when MR is
   4/0.3 (rise 47-51 us). Kept: the first cut with the Cbat refresh only (entry 6's figures); the row
   stays pending. What is left: a DC definition of ng10 and nb3g that does not rest on pA at -40 C (the
   refresh defines it in the converter, not in a DC bench), then the clamp of attempt (3).
   Closed by entry 36 (no clamp: the refresh restores what MR takes).
28. **buf_kick reproduces the 20 pF recovery miss**: MSB move with the CDAC's switches at 20 pF, schematic
   (signoff sim buf_kick): kick -6.5/-6.7/-6.4 LSB, 156 ns later +0.31/+1.75/+0.04 LSB, 94 ns later
   +1.27/+2.13/+0.13 LSB (tt/ss_cold/ff_hot); the budget is 0.3 LSB. The 20 pF loop has UGF 3.5/2.3/4.2
   MHz at PM 75/60/79 deg (buf_loop): at ss_cold the decay rate is short of Revision 2's 22 Mrad/s
   (GBW 4.6 MHz at PM 60 deg). Open; no circuit change was tried for it in this round.
34. **The 20 pF recovery and the 100 pF margin pull Cb opposite ways** (R-2, Revision 2 (d)). Entry 28's
   cure was speed: IBIAS doubled (sar_bias Rs 140 -> 85 um), M7/M8 10 -> 4 fingers and M9 4 -> 2 (Gmb/Gm1
   2 -> 1.5, the mirror's density kept), Rb 25 -> 12.8 kohm, the MIM on v1 1.5 -> 0.6 pF (Cp1 31.6 -> 20
   um): buf_kick after 156 ns -0.001/-0.04/-0.002 LSB (tt/ss_cold/ff_hot), but with Cb 0.9 pF the 100 pF
   margin at ss_cold fell to 40.4 deg (limit 40). Attempts, buf_loop schematic: Cp1 19 um: PM(100p,
   ss_cold) 41.8 deg, GM(20p, ff_hot) 11.06 dB; Cb 28 um (1.18 pF): 46.0 deg but 9.87 dB (GM limit 10);
   Cb 26 um (1.02 pF): 42.5 deg, 11.37 dB, but over the specification's sub-picofarad Cb; Cb 25 um
   with Rb 13.3 kohm: 42.1 deg, 11.24 dB; Cb 25 um: 41.0 deg, 11.62 dB. Kept: Cb 25.5 um (0.98 pF at
   tt). Cause: the lightest load's local-loop margin (reference document, eq. (3)) falls with
   (GmbRb - 1) Cb, while the mid-load minimum (eq. (10)-(11)) rises with it; nothing in between is free.
35. **make size's PM curve read 15 deg low at 68-100 pF** (tt: 33.0 deg predicted at 68 pF, 47.6
   simulated; ss_cold 27.7 against 43.4): the reference document's (5) and (8) are asymptotes for
   loop gains above and below 1 and meet at LG = 1, which is where the drawn buffer's minimum lies. Fix:
   sizing/loop.py solves the drawn circuit's five nodal equations (vb, g, v1, ng10, OUT) with the .op
   figures; its lowest PM is within 1.1 deg of buf_loop at every corner (make size). Its 20 pF gain
   margin reads 4-5 dB high: the cascode nodes and M9/M10's gate-drain paths are not in it, so GM is
   taken from buf_loop only.
36. **The Cbat refresh held M10 at its quiescent current through a long slew** (wake, 10 nF: VREF at
   0.38 V (1 us ramp) and 0.73 V (100 us ramp) 300 us after power-up at tt; buf_step with the TRK
   train gave 23 us at 10 nF). The refresh shorted M10's gate to nb3 while TRK was high, which sets
   Cbat to nb3 - v1 with v1 wherever the slew had put it (at its floor), so after each tracking phase
   M10 had no drive left. Fix: a flying capacitor (Cfly) charged between the replica's gate and vq, a
   diode at M9's finger current, while TRK is high and put across Cbat while TRK is low: Cbat goes
   to nb3g - vq whatever v1 does. Tried on the way (wake and buf_step, schematic): Cfly 0.5 pF with
   0.5/1 um switches: 10 nF step 23.4/18.5/25.2 us (tt/ss_cold/ff_hot); 1 pF: 13.7/12.1/15.7 us, but
   12 us to converge after a fast power-up with 20 pF at ss_cold (the 0.5/1 um TGs at nb3g near 0.6
   V do not charge 2 pF in 250 ns); 2 pF with 2/4 um switches: 6.4 us there, but a 1 mV VREF glitch
   at every TRK edge with 20 pF (tt, ff_hot) and, through the switches' leakage to nb3, the TRK-low
   .op moved M10's gate 20 mV (buf_sysoff +1.92 mV at tt, GM 10.6 dB at 20 pF). Kept: 2 pF, 1/2 um
   TGs, the top switch on nb3g (its leakage then pulls M10's gate toward the replica's). The wake
   bench met two faults of its own on the way: its supply-current band caught the TRK inverter's
   30 uA spike at every tracking edge (now the mean over each 2 us conversion period), and its final
   values were the TRK-low operating point, which the refresh no longer reaches in operation (now
   the periodic steady state: 30 conversions of the TRK train from that point). Open side effect:
   with TRK held high and RST_N high (clock stopped while tracking) Cbat floats and at ss_cold the
   .op puts M10's gate 72 mV above nb3 and VREF at 0.25 V (buf_loop --at trk=1 finds no unity
   crossing); the reset or a running clock defines the state.

## Comparator (sar_comp) and sizing

8. **Comparator decided OUTP = 1 on every strobe**, also at -0.8 mV: the NAND SR latch driven straight from
   the StrongARM outputs loads them unequally (stack position and the other input's level depend on the
   latch state); with 0.11 ns of integration that outweighed 0.8 mV. Fix: two inverters a side between
   the StrongARM and the latch; both decisions right at tt, ss_cold and ff_hot.
9. **First noise estimate 3.4 mV**: .noise at ngspice's operating point with CLKC high found the latch's
   metastable point (input pair in triode), not the integration phase. Fix: the bench holds the inner
   nets at the integration-phase point with bench sources; estimate 0.26 mV at tt.
10. **make size with the reference document's own point** (GmbRb 3.79) gave Gmb/Gm1 = 3.1, over DR-10's 2.
    Fix: the tool keeps PM_overall 65 deg and moves GmbRb up (chosen 5.5, Gmb/Gm1 1.38).
11. **Open in make size:** with GmL set for 10 nF, omega_mu at 20 pF sits above the complex pole pair, so
    (2) gives no local-loop margin there and (3) puts the lightest load with 45 deg at 72-138 pF. The
    transistor buffer gets its 20 pF margin from the extra 1.5 pF on v1 (failure 4), which the tool's
    equations do not carry yet.

## Logic (sar_ctrl) and phases (sar_phases)

12. **Falling-edge flops each got their own clock inverter** (20 sg13g2_inv_1 on CLK). Fix: opt_merge after
    dfflibmap; 144 cells instead of 157.
13. **An adc_bridge with an unknown band double-clocks the RTL** (0 -> X -> 1 is two edges). Fix: in_low =
    in_high = VDD/2 on every input bridge of the d_cosim view.
14. **OUTP dangled in the gate netlist**, so the comparator's two outputs saw different loads. Fix: the
    decision is OUTN and not OUTP; both outputs drive one gate each.
15. **Inner net merged with a port in the SPICE view**: ngspice names are case-blind, so `rst_n` (the
    synchroniser's net) and the port `RST_N` were one node. Fix: rtl/gates2spice.py prefixes inner nets
    and refuses names that differ only in case.
16. **phases bench operating point failed at ss_cold** with the full supply at t = 0 (kit cells and the
    d_cosim bridges). Fix: that bench ramps VDD from 0 V in 50 ns with RST_N low.
17. **phases bench took 10 minutes** with the step capped at 20 ps. Fix: 0.5 ns print step; crossings are
    interpolated (same gaps within 1 ps against a 0.1 ns step at ff_hot).

## Converter (sar_cdac, sar_sampler, top, converter benches)

18. **CDAC bits on VREF while EN was 0.** The first driver chain had an odd number of inverters, so the
    "delayed EN" was EN's complement: every bit sat on VREF/VSS during tracking. Found by a DAC check
    (sample +0.5 V, switch the MSB: XP - XN went -0.77 V instead of -0.48 V). Fix: the chain is now named
    by polarity (e1..e5) and break-before-make counted in gate delays both ways (CM opens at 3, REF/GND close
    at 5/6; REF/GND open at 5/6, CM closes at 9). After the fix the MSB step is 0.386 V = VREF/2 x 0.964.
19. **Converter operating point with the d_cosim view did not converge** (gmin and source stepping both
    failed, also with the comparator's outputs cut from the logic and with unknown bridge outputs at 0):
    the bridges' fixed output levels do not follow source stepping. With the synthesised netlist on kit
    cells in its place, source stepping converges (about 1 minute at tt). Fix: the top instantiates the
    synthesised netlist (sar_ctrl_gates), so every converter run has its logic on transistors (DR-12);
    d_cosim remains the logic's view in the phases bench. (Replaced by entry 26: the bench chooses the view.)
20. **Converter runs far too slow**: the first conv8 (unit capacitors as 1024 instances, reltol 1e-4) reached
    2.26 us in 12 minutes and stopped there with "timestep too small" at CLK. Per Newton iteration about
    21 ms, most of it the PSP evaluation of the logic's 41 flip-flops. Partial fix: each bit's capacitor is
    one kit instance with m = 2^k (electrically the same, 1004 fewer nodes; unit mismatch is the model's),
    reltol 1e-3 in the converter decks; tmode and tconv convert once per setting. DR-13's 10 minutes a run
    is not met (see signoff/pending).
21. **wall_s read 0.02 s for minutes-long runs**: ngspice expands backquotes when it reads the .control
    block. Fix: benches/wall.sh start/stop through `shell`.
22. **Converter transient stalled at clock edges** ("timestep too small ... trouble with node clk"):
    conv8 at 1.57 us with gear, gmin 1e-15, reltol 1e-3. Changing the simulator's options only moved the
    stall: trapezoidal integration stopped tconv at 41.9 ns and conv8 at 2.07 us; gmin 1e-12 at 2.35 us,
    cshunt 1e-15 at 1.07 us, rshunt 1e12 at 2.14 us, itl4 = 100 at the same 1.57 us, 2 ns clock edges at
    0.57 us. A deck of five kit flip-flops (sg13g2_dfrbpq_1) in a ring, clocked by a 1 ns linear ramp
    through 50 ohm, reproduces it within 5.5 us; it also stalls there with reltol 1e-4, KLU, tmax 0.1 ns
    or trtol 1. The Newton iteration fails at every node at once (the node named is only the first free
    node); the root cause inside the model or the simulator was not found. The same ring runs 640 edges
    with 0.1 or 0.2 ns linear edges, with backward Euler (maxord 1), or with a 1 ns edge made by an RC
    (0.1 ns source, 50 ohm, 10 pF). Two design faults showed up on the way: the synthesised netlist drove
    the falling-edge half of the flip-flops from one inv_1 (slow clock edge, large skew), and the CLK pin
    fed 20 flip-flops directly. Fix: the synthesis makes the shared clock inverter an inv_8 (a stand-in
    for the flow's clock tree); the top has a clock input buffer (sg13g2_buf_8); the converter bench
    drives CLK as an RC edge (0.1 ns generator, 50 ohm, 10 pF; about 1.1 ns 10-90 %); the decks keep
    gear integration with reltol 1e-3. **Not fixed at ff_hot**: in the sign-off run (commit ba6c924) the
    tt and ss_cold converter runs ran through, but at ff_hot conv8 stopped at 7.85 us (20 pF) and
    3.10 us (10 nF) and tconv at 1.76 us, each at a clock edge. Attempts after that run, on tconv at
    ff_hot: 0.2 ns linear clock edges into 1 pF run through, and so does backward Euler (maxord 1) with
    the bench as committed; both read 747, outside 764-771. So the stall is still open, and behind it
    ff_hot has a real error of about -20 LSB at +VREF/2 whose cause is not found yet (top-plate leakage
    at 105 C, DR-6, is the first suspect).
    Since entry 26 only conv8 at tt with 20 pF runs the logic's flip-flops as transistors; the ff_hot
    converter runs have the RTL view and run through (schematic, sign-off runs of 41b51ce and 2f0f133
    at ff_hot: conv8 max_err_lsb 1 with 20 pF and 10 nF, tmode dcode_lsb 0, tconv 747). The stall of kit flip-flops at clock edges at ff_hot
    itself is not solved.
23. **conv8 missed by 5 LSB at the lowest level** (code 46 against 51 in the first two-conversion run,
    and tconv read 770 where 767/768 is expected). The comparator decided wrongly on residues of a few
    millivolts: when CLKC rose, the tail pulled TAIL down within 0.2 ns and the input pair's gate
    capacitance kicked both top plates down by about 18 mV, but the N side 11 mV more than the P side.
    The kick is common-mode; it became differential because the CDAC bottom plates were held through
    unequal switches: the REF PMOS (4 um at 0.8 V of drive, 1.25 kohm) against the GND NMOS (2 um,
    333 ohm), so the side with its bits on VREF followed the kick less. The error's sign follows the code
    (negative in the lower half, positive in the upper), which reads as a gain error. Found by writing
    XP - XN at each strobe from a one-conversion run. Fix: the REF switches are 3.5 times wider (MSB 14 um,
    368 ohm) and the comparator's tail switch is 1 um instead of 4 um, so TAIL falls over about 0.5 ns;
    the differential kick at the strobe is now 0.3-0.5 mV and the same conversion reads 50 (ideal 51).
    In that converter run the decision takes 0.65 ns instead of 0.41 ns; the cmp_noise bench at 0.5 LSB
    reads 0.77 ns at tt (schematic, signoff sim cmp_noise --corner tt).
24. **tmode printed no dcode_lsb**: the deck kept the route-off code in a vector, and ngspice's second
    transient opens a new plot in which that vector does not exist. Fix: the code is kept in a
    control-language variable (set) across the two transients.
25. **conv8's figures were voided in the sign-off run**: `echo "code0 = $&codes[0]"` is an ngspice
    error ($& takes a vector's name, not an element), and any ngspice error voids a run, so conv_tt had
    no value although the same run printed max_err_lsb = 1. Fix: code0 and code7 are vectors of their own
    before the echo.
26. **CI did not finish within its 7,200 s**: every converter run had the logic on kit-cell transistors
    (entry 19), conv8 took 98 minutes at tt under the sign-off's eight parallel runs, ss_cold runs
    exceeded their time-outs and ff_hot runs stalled at clock edges (entry 22). ngspice's own counts
    (rusage), schematic, one thread, alone on the machine, from the conv8 deck that the sign-off run of
    ba6c924 wrote for tt and 20 pF, stopped at 2.2 us (one conversion): logic on transistors with Sparse 1.3,
    421 s (9,213 equations, 21,047 iterations, 272 s device evaluation, 102 s factoring); the same
    with KLU, 256 s (217 s device evaluation, 15 s factoring); the RTL view in d_cosim with Sparse 1.3,
    164 s (3,046 equations, 30,505 iterations, 4.1 ms device evaluation an iteration against 10.4 ms).
    Fix: the top instantiates the block by name (sar_ctrl) and the bench chooses the view
    (benches/inc/sar_ctrl_view.sp): the kit-cell transistors with KLU only in conv8 at the typical
    corner with 20 pF, the run the power row judges (DR-12); the RTL in d_cosim with Sparse 1.3 in every
    other converter run. Three faults met on the way: (a) d_cosim gives its outputs' 0 default at the
    operating point, before it has run, so SMP was low (tracking off, top plates floating); KLU called
    the matrix singular (`signoff sim` conv8 at tt, 10 nF), Sparse converged there but not for tmode at
    tt. The RTL view's SMP output
    now goes through a NAND2 with RST_N (SMP = a_SMP | !RST_N, what the RTL's asynchronous reset
    already does), so the operating point is the reset state. (b) A second transient in one ngspice
    process reuses the finished Icarus run ("This VVP simulation has already run and can not be
    reused"; a second d_cosim instance in one process gives the same message), so tmode read code_on 0.
    tmode now converts twice in one transient: route on from the operating point, then off between
    the conversions. (c) .include and .subckt lines inside ngspice's .if are read either way, and
    .options are global: the view is one instance line inside .if, the solver an `option` line in the
    .control block (.csparam carries the view into it).

29. **The first wake deck called the reference ready 0.32 us after a fast power-up** (wake, tt, 20 pF)
    while it was 3.2 mV (2 LSB) off: it took the final value at the end of its own 40 us window, where
    VREF had settled on a wrong level. Fix: the final values are the operating point with every
    source at its final value (RST_N high, TRK low); a ramp whose end lies outside the band reports
    the window (not ready within the run). Checked against a known answer: an RC step (tau 1 us,
    0 to 0.8 V) gives the last exit from the 0.78 mV band at 7.926 us against 7.933 us computed
    (one 20 ns step early).
30. **The reference was not ready after power-up** (wake, tt, schematic, buffer as on this branch,
    RST_N released at the end of the ramp). 20 pF: the 100 us ramp ends at the operating point
    (ready at the release), but after the 1 us ramp VREF stays 3.2 mV high, M10's gate 31 mV below its
    replica's and the buffer's supply current 15.6 % above its operating-point value for the whole
    40 us window. 10 nF: after 300 us VREF has reached only 0.45 V (1 us ramp) and 0.57 V (100 us
    ramp): the 8 nC of the pin come at about 15 uA, M10 near its quiescent current instead of its
    class-AB peak. Both point at Cbat (DR-7, Revision 2 (b)): a charge taken while RST_N released
    the MR short before the bias and VREF had settled, restored by MR one way only, and during the
    long 10 nF slew M10's gate drive lost through MR. Not in the logic's hands; the buffer's Cbat
    refresh (TRK, driven in the bench as the macro drives it) and a start-up slew path are where
    the fix lies. Rows wake_20p (10 us) and wake_10n (100 us) fail at tt. Closed by entry 36: ready
    after 4.4/6.4/2.4 us with 20 pF and 30/14/43 us with 10 nF (tt/ss_cold/ff_hot).
31. **The converter's operating point failed at ss_cold once VCM and VCMT had their followers**
    (tconv, gmin and source stepping both failed). The cause inside the solver was not isolated; the
    two followers' loops were the only change. Fix: a .nodeset of VCM, VCMT and their string taps in
    benches/inc/adc_rig.sp (every converter deck); the transient starts from the solved point.
32. **Full-scale codes 4-5 LSB off at fast devices, 105 C** (conv_fs): the off CM switches (NMOS, gate at
    0 V) conducted 4.4 uA from VCM into N-side plates at -0.09 V (full scale at the 0.3 V common mode),
    which the input's 1 kohm source turns into the full-scale error. Fix: the CM
    switches narrowed to 1.5 um at the MSB (gen_cdac.py; 11 kohm at ss_cold, 20 tau in the CM phase):
    1.1 uA; VCM then comes from a follower (sar_cmbuf) that holds it against that current.
33. **The VCM follower rang, then was slow**: a 1 pF Miller capacitor on a 6 pF decap rang for a
    microsecond; 0.5 pF on 6 pF was still 4.8 mV off 125 ns after the plates' kick (the first strobe,
    conv_fs). Fix: 1 pF with a 12 pF decap: within 0.6 mV there at every corner (peak 7-8.5 mV at the
    kick). VCMT keeps 0.5 pF on 3 pF: a larger decap slows its load pole more than it lowers the kick.
37. **VCM 4.2 mV off at the second strobe** (conv_fs, tt: vcm_dev_mv 4.16, 4.40 at 1.08 V; codes exact).
    At the 0.5 V input common mode the plates' move to VCM (PHI_CM) kicks VCM by +20 mV (about
    0.24 pC into the 12 pF decap; -1 mV at 0.3 V), and each strobe by -2.6 mV. The follower of entry 33
    (10 uA output, sink 8/2 um, Miller 1 pF + 20 kohm) rang: its integrator (gm1/Cc, about 15 Mrad/s)
    was as fast as its output stage on the decap (gm_o/12 pF), so VCM crossed zero 110 ns after the
    kick, reached -5 mV 100 ns later and read -4.1 mV at the second strobe. Entry 33's runs had taken a
    0.09 pC kick and looked only at the first strobe. Fix (sar_cmbuf): 18 uA in the output (36 source
    units, +8 uA), the sink 7.5/0.5 um (near weak inversion: about twice the gm of 8/2 um at the same
    current; its width sets the systematic offset, +0.24/+0.57/-0.25 mV at tt/ss_cold/ff_hot), Miller
    2 pF with 100 kohm: at the kick's frequencies Cc makes the output stage a diode that takes the
    charge back in about 50 ns, and the slower integrator follows without undershoot. A larger decap
    (18-24 pF) or a smaller Cc made it worse (ringing); a faster integrator (2 uA tail) too. The
    converter's operating point then failed at ss_cold again (entry 31): the followers' stage-1 nodes
    were added to the .nodeset in benches/inc/adc_rig.sp. Block bench: benches/cmbuf_kick.sp.
38. **tmode_rec never printed a figure**: its first full run (tt, 12 conversions, 2,063 s) stopped after the
    transient at `let ncv = ncvp[0]` ("indexing a scalar": a .csparam is a scalar), and a two-conversion
    run after that fix read conversion 1's VREF 55 ns after DONE, at 2.1275 us, after the route had
    switched on at 2.1 us: the route-off reference was 0.051 V (pad at 0 V) or 1.099 V (pad at VDD).
    Fix: `let ncv = ncvp`; VREF read with the code, 20 ns after DONE (2.0925 us for conversion 1). The
    two-conversion run (--at nconv=2) is the quick check of the deck's arithmetic.
39. **The planted fault's patch no longer applied** after the buffer was resized (its context lines
    named the ten-finger mirror and Cb 24.4 um), so the fault check would have failed on a patch error,
    not on the fault. Fix: the patch regenerated on the current circuit; buf_loop on the patched copy at
    tt: PM -19.2 deg at 20 pF (spec:buf_pm missed, as the fault requires).
40. **VCM 6.1-6.6 mV low at fast devices, 105 C, and VCMT 5.6 mV off at ss_cold** (conv_fs with the
    followers of entry 37, schematic, signoff sim; vcm_dev_mv 6.15 ff_hot, 6.63 ff_hot at 1.08 V;
    vcmt_dev_mv 5.57 ss_cold, 2.93 tt at 1.08 V; codes within 4 LSB). Two causes. (a) VCM: at the
    0.3 V input common mode an input sits at -0.09 V; after PHI_IN fell its line (VSP or VSN) floated
    and the off input TG pulled it to -0.06 V, so the CDAC's off IN switches (gates at 0 V) conducted
    from every plate on VCM into it, a DC load of several uA through the whole conversion: VCM -6 mV
    from PHI_CM to the first decision, where the follower's slow integrator had not yet caught up. A
    switch grounding the lines during PHI_CM halved it (3.06 mV at ff_hot, 1.08 V): at Vgs = 0 the IN
    switches still drew about 1.8 uA from VCM. Fix (sar_sampler): during PHI_CM each line is held by an
    NMOS follower of VCMT from VDD (0.19-0.28 V over the corners, conv_fs cut at 2.7 us), so the
    IN switches' gates sit 0.19 V or more below their sources, and the input TG's leak towards an input below ground comes from VDD. (b) VCMT: at the
    start of tracking the top plates return with their bottoms on the new input; after the 0.2 V rise
    of the common mode that is +0.36 pC, and the VCMT follower (8 uA, 0.5 pF, 20 kohm) rang as VCM's
    had: -15 mV 150 ns later, -5.6 mV at the sampling instant. Fix (sar_cmbuf): entry 37's remedy,
    12 uA with a 5/0.5 um sink, 3 pF with 150 kohm (cmbuf_kick, which now carries the top plates:
    -5.55 mV before, -0.48 mV after, ss_cold). conv_fs after both fixes (signoff sim, ff_hot):
    vcm_dev_mv 1.24, 1.25 at 1.08 V; vcmt_dev_mv 0.82, 0.51. With (b) and the grounding switch of (a),
    tt and ss_cold: vcmt_dev_mv 0.63 and 1.37, vcm_dev_mv 0.81 and 1.15.
41. **Operating point NaN at ss_cold, and a transient stop, after the VCMT change** (sign-off run of
    911787f, schematic): tmode at ss_cold with the 1 nF pad gave no value (gmin and source stepping
    ended in NaN on every node), tconv failed the same way at the slow crossings (1.32 V, and best-case
    passives), and tmode_rec at tt with the pad at VDD stopped at 2.9475 us ("timestep too small",
    node xadc.xstr.n26). The old VCMT output stage converged, yet no single one of its four changes
    (source units, sink, Rz, Cc) restored convergence alone; nodesets from the block's own .op (at,
    tt, tm) and more gmin/source steps did not help. Fix (benches/inc/adc_rig.sp): `.options
    rshunt=1e12`, 1 Tohm from every node to ground, a simulator aid (1 pA per volt). The failing
    tmode deck's .op then converged, and tmode_rec (tt, pad at VDD) ran past 2.9475 us (cut at 3.3 us,
    VREF 0.8108 V at 3.2 us and recovering). Which node led the iteration to NaN was not found.
42. **Four buffer rows missed at the crossings** (make crossings on 563b200, schematic, doc/crossings.md):
    GM 8.2 dB at 20 pF (slow, -40 C, 1.32 V, worst-case passives), PM 37.8 deg at 100 pF (slow, -40 C,
    1.08 V, best-case passives), systematic offset 1.90 mV (slow, -40 C, 1.32 V), 10 nF settling 31.8 us
    (fast, 105 C, 1.08 V, best-case passives). The first two are the two ends of the Cb trade of entry
    34, which leaves 0.9 deg and 1.5 dB at the locked corners; the other two were not analysed. Not
    mended in this issue: each is listed on signoff/pending (crossing_*). The same crossings also showed
    the converter's operating point failing at slow devices, -40 C (tconv), fixed by entry 41.
43. **CI past its time** (fresh-clone `.ci/run` of 563b200, e38fbaa and 8905379: 2783, 2460 and 2505 s):
    conv8 at tt with 20 pF, the one run with the logic on kit-cell transistors (about 2,000 of its
    2,750 MOS), took 2731, 2415 and 2464 s of it, and no other run ends later. Rusage of its first
    2.2 us (tt, six such runs side by side): 90 % of the time is the devices' load, 21,271 Newton
    iterations over 5,706 time points with at most 1 ns a step and trtol 7. Maximum step 2/4/8 ns:
    19,144/18,382/18,222 iterations; trtol 10 with 4 ns: 17,030; trtol 14 (1 ns) changed the first
    code by 1 LSB, and with 2 ns stalled at 2.01 us; trapezoidal integration (4 ns): 14,528, but the
    code moved by 1 LSB and VDDD's current by 6 %; looser abstol/vntol: 3 % fewer. Fix
    (benches/conv8.sp, logic-on-transistors run only): at most 4 ns a step and trtol 10. The whole
    run (signoff sim, tt, 20 pF, alone on the machine): 2029 s; max_err_lsb 0, ref_err_lsb 0.385
    (0.383 before), power_uw 177.56 (177.61). The RTL-view runs keep 1 ns and trtol 7. In the
    fresh-clone CI of d804cf1 that run took 2121 s, but the CI took 2500 s: the sign-off starts its
    runs eight at a time in the order in which rows first name their benches, and tmode_rec's two
    25-minute runs, named by an own row after the wake rows, started 15 minutes in. Fix
    (signoff/sar_adc.toml): tmode_recovery first among the own rows; the fresh-clone CI of ec87b37
    took 2036 s (conv8 at tt 1914 s, tmode_rec's runs from 6 and 10 minutes, 1415 and 1424 s).
44. **DRC of the first drawn core** (layout/sar_refbuf.py, the kit's deck through `signoff run
    signoff/sar_refbuf.toml --only drc`): 28 pSD.b (the PMOS PCells draw their own pSD 0.18 um past the
    active area; 0.6 um between devices left 0.24 um, the rule is 0.31), 11 M2.b (Metal2 landings 0.31 um
    wide on the drain and source of a 0.13 um device left 0.20 um), 3 LU.a (P+ in the M10 row more
    than 20 um from an NWell tie), and MIM.e with TM1.b where a TopMetal1 tab met the MIM's own top
    plate (a 0.4 um notch, and TopMetal1 edges within 0.6 um of the MIM). Fix: 0.7 um between devices;
    Metal2 at the vias as wide as the 0.26 um verticals; well ties in the middle of both PMOS rows (A B A
    B A B | tie | B A B A B A in the M10 row, so both centroids stay on the tie); the top plate widened
    to 0.8 um past the MIM and the tab run along its edge. Later edits met M4.d (a 0.31 um Metal4 landing
    alone, 0.096 um2; drops are now at least 0.4 um long), Slt.c.M4 (a Metal4 shield over 30 um wide;
    now strips of at most 20 um) and M3.b (two 0.31 um via landings 0.07 um apart on a 0.30 um track left
    5 nm notches; tracks and trunks are now as wide as a landing, 0.31 um).
45. **LVS: three ports unmatched** (INP, INN, RST_N): a net with one track and a port got a trunk only
    one via long, and its pin label 0.2 um below the via sat on no metal, so Magic named the net
    after a position. Fix: every trunk at least 2 um long with its label on it. Also found by the own
    LU.b script (rules/own_rules.drc), not by the kit's deck: the middle fingers of the mirror row and
    of the input pair's row reached 20.7 um from the end ties (the kit marks an N+ area only when all
    of it is out of reach). Fix: a substrate tie in the middle of each, centroids kept on it. Later,
    with the MIMs over the rows: VSS and OUT shorted, since the two MIM columns' drop slots met at one x
    with 9 um between the columns (Cp1's VSS drop on Cb's OUT drop). Fix: 10.5 um, room for eight drops
    0.9 um apart. In the same round the script's own error (a shield with no VSS track to tie to) left
    the old GDS in place, because KLayout exits 0 on SystemExit; it now raises RuntimeError (exit 1).
46. **Phase margin lost to the wiring** (buf_loop on the extracted core, first layout: 40.2/36.9/41.6
    deg at 100 pF, tt/ss_cold/ff_hot, against 44.9/41.3/46.3 on the schematic with the same sizes):
    the first drawn core had 50-100 fF on v1, vb, g and ng10 (tracks 0.4 um apart and trunks 0.5 um apart,
    all to the block's top; 19 fF between v1 and vb, M8's gate and drain). Zeroing all wiring
    capacitance in the extracted deck gave back 41.9 deg at ss_cold 100 pF; v1 alone 1.9 deg, ng10
    1.25, vb 1.1. Fix: tracks 1.0 um and trunks 1.2 um apart, trunks only as long as their vias, the
    loop's high-impedance nets each between quiet ones (v1 to vb 1.5 fF), Metal4 shields on VSS under
    the MIMs' bottom plates (the v1, cfb and OUT plates over the rows), and Cp1 from 20 to 14.5 um a
    side, since v1's wiring to VSS now does part of its work (at 18 um the shielded core gave 37.7 deg at
    ss_cold 100 pF; 16: 39.7; 15: 40.7; 14: 41.7 deg with the 20 pF gain margin at ff_hot 11.1 dB; as
    built, 14.5 um: 41.1 deg and 11.4 dB in the sign-off run of 2e3c06d).
    The first layout also missed buf_settle_20p in buf_step (4.77 us at tt, 20 pF: entry 47).
47. **VREF kicked 2.1 mV at every TRK edge** (buf_step on the first extracted core, tt, 20 pF: 4.77 us
    against 1 us; ff_hot the same): the TRK and trkb tracks ran beside nb3 (9.4 fF), vq and cft, so each
    TRK fall moved M10's bias for 30 ns; the schematic's glitch was 1 mV. Fix: the logic lines (TRK,
    trkb, RST_N) first in each channel and behind a rail, away from the buffer's nets (trkb to nb3
    0.6 fF); buf_step 20 pF 0.11/0.21/0.14 us at tt/ss_cold/ff_hot.
48. **Cb over the mirror cost the 20 pF falling step at ff_hot** (buf_step on the extracted core, three
    MIM arrangements with Cb in the lower left, over the mirror row: 1.55, 1.55 and 1.54 us against
    1 us; with Cb at the upper right, 0.13 us). After a falling step MR takes charge off Cbat, M10's
    gate sits 12-15 mV low until the next refresh, and VREF sits 1.1 mV (Cb upper right) or 1.4 mV (Cb
    over the mirror) high; the TRK edge 1.5 us later adds its 0.5-0.7 mV kick and crosses the 2 mV band.
    Which coupling makes the difference was not found. Kept: Cb at the upper right (its g plate reaches
    the mirror through its trunk: 39 fF on g, as with Cb over the mirror), Cfly over the mirror.
    The same tries showed the logic lines' trunks under Cfly's bottom plate (cfb) kicking VREF at each
    TRK edge (wake's 20 pF ready time 38.4 us at every corner): their trunks now stand left of the rows,
    where no MIM lies, and the script refuses a logic trunk under any plate that is not VSS.
49. **make size stopped the CI** (fresh-clone `.ci/run` of 19b474a, exit 2 before the tests): make size
    runs buf_loop on the schematic beside its nodal prediction, and `signoff sim` exits 1 when a row
    misses; without the drawn wiring on v1 and with Cp1 at 14.5 um, the schematic's 20 pF gain margin
    is 8.5 dB at tt (8.1 at ff_hot). Fix (sizing/size.py): a missed row's exit is read as figures (each
    run's log must still print its margins), and make size prints buf_loop on the extracted core beside
    the schematic's; `make buf-sweep` simulates the extracted core.

## Model, logic bench and flow (model/, rtl/logic_bench.py, flow/)

50. **The model's reference charge was short by a fifth** (tests/test_model.py, hand-solved MSB step at
    +-0.1 V: 0.096 pC against 0.1207 pC). The first sar.py counted only the charge that VREF holds on its
    groups after a step less what it held before, so the moving group's own bottom-plate charge before
    the step, C (VCM - X), which VCM had supplied, went missing. Fix: the step's charge is the change of
    C (B - X) of every group on VREF after the step, the moving group's taken from its VCM state, plus its
    strap charged from VCM to VREF (model/cdac.py's header gives the equation).
51. **The first control block of the model's ref_kick deck read nothing** (ngspice: "vector ntw is not
    available"): it read bench constants as node voltages (v(ntw)) before any analysis had run. Fix: the
    constants are .csparam vectors, which the control block sees before and after the transient.
52. **A post script's SIGNOFF_HEADER names a file that is not there** (conv8's run folder: the header is
    inline in run.sp; the file exists for command benches only). Fix: model/spice.py takes the header from
    the run's own run.sp (the lines before `.include cells.spice`) when the named file is absent, and fails
    when neither exists.
53. **False failures in the logic bench under Icarus** (the first version of tests/rtl/tb_sar_ctrl.sv's
    comparator model): inside an `always` block, `if ($isunknown({EN, DP})) d = 1'bx; else ...` set d to X
    from the second call on although EN and DP were known, and whether it happened depended on unrelated
    code. Fix: the benches test for unknown bits with a reduction XOR (`^{EN, DP} === 1'bx`); the
    planted fault's counts were taken again after the fix (916 failed checks a view).
54. **The flow timed against the platform's older Liberty** (flow/config.mk, first runs): the ORFS
    platform's own copies (rev 0.1.3) differ from the kit's (rev 0.1.4) in pin capacitances and cell
    footprint names, and the flow uses them unless told. Fix: SLOW_LIB_FILES, FAST_LIB_FILES and LIB_FILES
    name the kit's libs.ref files. The first timing script also stopped on OpenSTA's refusal to redirect
    report_units with `>>` (STA-0564): flow/sta.tcl uses sta::redirect_string_begin/end.
55. **One segment of the transistor sine stopped with "timestep too small"** (make sine-tt, segment 6, at
    15.70 us, in its last conversion's strobe of bit 2, input near the negative full scale: VINP 24 mV,
    1 ns largest step). After the transient stopped, the control block still printed a code for the
    eighth conversion: the measurement of DONE's eighth edge had failed and kept the seventh's value
    (code_7 = 995 for an ideal 31); the sign-off voids a run with an ngspice error, so the runner failed
    the segment. Fix: conv_sine.sp takes its largest step as a parameter (tmax, 1 ns), and
    benches/conv_sine.py --rerun 6 --at tmax=0.5n ran the segment again (exit 0; its eight codes within 1 code of the
    model's for the same samples, as the other segments'). The runner also read the
    codes from signoff sim's one-line summary, which cuts long lists short ("... and 5 more"): it now
    reads the run's own run.log.
56. **The model's tracking lag left out the top-plate switch** (make sine-tt against model_sine: the
    transistor samples trailed by 5.7 ns of tracking lag, the model's by 3.1 ns). The array's current
    C dv/dt returns to VCMT through the top-plate switch, so the top plate is Rtop Cx dv/dt off VCMT when
    PHI_TOP opens. Fix: hold.sp measures Rtop (2.15 kohm at tt) and model/sampler.py adds Rtop Cx to the
    lag. A constant lag is a phase: the model's 4096-point SNDR does not move with it, but the 64-point
    record's codes now match the transistors' sample by sample within 1 code.

## The buffer in every pin state, its margins, the common-mode followers' currents (Revision 3)

57. **A short hold path read the loop optimistic** (buf_loop in the hold state on the schematic, tt;
    explore runs with Mh's size as a parameter): with Mh 0.3/4 um (about 0.2 Mohm) the 100 pF phase
    margin read 63.2 deg against 53.6 with 0.3/30 um and 52-53 deg as its resistance grows; 1 nF and
    10 nF moved the same way. Cause: a resistor from M10's gate to an AC ground, behind Cbat, damps v1
    (admittance 1/R_h at the crossover), which the running buffer does not have (while it converts,
    Cbat sits beside Cfly with no path to ground). Fix: Mh long enough that R_h (Cbat + Cfly) lies far
    below the 10 nF crossover: 0.15/30 um, 2-5 Mohm.
58. **A long, wide hold path held M10's gate off by its own gate leakage** (same explore runs): 0.3/300 um
    left ng10 12.5 mV below its replica's at tt; 0.15/1000 um left it 98 mV below at tt and 125 mV at fast
    devices, -40 C, 1.32 V, where the 20 pF loop had a negative phase margin, the failure of design
    review R3-1 again. Cause: Mh's gate tunnelling grows with its area and flows through R_h. Fix:
    minimum width (the leakage goes with W L, R_h with L/W): 0.15/30 um leaves 0.01-0.6 mV.
59. **The refreshed M10 gate sat 5-8 mV below its replica's** (buf_loop's new transient on the extracted
    core: ng10 - nb3g 20 conversions after the clock starts, -5.5/-7.7/-1.9 mV at tt/ss_cold/ff_hot,
    -7.6 at slow, -40 C, 1.08 V, best-case passives), so the hold state (0 mV) stood 5.4-7.7 mV off the
    running one, outside the 5 mV of Revision 3. Cause: the refresh sets Cbat to nb3g - vq with vq the
    diode of a finger fed with 2 units (5.2 uA at tt), while M9's fingers carry (I_Mb3 - I_string)/2
    (4.75 uA): v1 idles 5.3 mV below vq (7.5 at ss_cold). Fix: Mq 2.05/4 um (1.64 units), which centres
    v1 - vq over the corners: the hold state's offset from the running one is now -4.4..+4.0 mV over the
    locked corners and the five crossings (the string's current does not scale with IBIAS, so no
    ratio nulls it at every corner).
60. **VREF kicked 3.3 mV as the hold was released** (buf_step on the extracted core, tt, 20 pF: the
    rising step's settling read 0.64 us against 0.11 before). The bench released RST_N at 1 us and its
    first TRK edge came at 2.5 us, after the first step at 2 us: the buffer was still held (sar_clkdet
    holds it from reset until TRK's first edge) and its release, about 0.1 us after that edge, moved
    M10's gate by the hold devices' channel charge while VREF settled. Fix in the bench: TRK's first
    edge at 1.2 us, as the macro's first sampling edge follows its reset; the steps now judge the
    running buffer (0.08 us). The release's kick itself stays: conv_stop counts the conversions it
    costs after a stop.
61. **The hold devices took the core over its area budget** (make layout: 90.5 x 110.7 um, 10,011 um2):
    an inverter for HOLD in the core put two more logic lines on tracks in three channels and a trunk.
    Fix: the detector drives the active-low HOLD_N that the PMOS hold devices take directly (its own
    output inverter): 9,623 um2, and 9,759 um2 with M10's wider fingers (entry 63).
62. **The design centre at the locked corners, three attempts** (buf_loop on the extracted core, both
    TRK states of the hold, 20 pF and 100 pF; make size's Gmb search had put the need at ss_cold,
    Gmb x 1.25 with GmbRb kept, +7 uA): (1) M3/M4 2 x 8/4 um a side (12.8x Mb4) and Rb 20 um: lowest PM
    44.3 deg (ss_cold, 100 pF, TRK low; 44.2 near 100 pF in a 47-470 pF sweep), lowest GM 13.5 dB;
    (2) Rb 22 um: PM 47.4 deg, GM 11.6 dB (ff_hot, TRK high, 20 pF); (3) Rb 21 um: PM 45.4 deg, GM
    12.7 dB (with M10's 8 um fingers): kept. The buffer's current at tt is 88.7 uA with its bias
    branches (make size), inside the 90 uA of RV2-5.
63. **The 10 nF rising step at fast devices, 105 C, 1.08 V stays slow, three attempts** (buf_step on
    the extracted core, crossing ff_hot_lv, 10 nF): with Gmb x 1.25 alone 32.2 us (peak sourcing
    146 uA); (1) M10 and Mb3 in 8 um fingers (6 x 8/0.3 um): 27.5 us, 183 uA; (2) L 0.2 um: 24.9 us,
    228 uA, but M10 then copies Mb3 worse at their different drain voltages (the hold state stood
    6.4 mV off the running one at ff_hot) and the 20 pF gain margin at ff_hot, TRK high, fell to
    11.6 dB: not kept; (3) M10's quiescent current 5 units of IBIAS (Mb7 x 5, Mq 2.56 um): 21.3 us,
    243 uA, but the buffer's current rises about 5 uA at tt over its 90 uA budget (RV2-5): not kept.
    Cause: at 1.08 V M10 sources with 0.18-0.4 V across it and the step settles at the 10 nF loop's
    rate, C/(A1 GmL) with A1 lowest at 105 C (an exponential of about 5 us), not on a slew. Kept: (1),
    27.0 us with the design centre's sizes. Still open: a higher A1 at 105 C, or the output current
    with a budget for it; signoff/pending.
64. **The clock-loss detector's own failures** (benches/clkdet.sp, schematic, while sizing sar_clkdet):
    (a) its mirror ratio drifted over the corners (a 0.5 um NMOS finger against 2 um input fingers gave
    I0/I1 17.7-40.9, t_det 2.8-9.7 us): one 1/8 um unit finger for both (14:1), 11.5-13.3; (b) leakage
    lengthened t_det at 105 C (one 0.5/0.5 um reset NMOS leaked 13 nA against Ic 40 nA, 8.2 us for
    5.65): a stack of three 0.5/1 um devices and 0.3/3 um pass switches, 7.0 us; (c) HOLD fell slowly
    (0.35-0.44 V 20 ns after its crossing at -40 C): positive feedback Mfb, 0.3/4 um (0.5/2 um stopped
    ss_cold with "timestep too small"); (d) the first conversion's ramp after a stop started 26 mV high
    (det's charge onto C1): the comparator pair cut to 1/0.5 um, +17 mV left; (e) bench: vectors of one
    op were lost at the next (a new plot): kept as `set` variables.
65. **The common-mode followers' current cut** (cmbuf_kick and conv_fs, schematic): (a) a 2-3 uA tail
    on VCM's single 1/4 um mirror finger put its systematic offset at -2 to -4 mV (ff_hot): one mirror
    finger per 0.5 uA of a side's current, then the sink width retuned; (b) Rz of 300-400 kohm made
    VCMT ring in the bit cycles (-3 to -8 mV dips) and 200 kohm with a proportional gain of 4.6 left
    VCM 48 deg and 9.7 % overshoot at fast devices, -40 C: the pole at the sink's gate, 1/(Rz C), met
    the output pole; Rz 175 kohm (VCM) and 250 kohm (VCMT).
66. **make size read the loop 10 deg high, then 3-7 deg** (make size against buf_loop on the extracted
    core): the schematic's .op has no wiring; with v1's own wiring alone it still read 3-7 deg high,
    because Cfly's bottom plate (cfb, 0.12 pF) sits on v1 through Ms4 and cft on ng10 through Ms3 while
    TRK is low. Fix: make size extracts the drawn core itself and counts a net switched onto a node as
    part of it; the folding nodes' poles (nf1, nf2) are in the nodal model. Its gain margin still reads
    3-4 dB high (a path not yet found); the excess is measured in each run and subtracted where the Gmb
    search judges gain margin.
67. **The model bench stopped at slow devices, -40 C** (model in the fresh-clone CI of b043c83: "6.78
    hits per inner code on average: need at least 10"). Its 10 nF ref_kick run had VREF at 0.30 V over
    the period it takes as the running reference: ngspice had found no DC solution from zero (both
    copies in reset and in the hold state, with the cut common-mode followers of entry 68) and fell
    back to a transient operating point, which 10 nF does not leave within the run; the model then
    read a reference 2.7 times too small. Fix: a .nodeset of VREF and the string's taps in the deck
    (the model at ss_cold then 59.67 dB; with the earlier followers it converged without it).
68. **The cut common-mode followers stopped two converter runs** (the same CI: conv8 at ss_cold with
    20 pF and conv_fs at tt ended with "Timestep too small" 2 ns after a comparator strobe, at 5.45 and
    5.95 us, the same instants when run again alone). With the followers as they were before entry 65's
    cut (and the buffer of this revision) the same two runs go through (signoff sim on a copy of the
    tree with the earlier sar_cmbuf.sp). Cause not found: the cut followers' loops are less damped (VCM
    55-67 deg against 120-131) and the strobe's kick reaches VCM through the CDAC. Kept: the earlier
    followers; the cut (15.9 uA) stays undone, and the power budget of Revision 3 with it
    (signoff/pending budget_power). Not enough: with the earlier followers, conv_fs at tt with 1.08 V, a
    combination no row runs, stops the same way (5.82 us), and in the fresh-clone CI of 1af4613 the power
    row's own run, conv8 at tt with 20 pF and the logic on kit-cell transistors, stopped at 11.95 us,
    2 ns after the rising clock edge of the tenth strobe ("Timestep too small ... trouble with node
    clk"; the codes before it were right). With this revision's buffer and detector the converter runs'
    integration fails at the strobes in some runs at every corner (entry 55 was one such case before);
    the cause is not found and this revision does not land until it is mended. Two tries on conv8 at
    tt with 20 pF alone (signoff sim on copies of the tree of 2bde590): a 2 ns largest step in place of
    4 ns stopped earlier, at 6.64 us on a clock edge ("trouble with node dout9"); trtol 7 in place of 10
    (4 ns) went through: codes within 1 LSB, power 189.4 uW, model_agree 0, but ref_recovery 1.84 LSB
    (entry 69). trtol 7 costs about 20 % more Newton iterations (entry 43). With the detector's release
    latch (entry 69) the same run, unchanged otherwise (4 ns, trtol 10), went through in signoff sim
    (2149 s) and in the fresh-clone CI of f3ac306 (2262 s), as did every other converter run there; the
    stops' cause is still not found, so a change of any block may bring one back.
69. **The hold's release kicked the reference in the first conversion** (conv8 in the fresh-clone CI of
    1af4613: ref_err_lsb 0.90 LSB at ff_hot with 20 pF, row ref_recovery 0.5 LSB; 0.38 at ss_cold, 0.34
    with 10 nF at ff_hot). conv8 starts from the operating point, where the detector holds the buffer
    (RST_N low); SMP's first edge after reset is the sampling instant, and the release came about
    0.1 us later, inside conversion 0's bit cycles, where it moves VREF by about 3 mV at 20 pF (entry
    60). Fix: sar_clkdet releases the hold only while TRK is high. A latch after the detector's own
    decision (an AOI21 and an inverter: HOLD = hreq + HOLD*!TRK) passes a hold request on at once but
    its end only in a tracking phase, where the reference carries no charge; after a restart from TRK
    held high the release moves from the first falling edge to the next rising one (pulse 2), and
    conversion 0 runs in the hold state (R_h (Cbat + Cfly) is 10-20 us, far longer than its bit
    cycles). New row clkdet_release_tracking (TRK at the release, at least 0.8 VDD): 0.97 / 1.00 /
    0.84 of VDD at tt / ss_cold / ff_hot (signoff sim clkdet on the working tree); conv8 with 20 pF then
    gave ref_err_lsb 0.14 LSB at tt (the logic on transistors) and 0.38 at ss_cold (signoff sim on the
    working tree); in the fresh-clone CI of f3ac306 0.14/0.38/0.41 LSB with 20 pF (tt/ss_cold/ff_hot).
70. **The CI ran past its 45 minutes** (fresh-clone CI of 1af4613: 3356 s with conv8 at tt stopped
    early; of f3ac306: 3045 s). The sign-off's runs add up to about 20,500 s on one core each, and
    tmode_rec's two 30-minute runs start 13 minutes in, behind the locked rows' benches. Tried: (1) the
    model's block runs three at a time (model/params.py; the tries below are signoff sim on copies of
    the tree that became 558168c): the model 128-145 s a corner against 232-240,
    the planted faults 211 s against 441: kept; (2) 'set xtrtol=7' in the RTL-view runs, where XSPICE
    forces trtol to 1: conv8 at ss_cold 868 s against 1225, but codes moved by up to 3 LSB (52 184 311
    443 580 ... against 50 182 314 446 577 ...) and model_agree 3 LSB: not kept; (3) 'set xtrtol=3':
    1.3-1.4 times faster (conv_fs at tt 474 s against 666), but conv8 at ss_cold read 445/578 for
    446/577 and tmode's input at the middle of code 512 read 513 with the route off (a 0.5 LSB shift):
    not kept. A 2 ns largest step saved 4 % (2.2 us of conv8 at ss_cold, 7233 accepted steps, 80 % of
    the time in the devices' load). Not mended: signoff/pending ci_time.

## Sampling path and common-mode levels (earlier sizing steps)

71. **VCMT's compensation: two other pairs and more output current fell short** (cmbuf_kick, schematic,
    tt/ss_cold/ff_hot, while sizing entry 40's fix in 911787f; VCMT at the sampling instant against
    before, the top plates as 1.8 pF a side behind 7 kohm): Cc 2 pF with Rz 100 kohm left
    -1.13/-0.98/-1.36 mV; 2 pF with 200 kohm rang (-4.6 mV undershoot at ss_cold); 32 source units with
    2 pF -0.81/-0.70/-0.97 mV. Kept: 24 units, 3 pF with 150 kohm, -0.58/-0.48/-0.74 mV (-4.09/-5.55/
    -4.01 mV with the follower before entry 40).
72. **The sampling path's on-resistance spread missed DR-4 at ss_cold** (sampler_ron, schematic, ss_cold,
    while sizing in 3af3845): the input TG with its PMOS as one 32 um finger peaked at 2.5 kohm (the
    kit's wide-finger loss, entry 1), in 8 um fingers at 0.75 kohm; with the input TGs at 16/64 um the
    path's Ctot x (Ron_max - Ron_min) read 1.48 ns against 1 ns; the CDAC's IN switches at 8/16 um at
    the MSB peaked, all in parallel, near twice the 0.5 kohm that 16/64 um gives. Fix: input TGs
    32/128 um, the CDAC's IN switches 16/64 um at the MSB (4x PMOS for the mid-range at ss_cold), every
    PMOS over 8 um drawn in 8 um fingers (sar_sampler, gen_cdac.py).
73. **VCMT at 0.70 V put the top plates above the supply** (sar_refstring before 38f91ac: VCMT = 14/16
    VREF, the comparator's choice from its ss_cold sweep). At the first decision a plate sits at
    VCMT + k (VCM - Vin), k about 0.96, up to VCMT + 0.47 V over the 0.3-0.5 V input common mode:
    1.17 V on a 1.08 V supply, where the top-plate switch's PMOS conducts. Fix: VCMT = 27/40 VREF =
    0.54 V, the middle of the window that keeps every plate 50 mV inside both rails at 1.08 V, with a
    follower of its own (sar_cmbuf).
74. **Open: the line of the input above ground floats up near VDD during the conversion** (conv_fs, the
    sign-off run's deck cut at 2.7 us, schematic, with entry 40's line hold, 8905379). The line whose
    input sat at -0.09 V is held at 0.19 V (ff_hot, 1.08 V), 0.23-0.28 V (ss_cold) and 0.27 V (tt)
    through the first two conversions; the line of the other input (0.69 V) floated up to 1.06-1.16 V,
    as both lines did at the 0.5 V common mode before the hold. The follower only sources, so a line
    above its floor floats; the CDAC's IN switches are off either way. Why the line rises was not
    analysed.

## Comparator offset storage

75. **The first preamplifier gave too little gain** (cmp_offset, 8 fixed-seed samples at tt,
    schematic, signoff sim with --samples 8): a 2.45 uA tail, a 4/0.5 um pair, 1/0.5 um diode loads
    with 0.6/0.5 um cross-coupled loads (k = 0.6) and 100 fF of Cc gave A1 5.4 and a gain to the latch
    inputs near 4.6: 1.32 mV sigma against 0.52. The 0.5 um PMOS loads sat near weak inversion, so the
    pair-to-load gm/ID ratio was near 1. Then: 8/0.5 um pair, 1/1 um loads, a doubled tail (A1 9.3,
    0.55 mV), then the tail back at 2.45 uA with k = 0.85 (0.44 mV).
76. **The strobe's kick on floating latch inputs** (the same 8 samples, a deck that prints LP - LN at
    the strobe with the input at zero): the stored difference before the strobe was under 0.1 mV, so the
    offset left was the latch's own, near 8 mV at its inputs in the worst sample: the pair's kick
    lands on 100 fF instead of a 1.2 pF top plate. Fix, each step on the same samples: the latch's
    cross-coupled pairs at 2/0.3 um (0.39 mV), k = 0.9 (0.39), Cc 200 fF (0.32), Cc 400 fF (0.31);
    a 16 um latch pair (0.27) was not kept: its gate slowed the preamplifier's recovery (below).
77. **k = 0.9 remembered the previous residue** (a deck with a strobe on 400 mV or 50 mV, then
    -0.4 mV 156 or 94 ns after the DAC's move, against the same -0.4 mV alone): 2.0 mV at the latch
    inputs at ss_cold after 400 mV (0.14 mV at the input), and a wrong decision with 2 um PMOS loads.
    Fix: an equalizer shorts OM-OPL from the decision (NAND of the latch's buffered outputs) until
    CLKC falls, so each bit starts from zero difference: 0.03 / 0.40 mV at the latch inputs at
    ss_cold (400 / 50 mV before), 0.01 / 0.21 at tt.
78. **cmp_noise read 1.5 mV**: the bench took ngspice's input-referred density, which divides the
    latch's white noise by the preamplifier's gain at each frequency, so above the preamplifier's
    bandwidth it grew with f. Fix: the output density, weighted by the integrator's sinc^2, referred to
    the input by the signal's gain at 100 kHz (the input has settled at the strobe): 0.12 mV at tt.
    The noise stored on Cc at PHI's fall is a second term, from a storage-phase copy.
79. **cmp_power at ff_hot 13.1 uW against 12** (cmp_noise, schematic): the ICMP share at 1:2 of I0 and
    30 fF integration capacitors. Fix: the share at 1:4 (mirrored 1:4 into the tail: the same tail
    current) and 15 fF integration capacitors (the preamplifier's gain makes the latch's noise small):
    11.2 uW at ff_hot, 7.2 at tt; the offset on the 8 samples 0.30 mV.
80. **The model's hold deck found no operating point** (model at tt, signoff sim: "Timestep too small;
    vdx = -0.31", gmin and source stepping failed): the comparator's latch inputs, off their storage
    switches in the conversion phase, floated on Cc in the .dc sweep. Fix: the deck holds them at VCMT
    through 1 Gohm (bench only), as cmp_noise's decision copy does.
81. **The storage switches did not conduct at ss_cold** (conv8 at ss_cold, 20 pF, RTL view, signoff sim:
    codes 50 184 317 450 582 712 843 975, worst 5 LSB, against 50 182 314 446 577 709 841 973 with the
    StrongARM alone): the 0.3/0.13 um transmission gates at VCMT = 0.54 V on a 1.08 V supply are near
    1 Mohm at ss_cold (an .op at 1 mV: 1.03 Mohm), a 0.4 us time constant on Cc against the 250 ns
    tracking phase, so each conversion began from the last one's stored charge. The short-length Vth is
    the trap DR-5 names for every switch. Fix: 0.5/0.5 um NMOS and 1/0.5 um PMOS halves, as the
    sampler's top-plate switches (27 kohm there), their gates from one inverter chain.
82. **The storage did not settle within the tracking phase** (conv8 at ss_cold, 20 pF, RTL view, with
    entry 81's switches: codes 50 183 316 448 580 711 842 974, worst 3 LSB; model_agree 3 LSB). A
    two-conversion deck (-0.103 V, then +0.103 V; the comparator's nodes written out) showed the
    preamplifier's output still 40.5 mV from its balance at the second sampling instant: while PHI is
    high it drives all of Cc, so with k = 0.9 and 400 fF its time constant, (Cc + C_OP) A1 / gm1,
    was several hundred ns against the 250 ns tracking phase, starting from the saturation that the
    DAC's return to VCM leaves. A deck with a saturated output before a 250 ns storage: 142 / 181 mV
    left at tt / ss_cold; with k = 0.8 and Cc = 100 fF 0.72 / 1.59 mV (0.07 / 0.15 mV at the input),
    k = 0.75 0.73 mV at ss_cold, k = 0.7 0.32 mV. Kept: k = 0.8, Cc = 100 fF, and the latch pair at
    16/0.5 um for its offset (8 fixed-seed samples: 0.35 mV with 8 um, 0.32 with 12 um, 0.31 with 16 um;
    k = 0.75 0.40, k = 0.7 0.45).
83. **The power row's run stopped again** (fresh-clone CI of 1443514: conv8 at tt with 20 pF, the logic
    on kit-cell transistors, 4 ns largest step, trtol 10: "Timestep too small; time = 4.01167e-06 ...
    trouble with node test_amux", 517 s in; the codes before it were not read). 4.01 us is 5 ns after
    the DAC's return to VCM at the end of conversion 1, where the preamplifier saturates. Every other
    converter run in that CI went through (conv8 in the RTL view at ss_cold and ff_hot, both loads, and
    at tt with 10 nF: codes within 1 LSB; conv_fs, tconv, tmode, tmode_rec, conv_stop). The stop is
    entry 68's (an integration failure at a clock or strobe edge that a change of any block may bring
    back), not mended. The same deck with a 3 ns largest step (signoff sim on a copy of 1443514) went
    past 4.01 us and stopped at 9.57 us ("trouble with node clk"); with trtol 7 in place of 10 it went
    through (codes 50 182 314 446 577 709 841 973, power 193.8 uW, model_agree 0), as in entry 68; not
    taken into the bench without a whole CI run (signoff/pending sar_adc:spec:conv_tt).
