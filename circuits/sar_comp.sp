* sar_comp: comparator of the SAR ADC: a low-gain preamplifier with output offset storage ahead of an
* NMOS-input StrongARM latch and a NAND SR latch (IHP SG13G2, sg13_lv). Hand-written.
*
* Ports
*   XP, XN      CDAC top plates (about 1.2 pF each); both at VCMT while PHI is high
*   CLKC        strobe: the latch fires on CLKC rising and resets (inner nodes to VDD) while it is low
*   PHI         storage phase (PHI_TOP): high while the converter tracks
*   VCMT        the top plates' common mode (0.54 V), the latch inputs' level during storage
*   IBIAS       bias current sunk from sar_bias (constant-gm share) into the diode MB
*   OUTP, OUTN  NAND latch outputs, held between strobes; OUTP = 1 when V(XP) > V(XN)
*
* Offset storage (output offset storage, OOS). While PHI is high the top plates sit at VCMT, the
* preamplifier amplifies its own offset Vos1 to A1*Vos1 at OP/ON, and the switches SWP/SWN hold the latch
* inputs LP/LN at VCMT: Cc stores A1*Vos1 (and the preamplifier's systematic output difference). When PHI
* falls the latch inputs float on Cc, and a top-plate difference vin reaches the latch as
*   v(LP) - v(LN) = A1 * a * vin,   a = Cc / (Cc + Cin2 + Cpar)   (the coupling's division)
* so the input-referred offset is what storage cannot remove:
*   Vos = Vos2 / (A1 a)  +  dQinj / (Cc A1 a)
* Vos2 the latch's own offset, dQinj the two storage switches' injection mismatch. Vos1 drops out.
* Preamplifier gain with diode loads MD and cross-coupled loads MX (same L, W ratio k = Wx/Wd):
*   A1 = gm1 / (gmd - gmx) = (gm/ID)_1 (1 + k) / ((gm/ID)_d (1 - k))      k < 1: no hysteresis
* (each side's current I splits I/(1+k) into MD, kI/(1+k) into MX), and its output time constant
* tau = C_OP / (gmd - gmx) = C_OP A1 / gm1 rises with A1. From a small-signal start each bit settles
* in a few tau within the 94 ns from the DAC's move to the next strobe; an equalizer zeroes OM-OPL
* after every decision (below), so no bit starts from the last one's saturated output.
* Noise: the preamplifier's white noise appears twice (stored at PHI's fall, and at the decision) and
* the switches' kT/Cc once, both divided by A1 a at the input; the latch's own noise is divided by A1 a.
* Junction data on every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u), ng = 1.
.subckt sar_comp VDD VSS XP XN CLKC PHI VCMT IBIAS OUTP OUTN
* ---- preamplifier ----
* bias diode: takes sar_bias's share (a quarter of its core current); 0.5 um of the tail's 2 um: the
* tail carries four times the share, so the bias line costs VDDR a quarter of the preamplifier's current
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail: long, so that it stays saturated with ~0.15 V across it at VCMT (weak inversion)
XMT PT IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: weak inversion (gm/ID near 20) at ~1.2 uA a side; L = 0.5 um (low Vth by the reverse
* short-channel effect) leaves the tail its headroom at VCMT; W = 8 um: 4 um2 of gate on each top
* plate (part of its parasitic, which scales input and DAC alike); its own offset is stored
XM1 OM XP PT VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 OPL XN PT VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* loads: diode MD and cross-coupled MX, k = Wx/Wd = 0.8, same L (k is a width ratio, so it holds over
* process and temperature). L = 1 um puts the PMOS nearer strong inversion than the input pair (lower
* gm/ID: more gain) while the output's common mode, VDD - Vsg, leaves the pair in saturation at 1.08 V.
* k = 0.8 gives A1 (1+k)/(1-k) = 9 times the pair-to-load gm/ID ratio. k is bounded by the storage:
* while PHI is high the output drives all of Cc, tau_s = (Cc + C_OP) A1 / gm1, and the tracking phase
* (250 ns) must take the output from the last conversion's saturated state to A1 Vos1; at k = 0.8 and
* Cc = 100 fF what is left at PHI's fall is a small part of an LSB at the input (doc/failures.md 82)
XMD1 OM OM VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 OPL OPL VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1 OM OPL VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMX2 OPL OM VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* ---- storage: Cc and the switches ----
* Cc: 100 fF (8.2 x 8.2 um cap_cmim): large against the latch pair's off-state gate (the division a)
* and against the charge the strobe kicks into the floating latch inputs through that pair, small
* enough for the storage time constant tau_s above (in the decisions the preamplifier sees Cc in
* series with LP's own capacitance only). Top plate (PLUS, the low-parasitic side) on the floating
* latch input. OPL (XN's drain) drives LP: the pair inverts.
XCCP LP OPL cap_cmim w=8.2u l=8.2u
XCCN LN OM cap_cmim w=8.2u l=8.2u
* storage switches: transmission gates at L = 0.5 um, as the sampler's top-plate switches on the same
* VCMT: the kit's reverse short-channel effect lowers Vth at that length, so both halves conduct at
* 0.54 V on a 1.08 V supply at ss_cold (DR-5; at 0.13 um neither does); 0.5/1 um: R Cc a small part of
* the 250 ns tracking phase, and a channel charge whose mismatch, on Cc and divided by A1 a, is a
* few uV at the input
XSWPN LP PHIT VCMT VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWPP LP PHIB VCMT VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSWNN LN PHIT VCMT VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSWNP LN PHIB VCMT VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the switches' gates from one chain (PHIB = !PHI, PHIT = !PHIB), so that the two halves open together
XIP PHIB PHI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN PHIB PHI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XITP PHIT PHIB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XITN PHIT PHIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- StrongARM latch on LP/LN ----
* tail switch: narrow, so that TAIL falls over about 0.5 ns and the kick on LP/LN stays small
XM0 TAIL CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: L = 0.5 um (reverse short-channel: low Vth at VCMT); W = 16 um: its offset, divided by
* A1 a, is the largest term left, and its gate loads only the floating LP/LN behind Cc
XM3 DP LP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM4 DN LN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* cross-coupled NMOS: 2/0.3 um: the latch's own offset falls with their area (Vth sigma ~ A_VT/sqrt(WL))
* and the preamplifier's gain leaves the decision time (CLKC rise to output) far inside its row
XM5 QN QP DP VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 QP QN DN VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled PMOS: same size as the NMOS pair; restores the high output to VDD
XM7 QN QP VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 QP QN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset switches: 1 um resets 40 fF to VDD in well under the 31 ns low half of a 16 MHz strobe
XM9 QN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 QP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 DP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 DN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* integration capacitors: 15 fF each (3.1 x 3.1 um cap_cmim): with the ~15 fF of junctions and gates
* they set the integration time and the latch's own noise, vn^2 ~ 4kT gamma / ((gm/ID) Cx Vthn), which
* reaches the input divided by A1 a; each decision costs 2 (Cx + Cj) VDD^2
XCXP DP VSS cap_cmim w=3.1u l=3.1u
XCXN DN VSS cap_cmim w=3.1u l=3.1u
* buffers: two inverters a side, so that QN and QP see one fixed, state-independent inverter input each
* (a NAND input's load depends on the latch state); first stage small to load QN/QP little, second at
* kit inverter size to drive the latch
XB1P QNB QN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB1N QNB QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P SNB QNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XB2N SNB QNB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XB3P QPB QP VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB3N QPB QP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4P RNB QPB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XB4N RNB QPB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* NAND SR latch (kit inverter sizes 0.74/1.12 um at 0.13 um): active-low set SNB (follows QN), reset RNB
* (follows QP); both high during the comparator's reset: decision held. OUTP = NAND(SNB, OUTN)
XL1P OUTP SNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL2P OUTP OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL1N OUTP SNB SP VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XL2N SP OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* OUTN = NAND(RNB, OUTP)
XL3P OUTN RNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL4P OUTN OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL3N OUTN RNB SN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XL4N SN OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* ---- preamplifier equalizer: shorts OM-OPL from the decision until CLKC falls ----
* The DAC moves at CLKC's fall, so the preamplifier starts every bit from zero difference rather than
* from the last bit's saturated output (which it would leave at its slow 1/(1-k) rate): no memory of the
* previous residue. EQ = NAND(SNB, RNB): high once the latch has decided (one of SNB/RNB low), low in
* the reset phase, so it never acts during the integration that reads OM-OPL. Minimum-size gates and
* a 0.3 um transmission gate: ~10 kohm against ~20 fF, shorted within the strobe's high half.
XEQ1P EQ SNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQ2P EQ RNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQ1N EQ SNB EQS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQ2N EQS RNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQIP EQB EQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEQIN EQB EQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSEQN OM EQ OPL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSEQP OM EQB OPL VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- wire estimates ----
Cw_PT   PT   VSS 1f $ wire estimate: ~10 um Metal1
Cw_OM   OM   VSS 3f $ wire estimate: ~30 um Metal1/Metal2 to Cc and the equalizer
Cw_OPL  OPL  VSS 3f $ wire estimate: ~30 um Metal1/Metal2 to Cc and the equalizer
Cw_LP   LP   VSS 2f $ wire estimate: ~20 um Metal2 Cc to the latch pair
Cw_LN   LN   VSS 2f $ wire estimate: ~20 um Metal2 Cc to the latch pair
Cw_PHIB PHIB VSS 1f $ wire estimate: ~10 um Metal1
Cw_PHIT PHIT VSS 1f $ wire estimate: ~10 um Metal1
Cw_EQ   EQ   VSS 1f $ wire estimate: ~10 um Metal1
Cw_EQB  EQB  VSS 1f $ wire estimate: ~10 um Metal1
Cw_TAIL TAIL VSS 1f $ wire estimate: ~10 um Metal1
Cw_DP   DP   VSS 1f $ wire estimate: ~10 um Metal1
Cw_DN   DN   VSS 1f $ wire estimate: ~10 um Metal1
Cw_QN   QN   VSS 2f $ wire estimate: ~20 um Metal2
Cw_QP   QP   VSS 2f $ wire estimate: ~20 um Metal2
Cw_OUTP OUTP VSS 2f $ wire estimate: ~20 um Metal2
Cw_OUTN OUTN VSS 2f $ wire estimate: ~20 um Metal2
.ends sar_comp
