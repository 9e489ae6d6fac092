* sar_refbuf: reference buffer, a two-stage amplifier with embedded capacitor-multiplier compensation
* (after "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM Frequency Compensation",
* Sections II-A and III). Hand-written; repeated fingers are written out one a line.
*
* Ports. INP = VREF_IN (0.8 V); OUT = VREF (pin, 20 pF .. 10 nF); INN is the inverting input, tied to
* OUT in the top (a port of its own so that the loop bench can break the tie with a probe). IBIAS:
* sar_bias sources one unit (constant-gm, n*UT*ln(8)/Rs) INTO this pin (Mb1, an NMOS diode, takes it to
* VSS). RST_N low shorts MR and its replica MRb (Cbat at its bias, DR-7). TRK: high while the
* converter tracks (the top ties it to SMP: 250 ns every 2 us); it runs the Cbat refresh. HOLD_N: low
* when the clock is lost (sar_clkdet: a few conversions after TRK's last edge, in reset, and after
* reset until the clock runs): the hold state below.
*
* First stage: NMOS pair M1/M2 (tail Mb8) folded into PMOS sources M3/M4 and PMOS cascodes M5/M6,
* NMOS folding mirror M7/M8. Embedded capacitor multiplier: Rb between M7's drain (vb, also M8's
* gate) and M7's gate (g); Cb from g to OUT. The current i through Cb flows through Rb into M7, so
* vb = -(Gmb*Rb - 1)*i/Gmb and M8 sinks (Gmb*Rb - 1)*i from v1: an effective Miller capacitance
* (Gmb*Rb - 1)*Cb (paper, eq. (1), (5)), plus the left-half-plane zero 2*Gmb/((Gmb*Rb + 1)*Cb).
* Output: M9 NMOS from v1 at M7's current density (v1 idles near V_GS7 = V_GS9, DR-1); M10 PMOS
* from v1 through Cbat (top plate on M10's gate), biased from Mb3 through the diode-connected MR
* (class AB, paper Section III-A).
*
* Sizing (make size: the procedure of sizing/size.py on this circuit with the drawn core's extracted
* wiring, the prediction beside buf_loop on the extracted core):
* - Gm1 (tail 6 units) sets the loop's GBW; Gmb/Gm1 about 1.9 (DR-10: <= 2).
* - Gmb: the local loop's own poles (eq. (2), (3)) must sit well above the main loop's unity gain at
*   20 pF, or the 20 pF gain margin and the 100 pF phase margin pull Cb, Rb and Cp1 opposite ways
*   (doc/failures.md 34). Design centre (architecture.md Revision 3): >= 45 deg at every load and
*   >= 12 dB at 20 pF at the locked corners; make size's Gmb search puts its need at ss_cold, and M3/M4
*   (2 x 8/4 um a side, 12.8x Mb4) carry it: M7/M8 take M3/M4's current less half the tail.
* - Rb 21 um of rppd with Gmb*Rb about 3 (paper III-C: near 4): longer lifts the 100 pF margin through
*   (Gmb*Rb - 1)*Cb and costs the 20 pF gain margin; it moves over the corners with Gmb (constant-gm).
* - Cb 0.98 pF, sub-picofarad (DR-10): larger lifts the 100 pF PM, lowers the 20 pF GM.
* - Cp1 (MIM on v1) with v1's drawn wiring (Cbat's bottom plate over its shield, and while TRK is low
*   Cfly's bottom plate, cfb): the remedy of Section II-B, eq. (3), for the local loop at 20 pF; more
*   costs the 100 pF margin (eq. (11)).
* - M10/Mb3 6 x 8/0.3 um: weak inversion at rest (Vsd,sat below 0.12 V), wide so that the rising
*   10 nF step's sourcing, which at 1.08 V runs M10 with 0.2-0.4 V across it, is not held by its
*   channel (DR-14; M10's extra drive through Cbat is at most V_GS9, v1's rest level).
* - The 10 nF loop is the output pole's: its bandwidth is A1*GmL/(2 pi CL) (the bandwidth identity
*   of make size), and the 10 nF step settles at that rate once the class-AB peak has slewed it.
* Gate leakage: the kit models gate tunnelling; tens of pA flow into M10's gate. A lone diode-connected
* MR carries it only with M10's gate lifted off its bias in the DC state (doc/failures.md 2), so Mb3
* is a full replica of M10 (same fingers, current, leakage), made diode-connected through a replica
* MRb: both gates sit the same step above nb3, and M10 mirrors Mb3 1:1 in the DC state. MR/MRb are
* 4/0.3 um with their well on their source (the gate-side node), so the two steps agree.
* Cbat refresh (Revision 2 (b)), a flying capacitor: while TRK is high, Cfly is charged between nb3g
* (the replica's gate, tied to nb3 by Mswtb then) and vq (v1's rest level: a diode of M9's finger fed
* with M9's finger current at rest, (I_Mb3 - I_string)/2); while TRK is low, Cfly sits across Cbat.
* Each conversion moves Cbat's voltage half-way to nb3g - vq whatever v1 is doing, so charge lost
* through MR in a falling slew or to leakage is restored within a few conversions, and M10 keeps its
* class-AB drive through a long rising slew (a short from M10's gate to nb3 would set Cbat at v1's
* slewing level: doc/failures.md 36). With v1 = vq at rest the refreshed M10 gate sits on its
* replica's, the value the hold state holds (buf_loop's ng10 rows).
* Hold state (HOLD_N low): without a clock nothing refreshes Cbat, and with TRK static Cbat (and Cfly
* beside it, TRK low) floats: M10's gate would ride on leakage (design review R3-1). Mswhb makes Mb3 a
* plain diode (nb3g = nb3) and Mh, a weak resistor, ties M10's gate to it, so M10 mirrors Mb3 1:1 by
* conduction whatever TRK does; Mh's equation and bounds are at the device below. The loop benches are
* judged in this state (their DC operating point).
* Bias and currents: NMOS sinks are 2/2 um units of IBIAS; M10's quiescent current is Mb3's (4
* units), M9's is that less the string's 2 uA; the PMOS sources mirror Mb4 (one unit). make size
* prints the buffer's current with its bias branches against the 90 uA budget (RV2-5).
* Drawn: layout/sar_refbuf.py (the kit's PCells; placement, matching and wiring there). The benches
* simulate the extracted core (signoff's extraction: devices and wiring capacitance), so this file
* carries no estimated wire loads.
* Every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).
.subckt sar_refbuf VDD VSS INP INN OUT IBIAS RST_N TRK HOLD_N
* ---- bias distribution: NMOS sinks are 2/2 um units of IBIAS ----
XMb1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ input diode: IBIAS from sar_bias (the unit of all NMOS sinks)
XMb8_1 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ tail 6 units: Gm1 sets the loop's GBW; Gmb/Gm1 about 1.9 (DR-10: <= 2)
XMb8_2 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 2 of 6)
XMb8_3 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 3 of 6)
XMb8_4 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 4 of 6)
XMb8_5 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 5 of 6)
XMb8_6 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 6 of 6)
XMb2 pb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into Mb4
XMb4 pb3 pb3 VDD VDD sg13_lv_pmos w=1.25u l=4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   $ PMOS diode, gate line of M3/M4 (each 2 x 8/4: 12.8x) and Mq
XMb5 pcas IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into Mb6
XMb6 pcas pcas VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak diode: cascode gate low enough that M3/M4 stay saturated
XMb7_1 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 4 units into Mb3: M10's quiescent current = M9's + the string's 2 uA
XMb7_2 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 2 of 4)
XMb7_3 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 3 of 4)
XMb7_4 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 4 of 4)
* Mb3: replica of M10, diode-connected through MRb (replica of MR) so the gate leakage cancels
XMb3_1 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ replica of M10 (same fingers and current); short L: small gate (paper III-A)
XMb3_2 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 2 of 6)
XMb3_3 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 3 of 6)
XMb3_4 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 4 of 6)
XMb3_5 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 5 of 6)
XMb3_6 nb3 nb3g VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 6 of 6)
XMRb nb3 nb3 nb3g nb3g sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ replica of MR
XMswb nb3g RST_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ replica of Msw: shorts MRb while RST_N is low
XMswtb nb3g trkb nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shorts MRb while TRK is high: nb3g low-impedance while Cfly charges from it
* ---- TRK inverter: trkb low while the converter tracks ----
XMti_p trkb TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum inverter: drives the refresh switches' and Mswtb's gates (~10 fF)
XMti_n trkb TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter, NMOS half
* ---- first stage: folded cascode ----
XM1_1 nf1 INN ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ input pair, 4 x 6/2 = 48 um2 (offset), weak inversion; four fingers a side for the common-centroid row (layout/sar_refbuf.py)
XM1_2 nf1 INN ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 2 of 4)
XM1_3 nf1 INN ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 3 of 4)
XM1_4 nf1 INN ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 4 of 4)
XM2_1 nf2 INP ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ matched to M1
XM2_2 nf2 INP ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 2 of 4)
XM2_3 nf2 INP ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 3 of 4)
XM2_4 nf2 INP ntail VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ (finger 4 of 4)
XM3_1 nf1 pb3 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ folding source 12.8x Mb4: carries M7's current for the Gmb the design centre needs (make size) plus half the tail; L = 4 um, strong inversion: gm3 < Gm1, 64 um2 (offset)
XM3_2 nf1 pb3 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 2 of 2)
XM4_1 nf2 pb3 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ matched to M3
XM4_2 nf2 pb3 VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 2 of 2)
XM5 vb pcas nf1 VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ cascode; short L: little drain cap on vb
XM6 v1 pcas nf2 VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ cascode; little drain cap on v1 (Cp1)
XM7_1 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ folding mirror, M3's current less half the tail, weak inversion (DR-10): Gmb; 4 x 5/2 = 40 um2: few fingers keep Cpb small (fast multiplier poles, recovery)
XM7_2 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 4)
XM7_3 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 4)
XM7_4 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 4)
XM8_1 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ matched to M7; its gate is Cpb (~0.3 pF)
XM8_2 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 4)
XM8_3 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 4)
XM8_4 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 4)
* ---- embedded capacitor multiplier ----
XRb vb g VSS rppd w=0.5u l=21u b=0   $ Gmb*Rb about 3 (paper III-C: near 4); longer trades 20 pF GM for 100 pF PM (failures 34)
XCb g OUT cap_cmim w=25.5u l=25.5u   $ sub-picofarad (DR-10): larger lifts the 100 pF PM, lowers the 20 pF GM (failures 34); top plate on g
* ---- class-AB output stage ----
XM9_1 OUT v1 VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ M7's finger: near M7's current density, Vgs9 ~ Vgs7 (DR-1)
XM9_2 OUT v1 VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 2)
XM10_1 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 1:1 with Mb3; weak inversion at rest for Vsd,sat < 0.12 V, 8 um fingers for the rising 10 nF step's sourcing at 1.08 V (DR-14, see the header)
XM10_2 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 2 of 6)
XM10_3 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 3 of 6)
XM10_4 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 4 of 6)
XM10_5 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 5 of 6)
XM10_6 OUT ng10 VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ (finger 6 of 6)
XCp1 v1 VSS cap_cmim w=14.5u l=14.5u   $ 0.32 pF shunt on v1 (paper II-B, eq. (3): raises Cp1 so the local loop keeps its margin at 20 pF); with v1's drawn wiring (Cbat's bottom plate over its shield; Cfly's while TRK is low; make size reads it from the extraction); more costs the 100 pF PM (eq. (11)); sized on the extracted core (doc/failures.md 46)
XCbat ng10 v1 cap_cmim w=36.5u l=36.5u   $ 2 pF battery, top plate on M10's gate (about 15x M10's gate; with Cfly 4 pF while TRK is low)
XMR nb3 nb3 ng10 ng10 sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ diode-connected MR (gate and drain on nb3): conducts when ng10 rises; sized to hold ng10 within 10 mV of the replica
XMsw ng10 RST_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shorts MR while RST_N is low (DR-7)
* ---- Cbat refresh by a flying capacitor (Revision 2 (b)) ----
* TRK high: Cfly between nb3g and vq; TRK low: Cfly across Cbat (see the header). Switches 1/2 um:
* wide enough to charge Cfly within TRK's 250 ns at ss_cold, narrow enough that their channel charge
* at TRK's edges and their leakage leave VREF and Cbat's operating point alone (doc/failures.md 36;
* rows wake_20p, buf_settle_20p, buf_sys_offset).
XMq vq pb3 VDD VDD sg13_lv_pmos w=2.05u l=4u ng=1 as=0.697p ad=0.697p ps=4.78u pd=4.78u   $ 1.64 units of Mb4 into the vq diode: M9's finger current at rest, (I_Mb3 - I_string)/2, so that v1 = vq and the refreshed M10 gate sits on its replica's (the hold state's value)
XMqd vq vq VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ M9's finger, diode: vq = V_GS9
XCfly cft cfb cap_cmim w=36.5u l=36.5u   $ 2 pF, as Cbat: Cbat moves Cfly/(Cfly + Cbat), half of its error, each conversion; smaller converges more slowly after power-up (row wake_20p)
XMs1n cft TRK nb3g VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly top to nb3g while TRK is high (TG: nb3g = VDD - V_SG of Mb3, mid-rail)
XMs1p cft trkb nb3g VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (PMOS half)
XMs3n cft trkb ng10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly top to M10's gate while TRK is low (TG)
XMs3p cft TRK ng10 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (PMOS half)
XMs2 cfb TRK vq VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly bottom to vq while TRK is high (vq = V_GS9, low: NMOS alone)
XMs4 cfb trkb v1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly bottom to v1 while TRK is low
* ---- hold state: HOLD_N low when the clock is lost (sar_clkdet, a few conversions after the last TRK
* edge; also in reset and until the clock runs after it). Mswhb makes Mb3 a plain diode (nb3g = nb3)
* and Mh ties M10's gate to it, so M10 mirrors Mb3 1:1 by conduction, whatever TRK does.
* Mh is a resistor, not a switch: R_h = L/(W mu_p Cox (V_SG - |V_tp|)), 2-5 Mohm over the corners
* (V_SG = ng10, its gate at VSS). Its bounds: R_h (Cbat + Cfly) far below the 10 nF crossover
* (~0.1 MHz), so that the hold state's loop is the running one (TRK low: Cbat beside Cfly, no path to
* AC ground; a shorter Mh damps v1 through Cbat, which the running buffer does not, and the loop
* judged in hold reads optimistic: doc/failures.md 57), and the gate leakage of M10, Mh and the
* switches on ng10 (tens of pA) times R_h well inside the 5 mV that M10's gate may stand off its
* refreshed value (row buf_hold_ng10; the 20 pF gain margin follows that offset). W at the minimum
* keeps its own gate area (leakage, and capacitance on ng10) small for that R (doc/failures.md 58).
XMswhb nb3g HOLD_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shorts MRb in hold (beside Mswtb, as Mswb in reset): Mb3 a diode
XMh ng10 HOLD_N nb3 nb3 sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak path, 2-5 Mohm (see above); well on nb3, the low-impedance end; drawn upright
.ends sar_refbuf
