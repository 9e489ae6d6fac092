buf_step: reference buffer 1% settling of a 200 mV step, rising (0.7 -> 0.9 V) and falling (0.9 -> 0.7 V)
* Real bias from sar_bias; VREF_IN from a bench source with 20 ns edges through 100 ohm; RST_N held
* low for the first microsecond (the reset of DR-7: MR shorted, Cbat at its bias) and released
* through 1 kohm; TRK driven as the macro drives it while it converts (250 ns high every 2 us: the
* Cbat refresh, doc/failures.md 36), its first edge after the reset at 1.2 us, as the macro's first
* sampling edge follows its reset: the clock-loss detector (sar_clkdet) holds the buffer in its hold
* state from the reset until that (rising) edge and releases it about 0.1 us later, before the first step at
* 2 us, so the steps judge the running buffer; VREF loaded by cref and the reference string. Each step gets a window long enough
* for the load (5 us at 20 pF, 80 us above 1 nF); the settling time is from the start of the step
* to the last time VREF leaves a 2 mV band (1% of 200 mV) around its target: the rising step's
* value at the window's end, and for the falling step VREF's settled value before the first step
* (same input); a falling step that never gets there within its window reports the window length.
* Prints t_settle_us (worse of the two), t_rise_us, t_fall_us, and DR-7's check of M10's bias after
* the steps: m10_shift_mv = V(ng10) - V(nb3g) at the end (M10's gate against its replica Mb3's gate;
* 0 when M10 carries Mb3's current), m10_shift_rise_mv and m10_shift_fall_mv the same 20 us after
* each step starts (at the window's end when the window is shorter, 20 pF), ng10_nb3_max_mv =
* max(V(ng10) - V(nb3)) over both steps (MR's forward bias: Cbat loses charge through MR when it
* conducts, R-1); iq0_ua = the buffer's quiescent supply current before the steps, iq_change_ua =
* the supply current at the end minus iq0 (both at VREF = 0.7 V, so the change is M10's and M9's
* shoot-through) and iq_change_pct the same in per cent of iq0; m10_iq_ua = M10's quiescent current
* after the steps = its bias (4 x IBIAS, the Mb7 units) + iq_change_ua; isrc_pk_ua and
* isnk_pk_ua = the peak currents into and out of cref (class-AB peaks). Writes step.txt (time, VREF_IN,
* VREF) for the datasheet's plot. Hand-written.
.param cref=20p trk_train=1
.param tw={cref > 1.1n ? 80u : 5u}
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vddb vdd vddb 0                       $ ammeter: the buffer's own supply current
Xbias vdd 0 ibias_s idet_s icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vib ibias_s ibias 0                   $ ammeter: IBIAS
Vref_src nref 0 pwl(0 0.7 2u 0.7 2.02u 0.9 {2u+tw} 0.9 {2u+tw+20n} 0.7)
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 pwl(0 0 1u 0 {1u+20n} {vdd})
Rrst nrst rst 1k                      $ RST_N through a pin resistance
Xbuf vddb 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet_s trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
* TRK as the macro drives it at 500 kS/s (the top ties it to SMP): 250 ns high every 2 us, 1 ns edges,
* through a pin resistance; trk_train = 0 holds it low (no Cbat refresh)
Vtrk ntrk 0 pulse(0 {trk_train*vdd} 1.2u 1n 1n 249n 2u)
Rtrk ntrk trk 1k
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Vcl out ncl 0                         $ ammeter: the load capacitor's current
Cref ncl 0 {cref}
* bench constants for the control section
Vtw ntw 0 {tw}

.control
shell sh $ROOT/benches/wall.sh start
op
let twin = v(ntw)
let tstep = twin/2000
let tend = 2u + 2*twin
tran $&tstep $&tend 0 $&tstep
let t1 = 2u
let twv = v(ntw)[0]
let t2 = t1 + twv
let tend = t2 + twv
let ta = t1 - 0.3u
let tb = t1 - 0.05u
let tc = t2 - 1n
let td = tend - 1n
let te = tend - 0.3u
let tf = tend - 0.05u
* quiescent supply current before the first step, at 0.7 V
meas tran iq0 avg i(vddb) from=$&ta to=$&tb
* rising step: last exit from the 2 mV band around the window's final value
meas tran vfin_r find v(out) at=$&tc
let err_r = abs(v(out) - vfin_r)
meas tran tl_r when err_r=2m cross=LAST from=$&t1 to=$&t2
let t_rise_us = (tl_r - t1)*1e6
* falling step: back to the 0.7 V input, so the target is VREF's settled value before the first
* step (a bias left off by the steps shows as an error that does not settle, DR-7)
meas tran vfin_f find v(out) at=$&tb
let err_f = abs(v(out) - vfin_f)
meas tran err_end find err_f at=$&td
if err_end < 2m
  meas tran tl_f when err_f=2m cross=LAST from=$&t2 to=$&tend
  let t_fall_us = (tl_f - t2)*1e6
else
  let t_fall_us = twv*1e6
end
let t_settle_us = max(t_rise_us, t_fall_us)
* M10's bias after the steps (DR-7, R-1)
meas tran iq1 avg i(vddb) from=$&te to=$&tf
meas tran vsh find v(xbuf.ng10) at=$&td
meas tran vrp find v(xbuf.nb3g) at=$&td
meas tran ib find i(vib) at=$&td
let m10_shift_mv = (vsh - vrp)*1000
let iq0_ua = iq0*1e6
let iq_change_ua = (iq1 - iq0)*1e6
let iq_change_pct = 100*(iq1 - iq0)/iq0
let m10_iq_ua = 4*ib*1e6 + iq_change_ua
let dt20 = min(20u, twv - 10n)
let tsr = t1 + dt20
let tsf = t2 + dt20
let dmr = v(xbuf.ng10) - v(xbuf.nb3g)
meas tran shr find dmr at=$&tsr
meas tran shf find dmr at=$&tsf
let m10_shift_rise_mv = shr*1000
let m10_shift_fall_mv = shf*1000
let dmr3 = v(xbuf.ng10) - v(xbuf.nb3)
meas tran dmx max dmr3 from=$&t1 to=$&tend
let ng10_nb3_max_mv = dmx*1000
meas tran icmax max i(vcl) from=$&t1 to=$&tend
meas tran icmin min i(vcl) from=$&t1 to=$&tend
let isrc_pk_ua = icmax*1e6
let isnk_pk_ua = -icmin*1e6
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "t_settle_us = $&t_settle_us"
echo "m10_shift_mv = $&m10_shift_mv"
echo "m10_shift_rise_mv = $&m10_shift_rise_mv"
echo "m10_shift_fall_mv = $&m10_shift_fall_mv"
echo "ng10_nb3_max_mv = $&ng10_nb3_max_mv"
echo "m10_iq_ua = $&m10_iq_ua"
echo "iq0_ua = $&iq0_ua"
echo "iq_change_ua = $&iq_change_ua"
echo "iq_change_pct = $&iq_change_pct"
echo "isrc_pk_ua = $&isrc_pk_ua"
echo "isnk_pk_ua = $&isnk_pk_ua"
* the step response for the datasheet's plot (doc/datasheet.py): time, VREF_IN, VREF
set wr_singlescale
wrdata step.txt v(inp) v(out)
unset wr_singlescale
shell sh $ROOT/benches/wall.sh stop
.endc
.end
