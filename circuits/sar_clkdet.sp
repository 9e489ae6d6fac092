* sar_clkdet: clock-loss detector for the reference buffer's hold path (architecture.md Revision 3,
* design-review.md R3-1, RV3-1). Hand-written.
*
* Function: HOLD goes high when TRK (the converter's SMP: 250 ns high every 2 us at 500 kS/s) has made
* no edge for t_det (3-10 us), whichever level it stopped at, and at once while RST_N is low. After
* RST_N rises HOLD stays high until TRK makes an edge; HOLD falls only while TRK is high (tracking), so
* the buffer leaves its hold state in a tracking phase and never inside a conversion's bit cycles: at the
* first TRK-high phase after the clock (re)starts.
* Ports: VDD VSS; IBIAS: sar_bias's IDET SOURCES I0 (about a quarter of the buffer's unit, a 1:4
*   mirror in sar_bias; constant-gm) INTO this pin; TRK;
*   RST_N (active low); HOLD_N (low = clock lost: the buffer's hold path on; the release latch's
*   output, HOLD its complement inside), ~5 fF of the buffer's gates plus Cw_holdn.
*
* Circuit: an edge timer with two integrating capacitors, rather than a charge-pump missing-pulse
*   detector (why: below). C1 integrates while TRK is low and is reset to VSS while TRK is high; C2
*   the other way round. Each is charged by its own current Ic (PMOS mirror), so the capacitor that
*   integrates holds the time since TRK's last edge, V = Ic*t/C. A pass switch puts that capacitor on
*   det; a comparator (PMOS pair) compares det with vs, the voltage that IBIAS itself makes across Rt
*   under the input diode. det > vs means no edge for t_det:
*     vs    = (I0 + I1)*Rt                      I1 = I0/14 (one unit finger of the input diode's 14)
*     Ic    = I1/2                              (PMOS diode 2 units, each source 1 unit)
*     t_det = C*vs/Ic = 2*(I0/I1 + 1)*Rt*C = 30*Rt*C    Rt 385 kohm, C 0.49 pF: ~5.5 us (nominal)
*   t_det does not follow the bias current (which spreads over the corners) nor VDD; it moves with
*   rppd and MIM (0.81x..1.21x from bcs to wcs), the NMOS ratio I0/I1 (off its geometric 14 through
*   Mn1's drain voltage) and, at 105 C, the switches' leakage out of the integrating capacitor. A
*   charge pump (det on Cdet pulled up by I, an SC resistor Cs to VSS, det into a Schmitt trigger)
*   times Cdet*Vtrip/I, which follows the spread of I and VDD (C/I alone spreads over the corners
*   nearly as wide as the 3.3x the 3-10 us window allows), leaves Cs on Cdet in one stopped state and
*   not the other, and its running level follows I as well.
*   Running: det's ramp ends each phase at Ic*1.75us/C, the same every conversion (no memory); margin
*   vs*(1 - 1.75us/t_det); vs = I0*Rt is PTAT (I0 ~ 1/rppd), smallest at -40 C, so Rt is sized for
*   100 mV there. The first conversion after a stop starts C1 with det's charge (det sat at
*   VDD - V_TN), which a small pair (5 fF on det) keeps small against vs (doc/failures.md 64).
*   Release: the capacitor that takes over at a restarted clock's first edge has just been held at
*   VSS, so the hold request hreq falls at that edge. The release latch passes it on at once if TRK is
*   high, else at TRK's next rising edge (1.75 us later): leaving the hold moves ng10 by the hold
*   devices' channel charge and kicks VREF (doc/failures.md 60, 69), harmless in tracking, an error in
*   the bit cycles. The hold state itself serves a conversion (ng10's hold time constant
*   R_h (Cbat + Cfly) is 10-20 us, far longer than the bit cycles).
*   RST_N low: Mq1/Mq2 preset both capacitors to VDD and Mr1b/Mr2b open their reset paths; the NAND
*   forces hreq, and through the latch HOLD, high at once. After RST_N rises a capacitor is reset only in its own TRK phase, and det
*   is the other, still at VDD: HOLD stays high until TRK makes an edge.
*   DC operating point with TRK static (any time stopped): the integrating capacitor sits at VDD (its
*   source in triode), the other at VSS (reset on), det at VDD - V_TN through its pass switch, all held
*   by conduction: comparator fully tipped (its tail then carries nothing), x at VSS, hreq and HOLD at
*   VDD (the latch has this one state while hreq is high).
*   No gate parks near its threshold: det and vs drive the bias-limited pair, out a CS stage with a
*   one-unit (Ic) load, and x, TRK, RST_N (rails at rest) the logic. Mfb makes hreq's fall
*   regenerative (x otherwise rises on Ic alone).
* Currents: I0 (sar_bias's XMP4, the bias share) + I1 (the PMOS diode) + 2 x Ic + the comparator's
*   tail 2 Ic (running) or the CS load Ic (stopped): at most I0 (1 + 3/14) (row clkdet_current).
* Every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).
.subckt sar_clkdet VDD VSS IBIAS TRK RST_N HOLD_N
* ---- bias: IBIAS into an NMOS diode whose source sits on Rt: vs = (I0 + I1)*Rt ----
XMn0_1 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ input diode, 14 x 1/8 um: weak inversion at I0; Mn1's unit finger, so I0/I1 = 14 by geometry
XMn0_2 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 2 of 14)
XMn0_3 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 3 of 14)
XMn0_4 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 4 of 14)
XMn0_5 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 5 of 14)
XMn0_6 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 6 of 14)
XMn0_7 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 7 of 14)
XMn0_8 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 8 of 14)
XMn0_9 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 9 of 14)
XMn0_10 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 10 of 14)
XMn0_11 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 11 of 14)
XMn0_12 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 12 of 14)
XMn0_13 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 13 of 14)
XMn0_14 IBIAS IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ (finger 14 of 14)
XMn1 pg IBIAS vs VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ I1 = I0/14, one unit finger of the input diode's (the ratio by geometry over the corners: doc/failures.md 64); L = 8 um rather than 4 for less drain (VDD) dependence
XRt vs VSS VSS rppd w=0.5u l=740u b=0   $ ~385 kohm (1480 squares): vs = (I0 + I1)*Rt is PTAT, lowest at -40 C, where it sets the 100 mV running margin; t_det = 30*Rt*C
XMp0_1 pg pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ PMOS diode, 2 units of 0.5/8 um (Ic = I1/2 each, the unit of every PMOS source): long L for output resistance
XMp0_2 pg pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ (unit 2 of 2)
* ---- integrators: Ic into C1 / C2, reset by TRK's phase (and never while RST_N is low) ----
XMpc1 c1 pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ Ic = I1/2 (one unit) into C1
XMpc2 c2 pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ Ic = I1/2 into C2
XC1 c1 VSS cap_cmim w=18u l=18u   $ 0.49 pF (18 x 18 um): with Rt, t_det = 30*Rt*C ~ 5.5 us (nominal), the middle of 3-10 us on a log scale
XC2 c2 VSS cap_cmim w=18u l=18u   $ matched to C1: the same t_det for TRK stopped high or low
XMr1a c1 TRK nr1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ resets C1 while TRK is high: three 0.5/1 um in series, ~90 kohm at ss_cold, tau ~50 ns in the 250 ns phase
XMr1c nr1 TRK nr1b VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ two off in series while C1 integrates (stack): little leak out of C1 at 105 C against Ic (doc/failures.md 64)
XMr1b nr1b RST_N VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ... and only while RST_N is high
XMr2a c2 trkb nr2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ resets C2 while TRK is low, as C1's
XMr2c nr2 trkb nr2b VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ (stack, as C1's)
XMr2b nr2b RST_N VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ... and only while RST_N is high
XMq1 c1 RST_N VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ RST_N low presets C1 to VDD (tau ~50 ns): clock lost until TRK makes an edge after reset; narrow and long for little leakage into C1 off
XMq2 c2 RST_N VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ RST_N low presets C2 to VDD
XMs1 det trkb c1 VSS sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ det = C1 while TRK is low (passes 0-0.45 V into det's ~8 fF, tau ~ns); narrow and long: off, it leaks det into the reset capacitor
XMs2 det TRK c2 VSS sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ det = C2 while TRK is high
* ---- comparator: det against vs, PMOS pair (inputs 0-0.45 V) ----
XMpt_1 ct pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ tail 2 units (2 Ic = I1)
XMpt_2 ct pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ (finger 2 of 2)
XMpa da det ct VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pair, weak inversion; 0.5 um2 a side: ~5 fF on det, whose charge (det up to VDD - V_TN in a stop) lands on C1 at the restart; offset sigma ~7 mV against the 100 mV margin
XMpb out vs ct VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pair, reference side
XMnla da da VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ mirror load, diode
XMnlb out da VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ mirror load: out near VSS while det < vs, up to ct, then VDD, when det > vs
* ---- second stage: x high = clock running; hreq = !(x & RST_N), the hold request ----
XMncs x out VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ CS stage: off with out near VSS, strongly on with out at ct or VDD
XMpl2 x pg VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ one-unit (Ic) load: x a clean rail either way, one unit standing in hold
XMfb x hreq VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ positive feedback: once hreq starts to fall it pulls x up, so hreq falls sharply; ~0.2 uA, which Mncs (out at VDD) overcomes when the clock is lost
XMti_p trkb TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ TRK inverter: drives Ms1, the C2 reset stack and the latch (~4 fF)
XMti_n trkb TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ TRK inverter, NMOS half
XMr_p1 hreq x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NAND2: hreq up when the clock is lost ...
XMr_p2 hreq RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ... or in reset; drives the latch's two gates and Mfb (~3 fF)
XMr_n1 hreq x nh VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NAND2, series NMOS
XMr_n2 nh RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NAND2, series NMOS
* ---- release latch: HOLD = hreq + HOLD*!TRK, so HOLD rises at once with hreq but falls only while TRK
*      is high (tracking, where the reference carries no charge), never inside the bit cycles ----
*   AOI21 HOLD_N = !(hreq + HOLD*trkb) drives the pin; the inverter Mo makes HOLD from it and closes the
*   loop. With TRK high the latch is transparent (HOLD = hreq); with TRK low it can only be set. In a DC
*   operating point with the clock stopped hreq is high, so the latch has one state (HOLD high) at either
*   TRK level; it holds a state by its own feedback only while the clock runs and TRK is low.
XMa_pa pa hreq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ AOI21 pull-up, hreq in series with (HOLD || trkb): 2 um for the pin's ~15 fF in a few ns
XMa_pb HOLD_N HOLD pa VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ AOI21 pull-up, HOLD branch
XMa_pc HOLD_N trkb pa VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ AOI21 pull-up, trkb branch
XMa_na HOLD_N hreq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ AOI21 pull-down, hreq: sets the hold at once
XMa_nb HOLD_N HOLD na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ AOI21 pull-down, HOLD and trkb in series: keeps the hold through the bit cycles
XMa_nc na trkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ (series NMOS)
XMo_p HOLD HOLD_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ latch inverter: HOLD from the pin, the latch's feedback (~2 fF load)
XMo_n HOLD HOLD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ latch inverter, NMOS half
* ---- estimated wire loads ----
Cw_hold HOLD VSS 1f      $ wire estimate: local, latch inverter to the AOI
Cw_hreq hreq VSS 1f      $ wire estimate: local, NAND to the AOI
Cw_holdn HOLD_N VSS 10f  $ wire estimate: ~100 um Metal2 to the buffer's hold devices
Cw_ibias IBIAS VSS 10f $ wire estimate: ~100 um Metal2 from sar_bias
Cw_trk TRK VSS 5f      $ wire estimate: ~50 um Metal2 from SMP
Cw_det det VSS 2f      $ wire estimate: ~20 um, switches to the pair
Cw_vs vs VSS 2f        $ wire estimate: ~20 um, Rt to the pair
Cw_c1 c1 VSS 1f        $ wire estimate: local
Cw_c2 c2 VSS 1f        $ wire estimate: local
Cw_out out VSS 1f      $ wire estimate: local
Cw_x x VSS 1f          $ wire estimate: local
Cw_pg pg VSS 2f        $ wire estimate: ~20 um PMOS gate line
.ends sar_clkdet
