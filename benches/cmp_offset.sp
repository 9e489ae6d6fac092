cmp_offset: sar_comp input offset, by bisection on the differential input with the real strobe
* Hand-written. One run is one mismatch sample (signoff draws the seed). The comparator as in the
* converter: each input from a bench source through 1 kohm onto the CDAC top-plate load (1.2 pF), common
* mode VCMT = 0.54 V; CLKC from a 0.2 ns bench edge through 1 kohm and two kit inverters (as sar_phases
* drives it); its outputs load sar_ctrl's input inverters. Each step of the bisection is a transient from
* the operating point (reset: CLKC low) with one strobe at 20 ns; OUTP is read at 55 ns (the NAND latch
* holds the decision). OUTP = 1 means V(XP) - V(XN) lies above the offset.
* The search starts from +-25 mV (about 10 sigma of the expected pair mismatch) and halves 12 times:
* resolution 12 uV. If the offset lies outside +-25 mV the result sticks to that bound (printed as is).
* Prints offset_mv (the input at which the decision flips, XP - XN), wall_s.
.param vcmt=0.54
.param vd=0
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Vclk ck_src 0 PULSE(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
Rclk ck_src ck0 1k
Xck1 ck1 ck0 VDDC 0 sg13g2_inv_1
Xck2 CLKC ck1 VDDC 0 sg13g2_inv_2
Vxp xp_src 0 {vcmt + vd/2}
Vxn xn_src 0 {vcmt - vd/2}
Rxp xp_src XP 1k
Rxn xn_src XN 1k
Ctp XP 0 1.2p
Ctn XN 0 1.2p
XDUT VDD 0 XP XN CLKC OUTP OUTN sar_comp
Xlp outp_b OUTP VDDC 0 sg13g2_inv_1
Xln outn_b OUTN VDDC 0 sg13g2_inv_1
.control
shell sh $ROOT/benches/wall.sh start
* the bounds live in control-language variables: each transient opens a new plot (doc/failures.md 24)
set lo = -0.025
set hi = 0.025
repeat 12
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam vd = $midv
  reset
  tran 20p 60n
  meas tran vo find v(OUTP) at=55n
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
