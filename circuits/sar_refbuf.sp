* sar_refbuf: reference buffer, a two-stage amplifier with embedded capacitor-multiplier compensation
* (after "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM Frequency Compensation",
* Sections II-A and III). Hand-written; repeated fingers are written out one a line.
*
* Unity-gain follower when INN is tied to OUT (the top ties them; INN is a port of its own so that the
* loop bench can break the tie with a probe). INP = VREF_IN (0.8 V), OUT = VREF (pin, 20 pF .. 10 nF).
* IBIAS: sar_bias sources ~2.45 uA (tt; 1.55 ss_cold, 3.86 ff_hot, constant gm) INTO this pin (Mb1, an NMOS diode, takes it to VSS).
* RST_N low shorts MR (and its replica MRb), so Cbat starts at its bias (DR-7).
* TRK: high while the converter tracks (the top ties it to SMP: 250 ns every 2 us). It runs the Cbat
* refresh of Revision 2 (b), a flying capacitor: while TRK is high, Cfly is charged between nb3g (the
* replica's gate, tied to nb3 by Mswtb then) and vq (v1's quiescent level, a diode of M9's finger);
* while TRK is low, Cfly sits across Cbat (M10's gate to v1). Each conversion moves Cbat's voltage
* half-way to nb3g - vq, whatever v1 is doing then, so charge lost through MR in a falling slew or
* to leakage is restored within a few conversions, and M10 keeps its class-AB drive through a long
* rising slew (a refresh that shorted M10's gate to nb3 re-biased Cbat at v1's slewing level and
* left M10 at its quiescent current: doc/failures.md 36). VREF carries no reference load while TRK
* is high. With TRK held high and RST_N high (clock stopped while tracking) Cbat floats and M10's
* gate rides on leakage: at ss_cold the .op then has VREF at 0.25 V (buf_loop --at trk=1 finds no
* unity crossing); on the extracted core tt and ff_hot give 20 pF PM 61.6/59.3 deg, GM 12.3/9.4 dB
* (signoff sim on the tree of a62e835; signoff/pending refbuf_idle_tracking). The macro's reset
* (RST_N low, Msw) or a running clock defines the state. TRK is inverted by a minimum inverter (Mti).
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
* Sizing (chosen from buf_loop and buf_kick runs at the three corners, doc/failures.md 34): at tt
* Gm1 162 uS, Gmb 243 uS (Gmb/Gm1 1.5, DR-10), Rb 12.8 kohm (GmbRb 3.1), Cb 0.98 pF, A1 19.5. The 20 pF
* recovery (R-2) asks for a fast local loop: few mirror fingers (small Cpb) and twice the first cut's
* bias; at 20 pF the local loop's unity gain nears the multiplier's own poles (eq. (2), (3)), so Cp1 is
* raised by a MIM on v1 (the remedy of Section II-B: 0.32 pF, plus the drawn core's 0.13 pF of v1 wiring
* to VSS, where the schematic had 0.6 pF and no wiring); more Cp1 or less Cb costs the 100 pF
* margin (eq. (11)), more Cb or Rb costs the 20 pF gain margin.
* make size (schematic .op at each corner, without the drawn wiring; nodal equations of this circuit,
* sizing/loop.py): lowest PM 54.7/51.4/56.3 deg near 100-220 pF (tt/ss_cold/ff_hot), buf_loop on the
* schematic beside it 53.5/50.1/54.4 deg, on the extracted core 44.1/41.1/45.0 deg; the reference
* document's (5)/(8) read 35.1/36.3/38.0 deg and (10)/(11) 38.1/33.9/40.1 deg (asymptotes that meet
* where this minimum lies, failures 35). DR-11's ratio A1 Cp1/((GmbRb-1)Cb) is 5.1/6.0/4.8 on the
* schematic (target <= 2.8): not met, the extracted core's minimum meets 40 deg. 20 pF decay rate at
* ss_cold 69.6 Mrad/s (budget 22). 10 nF bandwidth identity: 139/105/128 kHz (make size in the
* sign-off run of 2e3c06d); the 10 nF step rides on the class-AB peak (buf_step on the extracted core,
* same run: 306/444/227 uA sourced, 628/618/548 uA sunk). No v1 clamp is in
* this cell (the three clamp attempts, failures 27, were not kept): the refresh restores Cbat
* after MR has discharged it, so make size carries none.
* Gate leakage: the kit models gate tunnelling; 1-50 pA flow into M10's 30 um gate from its source.
* A lone diode-connected MR then lifts M10's gate by 0.04-0.14 V in the DC state (M10 nearly off
* at ss_cold). Mb3 is therefore a full replica of M10 (same fingers, current, leakage), made
* diode-connected through a replica MRb: both gates sit the same step above nb3, and M10 mirrors
* Mb3 1:1 in the long-term DC state as well. MR/MRb are 4/0.3 um with their well on their source
* (the gate-side node), so the two steps agree within 5 mV at every corner.
* Wide devices are repeated fingers of ng=1: the kit's PMOS model loses its current above about
* 12 um a finger, and the NMOS current per um grows with finger width, so ratioed devices use the
* same finger (NMOS sinks 2/2 um, M7/M8/M9 5/2 um, M10/Mb3 5/0.3 um).
* Currents at tt (IBIAS 2.45 uA, units 2.6 uA; .op of make size, TRK low): tail 15.7, M3/M4 23
* each, M7/M8 15 each, M9 ~12 and M10 ~14 (M9 + the string's 2 uA; M10's gate a few mV below its
* replica's, the refresh's vq and the leakage of its switches), Mb3 11.5, vq branch 5, bias branches
* 2 x 2.6: 81 uA from VDD (46 ss_cold, 126 ff_hot; budget 90 uA at tt, RV2-5). With the TRK train
* (wake's steady state) 80 uA. Mb3 is M10's 1:1 replica, not RV2-5's 1:4 (the 1:4 replica left the
* DC state at -40 C undefined, failures 27). The common-mode buffers' 0.5 uA bias from VREF
* (sar_cmbuf) is not in the buffer benches: a quarter of the string's 2 uA.
* Drawn: layout/sar_refbuf.py (the kit's PCells; placement, matching and wiring there). The benches
* simulate the extracted core (signoff's extraction: devices and wiring capacitance, 0.86 pF in all),
* so this file carries no estimated wire loads. The drawn core's wiring puts about 0.13 pF on v1 to VSS
* (Cbat's bottom plate over its Metal4 shield), which is part of Cp1's work: Cp1 was 20 um a side
* before the layout (doc/failures.md 46).
* Measured on the extracted core (signoff sim signoff/sar_adc.toml BENCH --corner tt|ss_cold|ff_hot,
* layout/sar_refbuf.py as in this commit; the bias, string and neighbours are their schematics):
*   buf_loop PM/GM: 20 pF 59.7/11.8, 55.5/15.4, 55.6/11.4 deg/dB; 100 pF 44.1, 41.1, 45.0 deg (ss_cold
*   68/150/220 pF: 42.5/41.1/42.4); 1 nF 60.6, 59.3, 66.8 deg; 10 nF 85.5, 85.2, 88.1 deg;
*   pad 1 nF with 20 pF / 10 nF >= 87 deg, GM >= 18 dB. TRK held high: see above (schematic).
*   buf_step (TRK train as in the macro) 20 pF 0.11/0.21/0.13 us; 10 nF 10.1/9.5/14.5 us; supply
*   current after the steps within 1.6 % of quiescent (buf_iq_step). buf_sysoff +0.84/-0.44/+1.08 mV.
*   buf_offset sigma 1.90 mV (30 samples, tt). buf_kick: MSB kick -6.5/-6.6/-6.4 LSB,
*   +0.002/+0.035/-0.000 LSB after 156 ns. wake: ready 4.4/6.4/2.4 us after power-up with 20 pF,
*   30/16/45 us with 10 nF.
* Every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).
.subckt sar_refbuf VDD VSS INP INN OUT IBIAS RST_N TRK
* ---- bias distribution: NMOS sinks are 2/2 um units of IBIAS (2.6 uA at tt) ----
XMb1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ input diode: IBIAS from sar_bias, 2.6 uA at tt (unit of all NMOS sinks)
XMb8_1 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ tail 15.7 uA at tt (6 units): Gm1 162 uS, Gmb/Gm1 1.5 (DR-10: <= 2)
XMb8_2 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 2 of 6)
XMb8_3 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 3 of 6)
XMb8_4 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 4 of 6)
XMb8_5 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 5 of 6)
XMb8_6 ntail IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 6 of 6)
XMb2 pb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into Mb4
XMb4 pb3 pb3 VDD VDD sg13_lv_pmos w=1.25u l=4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   $ PMOS diode, gate line of M3/M4 (each 2 x 6.4/4: 10.24x, 23 uA at tt)
XMb5 pcas IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one unit into Mb6
XMb6 pcas pcas VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ weak diode: cascode gate low enough that M3/M4 stay saturated
XMb7_1 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 4 units into Mb3 (11.5 uA at tt): M10's quiescent current = M9's + the string's 2 uA
XMb7_2 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 2 of 4)
XMb7_3 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 3 of 4)
XMb7_4 nb3 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (finger 4 of 4)
* Mb3: replica of M10, diode-connected through MRb (replica of MR) so the gate leakage cancels
XMb3_1 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ replica of M10 (same fingers and current); short L: small gate (paper III-A)
XMb3_2 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 6)
XMb3_3 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 6)
XMb3_4 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 6)
XMb3_5 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 5 of 6)
XMb3_6 nb3 nb3g VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 6 of 6)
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
XM3_1 nf1 pb3 VDD VDD sg13_lv_pmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u   $ folding source 23 uA at tt (10.24x Mb4); L = 4 um, strong inversion: gm3 < Gm1, 51 um2 (offset)
XM3_2 nf1 pb3 VDD VDD sg13_lv_pmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u   $ (finger 2 of 2)
XM4_1 nf2 pb3 VDD VDD sg13_lv_pmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u   $ matched to M3
XM4_2 nf2 pb3 VDD VDD sg13_lv_pmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u   $ (finger 2 of 2)
XM5 vb pcas nf1 VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ cascode; short L: little drain cap on vb
XM6 v1 pcas nf2 VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ cascode; little drain cap on v1 (Cp1)
XM7_1 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ folding mirror 15 uA, weak inversion (DR-10); 4 x 5/2 = 40 um2: few fingers keep Cpb small (fast multiplier poles, recovery)
XM7_2 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 4)
XM7_3 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 4)
XM7_4 vb g VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 4)
XM8_1 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ matched to M7; its gate is Cpb (~0.3 pF)
XM8_2 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 4)
XM8_3 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 4)
XM8_4 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 4)
* ---- embedded capacitor multiplier ----
XRb vb g VSS rppd w=0.5u l=25u b=0   $ 12.8 kohm at tt: Gmb*Rb 3.1 (paper III-C: near 4); longer trades 20 pF GM for 100 pF PM (failures 34)
XCb g OUT cap_cmim w=25.5u l=25.5u   $ 0.98 pF at tt, sub-picofarad (DR-10): larger lifts the 100 pF PM, lowers the 20 pF GM (failures 34); top plate on g
* ---- class-AB output stage ----
XM9_1 OUT v1 VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ M7's finger: ~9 uA at tt near M7's current density, Vgs9 ~ Vgs7 (DR-1)
XM9_2 OUT v1 VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 2)
XM10_1 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 1:1 with Mb3, 11.5 uA at tt; weak inversion for Vsd,sat < 0.12 V, wide for a large peak current (DR-14)
XM10_2 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 2 of 6)
XM10_3 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 3 of 6)
XM10_4 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 4 of 6)
XM10_5 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 5 of 6)
XM10_6 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ (finger 6 of 6)
XCp1 v1 VSS cap_cmim w=14.5u l=14.5u   $ 0.32 pF shunt on v1 (paper II-B, eq. (3): raises Cp1 so the local loop keeps its margin at 20 pF); with v1's drawn wiring to VSS (Cbat's bottom plate over its shield, 0.13 pF) about the 0.5 pF that this sizing needs; more costs the 100 pF PM (eq. (11)); sized on the extracted core (doc/failures.md 46)
XCbat ng10 v1 cap_cmim w=36.5u l=36.5u   $ 2 pF battery, top plate on M10's gate (10x M10's gate; with Cfly 4 pF while TRK is low)
XMR nb3 nb3 ng10 ng10 sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ diode-connected MR (gate and drain on nb3): conducts when ng10 rises; sized to hold ng10 within 10 mV of the replica
XMsw ng10 RST_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ shorts MR while RST_N is low (DR-7)
* ---- Cbat refresh by a flying capacitor (Revision 2 (b)) ----
* TRK high: Cfly between nb3g and vq; TRK low: Cfly across Cbat (see the header). Switch widths:
* 0.5/1 um TGs took more than 250 ns to charge 2 pF at ss_cold (nb3g near 0.6 V); 2/4 um put a
* 1 mV VREF glitch on 20 pF at every TRK edge and moved the .op's Cbat through their leakage.
XMq vq pb3 VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ 2 units of Mb4 into the vq diode (~M9's finger current at tt)
XMqd vq vq VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ M9's finger, diode: vq = V_GS9
XCfly cft cfb cap_cmim w=36.5u l=36.5u   $ 2 pF, as Cbat: half of the error each conversion (1 pF: 12 us to converge after power-up, ss_cold)
XMs1n cft TRK nb3g VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly top to nb3g while TRK is high (TG: 0.5-1.0 V over corners)
XMs1p cft trkb nb3g VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (PMOS half)
XMs3n cft trkb ng10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly top to M10's gate while TRK is low (TG)
XMs3p cft TRK ng10 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (PMOS half)
XMs2 cfb TRK vq VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly bottom to vq while TRK is high (0.3 V: NMOS alone)
XMs4 cfb trkb v1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ Cfly bottom to v1 while TRK is low
.ends sar_refbuf
