hold: the CDAC's top plate during the conversion: its total capacitance and the leakage that moves it
* Hand-written; the model's top-plate parasitic and leakage come from it (model/cdac.py).
* The P side of the macro's sampling path as in the top, in the conversion phase: sar_sampler with
* PHI_TOP and PHI_IN low, PHI_CM high, TEST_CONV low; sar_cdac with every EN low (all bottom plates on
* VCM through their CM switches); sar_comp on XP/XN with CLKC low (its reset phase, as between strobes),
* its preamplifier biased from sar_bias's ICMP share and its storage switches off (PHI = PHI_TOP low).
* Its latch inputs, which float on Cc in the conversion, are held at VCMT through 1 Gohm each (bench
* only: where the storage switches left them; the resistors' corner, below 1 kHz, is far under the
* 1 MHz of the .ac, so XP sees the preamplifier's input with its conversion-phase gain and Miller
* capacitance; the .dc sweep has no floating node).
* Controls from bench sources through 1 kohm (static); VCM 0.4 V, VCMT 0.54 V, VREF 0.8 V from bench
* sources (the followers' outputs); inputs VINP = VINN = 0.4 V.
* XP is held by a bench source at VCMT + dx; every node here is held by a source, a conducting switch or
* the 1 Gohm above (no floating capacitor: the top plate is the source's node), so the .op is the state judged.
*   .ac at 1 MHz, dx = 0: cx_ff = the capacitance at XP (array, straps seen through the plates, top-plate
*      switch junctions, comparator input, wiring); the bottom plates are AC ground through the CM switches.
*   .dc dx from -0.5 to +0.5 V: dxdt = i(Vxp) / Cx, the rate at which XP would move, left floating, by
*      the current it exchanges with the off top-plate switch, the comparator's gate and the array
*      (i(Vxp) is the current XP sends into the holding source); written to leak.txt, printed at
*      +-0.45 V in mV/us.
*   .ac also gives rtop_ohm, the top-plate switch's resistance while tracking: a second sar_sampler with
*      PHI_TOP and PHI_IN high (and no array: its XP2 is held by a bench source at VCMT), 1 / Re(Y) at XP2;
*      the sampled charge follows the input through it too (model/sampler.py's lag);
*   .ac also gives cu_ff, one CDAC unit alone (kit cap_cmim of the array's W and L, wu and lu): the
*      model's unit at this corner's capacitor models.
.param dx=0 wu=1.2u lu=1.2u
Vdd VDD 0 {vdd}
Vref VREF 0 0.8
Vcm VCM 0 0.4
Vcmt VCMT 0 0.54
Vlo los 0 0
Vhi his 0 {vdd}
Rtop los PHI_TOP 1k
Rin los PHI_IN 1k
Rtc los TEST_CONV 1k
Rcm his PHI_CM 1k
Ren los low 1k
Rclk los clkc 1k
Vinp VINP 0 0.4
Vinn VINN 0 0.4
Xsmp VDD 0 VINP VINN VCM VCMT TEST_CONV PHI_IN PHI_CM PHI_TOP VSP VSN XP XN sar_sampler
Xdac VDD 0 VREF VCM VSP VSN XP XN PHI_IN PHI_CM low low low low low low low low low
+ low low low low low low low low low sar_cdac
Xcmp VDD 0 XP XN clkc PHI_TOP VCMT icmp outp outn sar_comp
* the comparator's floating latch inputs held at VCMT through 1 Gohm (bench only; see the header)
Rhlp xcmp.lp VCMT 1G
Rhln xcmp.ln VCMT 1G
Xbias VDD 0 ibuf idet icmp sar_bias
XMLb ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ the buffer's IBIAS diode (sar_refbuf XMb1)
XMLd idet idet 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ stands for the detector's IBIAS input
Xlp outp_b outp VDD 0 sg13g2_inv_1
Xln outn_b outn VDD 0 sg13g2_inv_1
Vxp XP n1 DC 0 AC 1
Vdx n1 n2 DC {dx}
Exp n2 0 VCMT 0 1
Vxn XN 0 0.54
Vcu cu 0 DC 0 AC 1
XCu cu 0 cap_cmim w={wu} l={lu}
* the tracking copy (top-plate switch on)
Rtop2 his PHI_TOP2 1k
Rin2 his PHI_IN2 1k
Rcm2 los PHI_CM2 1k
Xsmt VDD 0 VINP VINN VCM VCMT TEST_CONV PHI_IN2 PHI_CM2 PHI_TOP2 VSP2 VSN2 XP2 XN2 sar_sampler
Vxt XP2 n4 DC 0 AC 1
Ext n4 0 VCMT 0 1
Vxnt XN2 0 0.54
.control
shell sh $ROOT/benches/wall.sh start
ac lin 1 1meg 1meg
let cx_ff = abs(imag(i(Vxp))) / (2 * pi * 1e6) * 1e15
let cu_ff = abs(imag(i(Vcu))) / (2 * pi * 1e6) * 1e15
let rtop_ohm = 1 / abs(real(i(Vxt)))
echo "cx_ff = $&cx_ff"
echo "cu_ff = $&cu_ff"
echo "rtop_ohm = $&rtop_ohm"
dc Vdx -0.5 0.5 0.01
let dxdt = i(Vxp) / (ac1.cx_ff * 1e-15)
let n45 = length(dxdt) - 6
let dxdt_m45_mv_us = dxdt[5] * 1e-3
let dxdt_p45_mv_us = dxdt[n45] * 1e-3
echo "dxdt_m45_mv_us = $&dxdt_m45_mv_us"
echo "dxdt_p45_mv_us = $&dxdt_p45_mv_us"
wrdata leak.txt dxdt
shell sh $ROOT/benches/wall.sh stop
.endc
.end
