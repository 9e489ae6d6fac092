* sar_comp: NMOS-input StrongARM comparator with a NAND SR latch (IHP SG13G2, sg13_lv).
* Fires on CLKC rising, resets (all internal nodes to VDD) while CLKC is low. The NAND latch holds
* the decision until the next one. OUTP = 1 when V(XP) > V(XN).
* Input common mode VCMT = 0.54 V (sar_refstring: every top plate >= 50 mV inside both rails at 1.08 V).
* Each input sees the CDAC top plate (about 1.2 pF).
* Nodes: TAIL (tail drain), DP/DN (input pair drains, integration nodes), QN/QP (latch outputs,
* reset high; QN falls first when XP > XN), SNB/RNB (buffered QN/QP, the SR latch's inputs).
* Junction data on every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u), ng = 1.
.subckt sar_comp VDD VSS XP XN CLKC OUTP OUTN
* tail switch: narrow, so that TAIL falls over about 0.5 ns: the input pair's Cgs kicks both top plates
* by about 18 mV, and at 4 um the kick came faster than the CDAC bottom plates could follow, 11 mV apart
* on the two sides (doc/failures.md); at 1 um the decision takes 0.77 ns at 0.5 LSB at tt (cmp_noise)
XM0 TAIL CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: L = 0.5 um from the ss_cold sweep (reverse short-channel: Vth 0.39 V at ss_cold
* against 0.54 V at 0.13 um); W = 8 um for gm/ID about 9 at VCMT and the input-referred noise
XM1 DP XP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 DN XN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cross-coupled NMOS: minimum length for regeneration speed, 2 um for gm/C
XM3 QN QP DP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 QP QN DN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled PMOS: same size as the NMOS pair; restores the high output to VDD
XM5 QN QP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 QP QN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset switches: 1 um resets 40 fF to VDD in well under the 31 ns low half of a 16 MHz strobe
XM7 QN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 QP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 DP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 DN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* integration capacitors: 30 fF each (4.4 x 4.4 um cap_cmim, top plate on the node): with the
* ~15 fF of junctions and gates they set the integration time, and with it the noise
* (vn^2 ~ 4kT gamma / ((gm/ID) Cx Vthn), about 0.3 mV rms) at 2 x 45 fF x VDD^2 a decision
XCXP DP VSS cap_cmim w=4.4u l=4.4u
XCXN DN VSS cap_cmim w=4.4u l=4.4u
* buffers: two inverters a side, so that QN and QP see one fixed, state-independent inverter
* input each (a NAND input's load depends on the latch state and tipped 0.8 mV decisions); first
* stage small (0.5/0.75 um) to load QN/QP little, second at kit inverter size to drive the latch
XB1P QNB QN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB1N QNB QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P SNB QNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XB2N SNB QNB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XB3P QPB QP VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB3N QPB QP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4P RNB QPB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XB4N RNB QPB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* NAND SR latch (own devices, kit inverter sizes 0.74/1.12 um at 0.13 um): active-low set SNB
* (follows QN), reset RNB (follows QP); both high during the comparator's reset: decision held
* OUTP = NAND(SNB, OUTN)
XL1P OUTP SNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL2P OUTP OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL1N OUTP SNB SP VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XL2N SP OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* OUTN = NAND(RNB, OUTP)
XL3P OUTN RNB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL4P OUTN OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XL3N OUTN RNB SN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XL4N SN OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* wire estimates
Cw_TAIL TAIL VSS 1f $ wire estimate: ~10 um Metal1
Cw_DP DP VSS 1f $ wire estimate: ~10 um Metal1
Cw_DN DN VSS 1f $ wire estimate: ~10 um Metal1
Cw_QN QN VSS 2f $ wire estimate: ~20 um Metal2
Cw_QP QP VSS 2f $ wire estimate: ~20 um Metal2
Cw_OUTP OUTP VSS 2f $ wire estimate: ~20 um Metal2
Cw_OUTN OUTN VSS 2f $ wire estimate: ~20 um Metal2
.ends sar_comp
