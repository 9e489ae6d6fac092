buf_sysoff: reference buffer systematic offset with nominal devices (DR-1), at every corner
* Hand-written. The buffer is tied as in the top (INN = OUT), with its real bias, VREF_IN = 0.8 V
* through 100 ohm and the reference string and 20 pF on VREF; no mismatch models. sys_offset_mv =
* VREF - VREF_IN at the operating point (M9 at M7's density; the follower's gain error is in it).
* buf_offset draws the mismatch samples; this deck is its nominal counterpart for the own row
* buf_sys_offset, which the sign-off runs at every corner.
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run)
Xbuf vdd 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Vtrk ntrk 0 0
Rtrk ntrk trk 1k                      $ TRK low (conversion phase: no Cbat refresh), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 20p

.control
shell sh $ROOT/benches/wall.sh start
op
let sys_offset_mv = (v(out) - v(inp))*1000
echo "sys_offset_mv = $&sys_offset_mv"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
