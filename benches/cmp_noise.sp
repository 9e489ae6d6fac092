cmp_noise: sar_comp input-referred noise (estimate from .noise), decision time at 0.8 mV, power
* Two copies of the comparator, on their own supplies:
*  XDUT, transient: CLKC at 16 MHz through two kit inverters (real edges); each input from a bench
*    source through 1 kohm onto the CDAC top-plate load (1.2 pF). Strobes 1..3 see -0.8 mV, +0.8 mV,
*    -0.8 mV (0.5 LSB): strobe 2 must set OUTP, strobe 3 OUTN. Gives the integration time t_int
*    (CLKC rise to the pair's drains falling one NMOS threshold, 0.45 V, below VDD), the decision
*    time t_dec_ns (CLKC rise to the new output at VDD/2, worse of strobes 2 and 3) and the power
*    p_uw (VDD x mean supply current over strobes 2 and 3, one 16 MHz period each).
*  XNZ, .noise: CLKC held high, both inputs at VCMT from ideal bench sources (the CDAC's kT/C is
*    budgeted apart). The integration-phase operating point is held by bench sources on the inner
*    nets: QN, QP at VDD (the latch has not yet started) and DP, DN at VDD - 0.225 V (halfway
*    through the 0.45 V integration swing), so the pair is saturated and the tail in triode as in
*    the transient. The noise output is the differential current into DP/DN (a CCVS of the two
*    holding sources' currents); its input-referred density S(f) is weighted by the integrator's
*    |sinc(pi f t_int)|^2 and integrated from 100 kHz (slower drift acts as offset within a 2 us
*    conversion) to 100 GHz: vn^2 = integral S(f) sinc^2(pi f t_int) df.
* VCMT = 0.54 V (sar_refstring: every top plate >= 50 mV inside both rails at 1.08 V).
.param vcmt = 0.54

Vdd VDD 0 {vdd}
Vddn VDDN 0 {vdd}
Vddc VDDC 0 {vdd}
Vss VSS 0 0

* ---- transient copy ----
* 16 MHz strobe: 0.2 ns edges through 1 kohm, then two kit inverters (as sar_phases drives CLKC)
Vclk ck_src 0 PULSE(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
Rclk ck_src ck0 1k
Xck1 ck1 ck0 VDDC VSS sg13g2_inv_1
Xck2 CLKC ck1 VDDC VSS sg13g2_inv_2
* inputs: +-0.4 mV about VCMT, changed in the reset phases (45 ns, 108 ns)
Vxp xp_src 0 PWL(0 {vcmt-0.4m} 45n {vcmt-0.4m} 46n {vcmt+0.4m} 108n {vcmt+0.4m} 109n {vcmt-0.4m})
Vxn xn_src 0 PWL(0 {vcmt+0.4m} 45n {vcmt+0.4m} 46n {vcmt-0.4m} 108n {vcmt-0.4m} 109n {vcmt+0.4m})
Rxp xp_src XP 1k
Rxn xn_src XN 1k
* CDAC top plates (about 1.2 pF a side)
Ctp XP VSS 1.2p
Ctn XN VSS 1.2p
XDUT VDD VSS XP XN CLKC OUTP OUTN sar_comp
* next stage: sar_ctrl's input inverters (kit cells)
Xlp outp_b OUTP VDDC VSS sg13g2_inv_1
Xln outn_b OUTN VDDC VSS sg13g2_inv_1

* ---- noise copy ----
Vnp nxp 0 DC {vcmt} AC 1
Vnn nxn 0 DC {vcmt}
Cnp nxp VSS 1.2p
Cnn nxn VSS 1.2p
XNZ VDDN VSS nxp nxn VDDN noutp noutn sar_comp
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

.control
shell sh $ROOT/benches/wall.sh start
* -- transient: integration time, decision time, power --
tran 10p 165n
let vdd_v = v(VDD)
let half = vdd_v[0] / 2
let vthr = vdd_v[0] - 0.45
meas tran tck2 when v(CLKC)=half rise=2
meas tran tck3 when v(CLKC)=half rise=3
meas tran tdp2 when v(xdut.dp)=vthr fall=2
meas tran tdn2 when v(xdut.dn)=vthr fall=2
meas tran tdp3 when v(xdut.dp)=vthr fall=3
meas tran tdn3 when v(xdut.dn)=vthr fall=3
meas tran tp2 when v(OUTP)=half rise=1 from=60n
meas tran tn3 when v(OUTN)=half rise=1 from=120n
meas tran vp2 find v(OUTP) at=95n
meas tran vn3 find v(OUTN) at=160n
meas tran iavg avg i(Vdd) from=67.5n to=130n
let t_int = ((tdp2 + tdn2) / 2 - tck2 + (tdp3 + tdn3) / 2 - tck3) / 2
let t_dec2 = tp2 - tck2
let t_dec3 = tn3 - tck3
let t_dec_ns = 1e9 * ((t_dec2 + t_dec3) / 2 + abs(t_dec2 - t_dec3) / 2)
let p_uw = -1e6 * vdd_v[0] * iavg
let cmp_ok = (vp2 gt half) * (vn3 gt half)
let t_int_ps = t_int * 1e12

* -- noise at the integration-phase operating point --
set tint = "$&t_int"
noise v(nzout) Vnp dec 40 100k 100G
setplot noise1
let fr = frequency
let xx = pi * fr * $tint
let wt = (sin(xx) / xx) * (sin(xx) / xx)
let sw = inoise_spectrum * inoise_spectrum * wt
let nn = length(fr)
let acc = 0
let k = 1
while k < nn
  let acc = acc + 0.5 * (sw[k] + sw[k - 1]) * (fr[k] - fr[k - 1])
  let k = k + 1
end
let vn_mv_rms = 1e3 * sqrt(acc)
let s1m = inoise_spectrum[0]

echo "cmp_noise: vn_mv_rms is an estimate from .noise at the integration-phase operating point (ngspice has no periodic noise), integrated over the integration time from the transient"
echo "t_int_ps = $&tran1.t_int_ps"
echo "vn_mv_rms = $&vn_mv_rms"
echo "t_dec_ns = $&tran1.t_dec_ns"
echo "p_uw = $&tran1.p_uw"
echo "cmp_ok = $&tran1.cmp_ok"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
