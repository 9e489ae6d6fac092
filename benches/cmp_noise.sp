cmp_noise: sar_comp input-referred noise (estimate from .noise), decision time at 0.8 mV, power, kick
* Hand-written. Three copies of the comparator, on their own supplies, each biased from its own
* sar_bias (ICMP share; the buffer's and the detector's shares into diode loads as in their blocks):
*  XDUT, transient: PHI (PHI_TOP, through 1 kohm and two kit inverters, the stages of sar_phases'
*    buf_2) high until 10 ns, so that the preamplifier stores its offset with both inputs at VCMT; CLKC at 16 MHz through 1 kohm and two kit
*    inverters, strobes 1..3 at 67.5, 130 and 192.5 ns; each input from a bench source through 1 kohm onto
*    the CDAC top-plate load (1.2 pF). From 12 ns the inputs are -0.8 mV apart (0.5 LSB), and at each
*    CLKC fall (the DAC's move in the converter, 94 ns before the next strobe) the difference changes
*    sign: strobe 2 must set OUTP, strobe 3 OUTN. Gives
*      t_int       CLKC rise to the latch pair's drains falling one NMOS threshold (0.45 V) below VDD
*      t_dec_ns    CLKC rise to the new output at VDD/2, worse of strobes 2 and 3
*      p_uw        VDD x (the comparator's mean supply current over strobe 2's period + its ICMP share,
*                  which sar_bias draws from its own supply in the top)
*      kick_mv     the top plates' largest move during strobe 2 and 3's high halves from their value
*                  just before the strobe (the latch's kick as it reaches the CDAC through the preamplifier)
*  XNZ, .noise at the decision: CLKC high, PHI low, both inputs at VCMT from ideal bench sources (the
*    CDAC's kT/C is budgeted apart). The latch's integration-phase operating point is held by bench
*    sources on its inner nets: QN, QP at VDD (regeneration not begun), DP, DN at VDD - 0.225 V (halfway
*    through the 0.45 V integration swing). The latch inputs LP/LN, which float on Cc in the converter,
*    are held at VCMT through 1 Gohm each (bench only: the storage switches left them there; the
*    resistors' corner, ~0.4 kHz, lies far below the 100 kHz where the integration starts, and their
*    noise above it is negligible). Output: the differential current into DP/DN (a CCVS of the
*    holding sources' currents); its density S_o(f) is weighted by the latch integrator's
*    |sinc(pi f t_int)|^2, integrated from 100 kHz (slower drift is common to a 2 us conversion and its
*    storage, and cancels) to 100 GHz, and referred to the input by the signal's gain H0 to that output
*    at 100 kHz (an .ac: the input difference has settled when the strobe comes, so the signal sees H0
*    while the noise of the preamplifier, the coupling and the latch has its own bandwidths):
*      vn_dec^2 = integral S_o(f) sinc^2(pi f t_int) df / H0^2
*  XST, .noise in the storage phase: PHI high (storage switches on), CLKC low, both inputs at VCMT. The
*    noise frozen on Cc when PHI falls is the differential voltage across the two Cc,
*    (OPL - LP) - (OM - LN), with all its bandwidth (the switch opens in well under a ns): its output
*    density integrated from 100 kHz to 100 GHz gives the stored variance; it enters the decision as a
*    step at OPL-OM, so it is referred to the input by the preamplifier's gain A1 (an .ac of XNZ from the
*    input to OPL-OM at 100 kHz).
*  vn_mv_rms = sqrt(vn_dec^2 + vn_sto^2): the decision's noise and the stored noise (the preamplifier's
*    white noise twice, the switches' kT/Cc once). Printed apart as vn_dec_mv and vn_sto_mv.
* VCMT = 0.54 V (sar_refstring: every top plate >= 50 mV inside both rails at 1.08 V).
.param vcmt = 0.54

Vdd VDD 0 {vdd}
Vddn VDDN 0 {vdd}
Vdds VDDS 0 {vdd}
Vddc VDDC 0 {vdd}
Vddb VDDB 0 {vdd}
Vss VSS 0 0
Vcmt VCMT 0 {vcmt}

* ---- bias: one sar_bias per copy, its other shares loaded as in the top ----
Xbias VDDB VSS ibuf idet icmp_s sar_bias
XMLb ibuf ibuf VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ the buffer's IBIAS diode (sar_refbuf XMb1)
XMLd idet idet VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ stands for the detector's IBIAS input
Vicmp icmp_s icmp 0                   $ ammeter: the comparator's ICMP share
Cw_icmp icmp VSS 10f
Xbiasn VDDB VSS ibufn idetn icmpn sar_bias
XMLbn ibufn ibufn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLdn idetn idetn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbiass VDDB VSS ibufs idets icmps sar_bias
XMLbs ibufs ibufs VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLds idets idets VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- transient copy ----
* storage phase: PHI_TOP as sar_phases drives it
Vph ph_src 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)
Rph ph_src ph0 1k
Xph1 ph1 ph0 VDDC VSS sg13g2_inv_1
Xph2 PHI ph1 VDDC VSS sg13g2_inv_2
Cw_phi PHI VSS 12f
* 16 MHz strobe: 0.2 ns edges through 1 kohm, then two kit inverters (as sar_phases drives CLKC)
Vclk ck_src 0 PULSE(0 {vdd} 67.5n 0.2n 0.2n 31.05n 62.5n)
Rclk ck_src ck0 1k
Xck1 ck1 ck0 VDDC VSS sg13g2_inv_1
Xck2 CLKC ck1 VDDC VSS sg13g2_inv_2
* inputs: 0 in storage, -0.8 mV from 12 ns, then the sign changes at strobe 1's and 2's CLKC fall
Vxp xp_src 0 PWL(0 {vcmt} 12n {vcmt} 13n {vcmt-0.4m} 99n {vcmt-0.4m} 100n {vcmt+0.4m} 161.5n {vcmt+0.4m} 162.5n {vcmt-0.4m})
Vxn xn_src 0 PWL(0 {vcmt} 12n {vcmt} 13n {vcmt+0.4m} 99n {vcmt+0.4m} 100n {vcmt-0.4m} 161.5n {vcmt-0.4m} 162.5n {vcmt+0.4m})
Rxp xp_src XP 1k
Rxn xn_src XN 1k
* CDAC top plates (about 1.2 pF a side)
Ctp XP VSS 1.2p
Ctn XN VSS 1.2p
XDUT VDD VSS XP XN CLKC PHI VCMT icmp OUTP OUTN sar_comp
* next stage: sar_ctrl's input inverters (kit cells)
Xlp outp_b OUTP VDDC VSS sg13g2_inv_1
Xln outn_b OUTN VDDC VSS sg13g2_inv_1

* ---- noise copy at the decision ----
Vnp nxp 0 DC {vcmt} AC 1
Vnn nxn 0 DC {vcmt}
Cnp nxp VSS 1.2p
Cnn nxn VSS 1.2p
Vphn phn 0 0
XNZ VDDN VSS nxp nxn VDDN phn VCMT icmpn noutp noutn sar_comp
Xnlp noutp_b noutp VDDC VSS sg13g2_inv_1
Xnln noutn_b noutn VDDC VSS sg13g2_inv_1
* integration-phase operating point held on the inner nets (bench only)
Vhqn xnz.qn 0 {vdd}
Vhqp xnz.qp 0 {vdd}
Vhdp hdp xnz.dp 0
Vhdn hdn xnz.dn 0
Vhp hdp 0 {vdd - 0.225}
Vhn hdn 0 {vdd - 0.225}
Hdiff nzout 0 poly(2) Vhdp Vhdn 0 1 -1
* the floating latch inputs' level (bench only, see the header)
Rhlp xnz.lp VCMT 1G
Rhln xnz.ln VCMT 1G
* the preamplifier's differential output, for its gain (bench only, no load)
Eapre apre 0 xnz.opl xnz.om 1

* ---- noise copy in the storage phase ----
Vsp sxp 0 DC {vcmt} AC 1
Vsn sxn 0 DC {vcmt}
Csp sxp VSS 1.2p
Csn sxn VSS 1.2p
Vphs phs 0 {vdd}
Vcks cks 0 0
XST VDDS VSS sxp sxn cks phs VCMT icmps soutp soutn sar_comp
Xslp soutp_b soutp VDDC VSS sg13g2_inv_1
Xsln soutn_b soutn VDDC VSS sg13g2_inv_1
* the voltage stored across the two Cc (bench only, no load)
Ecc ccd 0 poly(4) xst.opl 0 xst.lp 0 xst.om 0 xst.ln 0 0 1 -1 -1 1

.control
shell sh $ROOT/benches/wall.sh start
* -- transient: integration time, decision time, power, kick --
tran 10p 227.5n
let vdd_v = v(VDD)
let half = vdd_v[0] / 2
let vthr = vdd_v[0] - 0.45
meas tran tck2 when v(CLKC)=half rise=2
meas tran tck3 when v(CLKC)=half rise=3
meas tran tdp2 when v(xdut.dp)=vthr fall=2
meas tran tdn2 when v(xdut.dn)=vthr fall=2
meas tran tdp3 when v(xdut.dp)=vthr fall=3
meas tran tdn3 when v(xdut.dn)=vthr fall=3
meas tran tp2 when v(OUTP)=half rise=1 from=122n
meas tran tn3 when v(OUTN)=half rise=1 from=185n
meas tran vp2 find v(OUTP) at=157.5n
meas tran vn3 find v(OUTN) at=222.5n
meas tran iavg avg i(Vdd) from=130n to=192.5n
meas tran icmp avg i(Vicmp) from=130n to=192.5n
* kick: XP and XN against their values 1 ns before strobes 2 and 3, over each high half
meas tran xp2 find v(XP) at=129n
meas tran xn2 find v(XN) at=129n
meas tran xp3 find v(XP) at=191.5n
meas tran xn3 find v(XN) at=191.5n
meas tran xp2hi max v(XP) from=129n to=161n
meas tran xp2lo min v(XP) from=129n to=161n
meas tran xn2hi max v(XN) from=129n to=161n
meas tran xn2lo min v(XN) from=129n to=161n
meas tran xp3hi max v(XP) from=191.5n to=223.5n
meas tran xp3lo min v(XP) from=191.5n to=223.5n
meas tran xn3hi max v(XN) from=191.5n to=223.5n
meas tran xn3lo min v(XN) from=191.5n to=223.5n
let k2 = max(max(abs(xp2hi - xp2), abs(xp2lo - xp2)), max(abs(xn2hi - xn2), abs(xn2lo - xn2)))
let k3 = max(max(abs(xp3hi - xp3), abs(xp3lo - xp3)), max(abs(xn3hi - xn3), abs(xn3lo - xn3)))
let kick_mv = 1e3 * max(k2, k3)
let t_int = ((tdp2 + tdn2) / 2 - tck2 + (tdp3 + tdn3) / 2 - tck3) / 2
let t_dec2 = tp2 - tck2
let t_dec3 = tn3 - tck3
let t_dec_ns = 1e9 * ((t_dec2 + t_dec3) / 2 + abs(t_dec2 - t_dec3) / 2)
let p_uw = -1e6 * vdd_v[0] * iavg + 1e6 * vdd_v[0] * abs(icmp)
let cmp_ok = (vp2 gt half) * (vn3 gt half)
let t_int_ps = t_int * 1e12

* -- the preamplifier's gain at the decision (XNZ), input to OPL-OM --
ac lin 1 100k 100k
let a1 = abs(v(apre))
let hdc = abs(v(nzout))

* -- noise at the decision: weighted by the integrator's sinc^2 --
set tint = "$&tran1.t_int"
noise v(nzout) Vnp dec 40 100k 100G
setplot noise1
let fr = frequency
let xx = pi * fr * $tint
let wt = (sin(xx) / xx) * (sin(xx) / xx)
let sw = onoise_spectrum * onoise_spectrum * wt
let nn = length(fr)
let acc = 0
let k = 1
while k < nn
  let acc = acc + 0.5 * (sw[k] + sw[k - 1]) * (fr[k] - fr[k - 1])
  let k = k + 1
end
let vn_dec = sqrt(acc) / ac1.hdc

* -- noise stored on Cc: the whole band of the differential voltage across the two Cc --
noise v(ccd) Vsp dec 40 100k 100G
setplot noise3
let fr3 = frequency
let so = onoise_spectrum * onoise_spectrum
let n3 = length(fr3)
let acc3 = 0
let k = 1
while k < n3
  let acc3 = acc3 + 0.5 * (so[k] + so[k - 1]) * (fr3[k] - fr3[k - 1])
  let k = k + 1
end
let vn_sto = sqrt(acc3) / ac1.a1
let vn_d = noise1.vn_dec
let vn_mv_rms = 1e3 * sqrt(vn_d * vn_d + vn_sto * vn_sto)
let vn_dec_mv = 1e3 * vn_d
let vn_sto_mv = 1e3 * vn_sto
let a1_pre = ac1.a1

echo "cmp_noise: vn_mv_rms is an estimate from .noise at the decision's and the storage phase's operating points (ngspice has no periodic noise), the decision's weighted over the integration time from the transient"
echo "t_int_ps = $&tran1.t_int_ps"
echo "a1_pre = $&a1_pre"
echo "vn_dec_mv = $&vn_dec_mv"
echo "vn_sto_mv = $&vn_sto_mv"
echo "vn_mv_rms = $&vn_mv_rms"
echo "t_dec_ns = $&tran1.t_dec_ns"
echo "p_uw = $&tran1.p_uw"
echo "kick_mv = $&tran1.kick_mv"
echo "cmp_ok = $&tran1.cmp_ok"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
