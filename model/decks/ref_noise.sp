ref_noise: the reference pin's noise (estimate from .noise), for the model's reference noise
* Hand-written; model/params.py reads vn_ref_uv. The reference side of the macro as in ref_kick.sp's
* copies: sar_bias, sar_refbuf (INN = OUT; the drawn core's extracted netlist under signoff),
* sar_refstring and sar_cmbuf on VREF, cref on the pin, VREF_IN = 0.8 V through 100 ohm (the bench
* source, its resistor's noise included), RST_N high and TRK low (the conversion phase) through 1 kohm.
* Operating point: .noise linearises at the .op, where Cbat and the flying capacitor sit at their
* leakage balance, not at the refreshed state of a running clock (architecture, Revision 3): M10's gate
* there is off its refreshed value by what buf_step prints as m10_shift_mv, and M10's gm with it, so the
* figure is an estimate of the running state, labelled so. ngspice has no periodic noise analysis.
* vn_ref_uv = sqrt(integral of the output noise density at VREF, 1 kHz to 1 GHz). Noise below 1 kHz
* changes little over a record of a few thousand conversions and acts as a slow offset, which SNDR does
* not count; the model draws the rest independently at each strobe (the strobes are 94 ns or more apart,
* against the loop's 0.1-10 MHz bandwidth over the load range).
.param cref=20p
.option gmin=1e-15
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 DC 0.8 AC 1
Rref nref inp 100
Vrst nrst 0 {vdd}
Rrst nrst rst 1k
Vtrk ntrk 0 0
Rtrk ntrk trk 1k
Xbuf vdd 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Xstr 0 out vcmr vcmtr sar_refstring
Xcmb vdd 0 out vcmr vcmtr vcm vcmt sar_cmbuf
Cref out 0 {cref}
.control
shell sh $ROOT/benches/wall.sh start
noise v(out) Vref_src dec 20 1k 1G
setplot noise2
let vn_ref_uv = onoise_total * 1e6
echo "vn_ref_uv = $&vn_ref_uv"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
