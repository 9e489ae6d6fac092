cmp_offset: sar_comp input offset with its offset storage, by bisection on the differential input
* Hand-written. One run is one mismatch sample (signoff draws the seed; the sample keeps its mismatch
* across the bisection's resets). The comparator as the converter uses it:
*   bias      sar_bias's ICMP share (the buffer's and the detector's shares into diode loads as in
*             their blocks), so the preamplifier's tail current is the constant-gm one of the corner
*   inputs    each top plate from a bench source through 1 kohm onto the CDAC top-plate load (1.2 pF);
*             both at VCMT = 0.54 V while PHI is high, as the top-plate switches hold them in tracking
*   PHI       PHI_TOP from a 0.2 ns bench edge through 1 kohm and two kit inverters (the two stages of
*             the buf_2 that drives it in sar_phases)
*   CLKC      from a 0.2 ns bench edge through 1 kohm and two kit inverters; one strobe
*   outputs   sar_ctrl's input inverters
* How the operating point reaches the judged state: each bisection step is a transient from the
* operating point with PHI high, i.e. the storage phase: the storage switches conduct, so LP/LN sit at
* VCMT and Cc holds the preamplifier's output offset by conduction (no node is left to a capacitor's
* leakage balance). PHI falls at 10 ns (the sampling instant: the switches' injection lands on Cc), the
* input difference vd is applied at 12-13 ns (the bottom plates' move to VCM and the signal), and CLKC
* rises at 135 ns (the first strobe comes two cycles, 125 ns, after the sampling instant). OUTP is read
* at 175 ns (the NAND latch holds the decision). OUTP = 1 means V(XP) - V(XN) lies above the offset.
* The search starts from +-5 mV (some 20 times the offset sigma that the storage leaves) and halves
* 11 times: resolution 5 uV. An offset outside +-5 mV sticks to that bound (printed as is).
* Prints offset_mv (the input at which the decision flips, XP - XN), wall_s.
.param vcmt=0.54
.param vd=0
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Vddb VDDB 0 {vdd}
* bias: sar_bias with its three shares loaded as in the top
Xbias VDDB 0 ibuf idet icmp sar_bias
XMLb ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ the buffer's IBIAS diode (sar_refbuf XMb1)
XMLd idet idet 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ stands for the detector's IBIAS input
Cw_icmp icmp 0 10f
Vcmt VCMT 0 {vcmt}
* storage phase: PHI_TOP
Vph ph_src 0 PWL(0 {vdd} 10n {vdd} 10.2n 0)
Rph ph_src ph0 1k
Xph1 ph1 ph0 VDDC 0 sg13g2_inv_1
Xph2 PHI ph1 VDDC 0 sg13g2_inv_2
Cw_phi PHI 0 12f
* strobe
Vclk ck_src 0 PWL(0 0 135n 0 135.2n {vdd} 166n {vdd} 166.2n 0)
Rclk ck_src ck0 1k
Xck1 ck1 ck0 VDDC 0 sg13g2_inv_1
Xck2 CLKC ck1 VDDC 0 sg13g2_inv_2
* top plates
Vxp xp_src 0 PWL(0 {vcmt} 12n {vcmt} 13n {vcmt + vd/2})
Vxn xn_src 0 PWL(0 {vcmt} 12n {vcmt} 13n {vcmt - vd/2})
Rxp xp_src XP 1k
Rxn xn_src XN 1k
Ctp XP 0 1.2p
Ctn XN 0 1.2p
XDUT VDD 0 XP XN CLKC PHI VCMT icmp OUTP OUTN sar_comp
Xlp outp_b OUTP VDDC 0 sg13g2_inv_1
Xln outn_b OUTN VDDC 0 sg13g2_inv_1
.control
shell sh $ROOT/benches/wall.sh start
* the bounds live in control-language variables: each transient opens a new plot (doc/failures.md 24)
set lo = -0.005
set hi = 0.005
repeat 11
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam vd = $midv
  reset
  tran 50p 175n
  meas tran vo find v(OUTP) at=174n
  let vhh = v(VDD)[0] / 2
  if vo > vhh
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let offset_mv = 1e3 * ($lo + $hi) / 2
echo "offset_mv = $&offset_mv"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
