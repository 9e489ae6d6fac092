power_split: the reference side's supply current by block, the converter running at 500 kS/s
* Hand-written. The blocks on VDDR as the top wires them (sar_bias, sar_clkdet, sar_refbuf,
* sar_refstring on VREF, sar_cmbuf on the string's taps), each block's VDD pin through its own 0 V
* ammeter; VREF_IN 0.8 V through 1 kohm, RST_N high, TRK as the macro drives it (250 ns high every
* 2 us), 20 pF and the top's wire estimates on VREF, and the sampler's draw on VCM and VCMT left out
* (their followers' standing currents are what this bench splits). The CDAC's reference charge, which
* comes through the buffer while the converter converts, is not here: conv8's p_ref_uw holds the
* whole VDDR power of a converting macro, and this bench splits its standing part.
* How the state it judges is reached: the transient starts from the DC operating point, where the
* clock-loss detector holds the buffer (HOLD_N low, TRK static); TRK's first edge at 1 us releases
* it and the flying capacitor refreshes Cbat from then on. The currents are averaged over the last
* five conversions (10-20 us), a whole number of TRK periods, after the refresh has settled.
* Prints i_bias_ua, i_det_ua, i_buf_ua, i_cmbuf_ua (each block's current from VDD), i_vref_ua (the
* string's and the followers' bias current out of VREF, part of i_buf_ua), and p_*_uw = i x VDD,
* p_ref_uw their sum.
.param cref=20p
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vibi vdd vdd_bias 0                   $ ammeter: sar_bias
Vidt vdd vdd_det 0                    $ ammeter: sar_clkdet
Vibf vdd vdd_buf 0                    $ ammeter: sar_refbuf
Vicm vdd vdd_cmb 0                    $ ammeter: sar_cmbuf
Xbias vdd_bias 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 1k                  $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high, through a pin resistance
Vtrk ntrk 0 pulse(0 {vdd} 1u 1n 1n 249n 2u)
Rtrk ntrk trk 1k                      $ TRK as the macro drives it, through a pin resistance
Xbuf vdd_buf 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd_det 0 idet trk rst hold_n sar_clkdet
Vivr out vref 0                       $ ammeter: the current out of VREF into the string and the followers' bias
Xstr 0 vref vcmr vcmtr sar_refstring
Xcmb vdd_cmb 0 vref vcmr vcmtr vcm vcmt sar_cmbuf
Cw_vref out 0 100f                    $ wire estimate as in the top: ~500 um Metal5
Cw_vcm vcm 0 30f                      $ wire estimate as in the top
Cw_vcmt vcmt 0 20f                    $ wire estimate as in the top
Cw_vcmr vcmr 0 10f                    $ wire estimate as in the top
Cw_vcmtr vcmtr 0 10f                  $ wire estimate as in the top
Cw_ibias ibias 0 10f                  $ wire estimate as in the top
Cw_idet idet 0 5f                     $ wire estimate as in the top
Cref out 0 {cref}
.nodeset v(vcm)=0.4 v(vcmt)=0.54 v(vcmr)=0.4 v(vcmtr)=0.54
.csparam vddc={vdd}

.control
shell sh $ROOT/benches/wall.sh start
tran 5n 20u 0 20n
meas tran ibi avg i(vibi) from=10u to=20u
meas tran idt avg i(vidt) from=10u to=20u
meas tran ibf avg i(vibf) from=10u to=20u
meas tran icm avg i(vicm) from=10u to=20u
meas tran ivr avg i(vivr) from=10u to=20u
let i_bias_ua = ibi*1e6
let i_det_ua = idt*1e6
let i_buf_ua = ibf*1e6
let i_cmbuf_ua = icm*1e6
let i_vref_ua = ivr*1e6
let p_bias_uw = i_bias_ua*vddc
let p_det_uw = i_det_ua*vddc
let p_buf_uw = i_buf_ua*vddc
let p_cmbuf_uw = i_cmbuf_ua*vddc
let p_ref_uw = p_bias_uw + p_det_uw + p_buf_uw + p_cmbuf_uw
echo "i_bias_ua = $&i_bias_ua"
echo "i_det_ua = $&i_det_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_cmbuf_ua = $&i_cmbuf_ua"
echo "i_vref_ua = $&i_vref_ua"
echo "p_bias_uw = $&p_bias_uw"
echo "p_det_uw = $&p_det_uw"
echo "p_buf_uw = $&p_buf_uw"
echo "p_cmbuf_uw = $&p_cmbuf_uw"
echo "p_ref_uw = $&p_ref_uw"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
