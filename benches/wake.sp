wake: power-up of the reference (sar_bias, sar_refbuf, sar_refstring) from VDD = 0, fast and slow ramp
* Hand-written. VDD ramps from 0 to {vdd} through the supply's 1 ohm, once in 1 us (fast) and once in
* 100 us (slow), each a transient of its own from 0 V. The bench reference VREF_IN (0.8 V, through the
* 1 kohm of the converter bench) rises with the supply: a reference on the same board supply, present
* once VDD passes 0.8 V. RST_N is held low through the ramp and released at its end (20 ns edge,
* through 1 kohm). TRK is driven as the macro drives it (the top ties TRK to SMP): high while RST_N is
* low (the reset state of sar_ctrl is tracking), high for the first conversion's 2 + 4 cycles after
* the release (reset synchroniser and tracking), then the tracking train, 250 ns high every 2 us
* (1 ns edges, through 1 kohm), so the Cbat refresh of Revision 2 gets the pulses it has in the macro.
* trk_train = 0 holds TRK low after the first conversion's tracking instead (no refresh pulses).
* The converter's CDAC is absent: VREF carries the string and cref only.
* Final values: the periodic steady state of the running macro, the state the power-up must reach:
* from the operating point with every source at its final value (RST_N high, TRK low), 30
* conversions of the TRK train; means over the last conversion period (doc/failures.md 36). A
* transient that ends elsewhere (Cbat left with a wrong charge, DR-7) has not reached it.
* Figures, from the end of the ramp (RST_N release), each ramp (X = fast or slow):
*   t_vref_X_us   until VREF stays within 0.5 LSB (0.78 mV) of its final value
*   t_iq_X_us     until the buffer's supply current (M10's branch and the rest of the buffer, through
*                 a 0 V ammeter), averaged over each 2 us conversion period after the release, stays
*                 within 10 % of its final value (the end of the last period outside the band). The
*                 average, because the TRK inverter inside the buffer draws a 30 uA spike of a few ns
*                 at each tracking edge, in the steady state as well (doc/failures.md 36)
*   t_ready_X_us  the later of the two; when either is still outside its band at the window's end,
*                 the window length (not ready within the run)
*   dvref_X_mv, diq_X_pct  VREF's and the current's deviation from the final value at the window's
*                 end (mean over its last 2 us, one conversion period)
*   m10_shift_X_mv  V(ng10) - V(nb3g) at the window's end (M10's gate against its replica Mb3's,
*                 DR-7: near 0 when M10 carries Mb3's current)
* t_ready_us = worse of both ramps; vref_v, iq_ua, m10_shift_mv = the final (periodic steady state) values;
* wall_s.
* Window after the release: 40 us with 20 pF, 300 us with more than 1.1 nF.
.param cref=20p trk_train=1
* dcop = 1 sets every source to its final value at t = 0 (RST_N high, TRK low): the start of the run
* that gives the final values (the periodic steady state the power-up must reach)
.param dcop=0
.param tramp=1u
.param twin={cref > 1.1n ? 300u : 40u}
.param trel={1u+tramp}
.option gmin=1e-15

* ---- supply: ramp source behind 1 ohm (regulator output and board) ----
Vsup nsup 0 pwl(0 {dcop*vdd} 1u {dcop*vdd} {trel} {vdd})
Rsup nsup vdd 1
Vddb vdd vddb 0                        $ ammeter: the buffer's own supply current
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
* ---- reference input: 0.8 V on the same supply, through 1 kohm ----
Vref_src nref 0 pwl(0 {dcop*0.8} 1u {dcop*0.8} {1u+tramp*0.8/vdd} 0.8)
Rref_src nref inp 1k
* ---- RST_N: low through the ramp, released at its end with a 20 ns edge, through 1 kohm ----
Vrst nrst 0 pwl(0 {dcop*vdd} {trel} {dcop*vdd} {trel+20n} {vdd})
Rrst nrst rst 1k
* ---- TRK = SMP of the macro: follows VDD in reset, falls after the first conversion's tracking
* (release + 2 synchroniser edges + 4 cycles = 375 ns), then 250 ns high every 2 us (two sources
* in series: the reset part and the train) ----
Vtrka ntrka 0 pwl(0 0 1u 0 {trel} {vdd} {trel+375n} {vdd} {trel+376n} 0)
Vtrkb ntrk ntrka pulse(0 {trk_train*vdd} {trel+2125n} 1n 1n 249n 2u)
Rtrk ntrk trk 1k
* ---- the blocks ----
Xbuf vddb 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Xstr 0 out vcm vcmt sar_refstring
Cw_vref out 0 100f                     $ wire estimate as in the top: ~500 um Metal5
Cw_ibias ibias 0 10f                   $ wire estimate as in the top: ~100 um Metal2
Cref out 0 {cref}
* the window as a vector for the control block
.csparam twc={twin}
.save v(out) i(vddb) v(xbuf.ng10) v(xbuf.nb3g) v(vdd)

.control
shell sh $ROOT/benches/wall.sh start
* ---- final values: the periodic steady state of the running macro. From the operating point with
* every source at its final value (RST_N high, TRK low) the TRK train runs for 30 conversions (the
* Cbat refresh converges within about 10); the final values are VREF's and the supply current's
* means over the last conversion period and M10's gate shift at its end (TRK low) ----
alterparam dcop = 1
reset
let tps = 1u + 1u + 61.125u
let tpa = tps - 2u
let tpz = tps - 1n
let tmxp = 20n
tran $&tmxp $&tps 0 $&tmxp
meas tran vdc avg v(out) from=$&tpa to=$&tps
meas tran idc avg i(vddb) from=$&tpa to=$&tps
meas tran ng10p find v(xbuf.ng10) at=$&tpz
meas tran nb3gp find v(xbuf.nb3g) at=$&tpz
let shdc = (ng10p - nb3gp)*1000
let idcu = abs(idc)*1e6
set vdcs = "$&vdc"
set idcs = "$&idc"
set idcus = "$&idcu"
set shdcs = "$&shdc"
alterparam dcop = 0
* ---- the two ramps ----
foreach tr 1u 100u
  alterparam tramp = $tr
  reset
  let tend = 1u + $tr + twc
  let tmx = twc/2000
  tran $&tmx $&tend 0 $&tmx uic
  let twv = twc
  let trl = 1u + $tr
  let tend = trl + twv
  let ta = tend - 2u
  let tz = tend - 1n
  let vfin = $vdcs
  let ifin = $idcs
  meas tran vend avg v(out) from=$&ta to=$&tend
  meas tran iend avg i(vddb) from=$&ta to=$&tend
  meas tran ng10 find v(xbuf.ng10) at=$&tz
  meas tran nb3g find v(xbuf.nb3g) at=$&tz
  * last sample out of band after the release (0 when none): no search that could fail
  let after = time ge trl
  let outv = abs(v(out) - vfin) gt 0.78e-3
  let tlv = vecmax(outv * after * time)
  * the supply current per conversion period: windows of 2 us from the release (one TRK pulse each)
  let nwin = floor(twv/2u + 0.5)
  let kw = 0
  let tli = 0
  while kw < nwin
    let wa = trl + kw*2u
    let wb = wa + 2u
    meas tran iwin avg i(vddb) from=$&wa to=$&wb
    if abs(iwin - ifin) > 0.1*abs(ifin)
      let tli = wb
    end
    let kw = kw + 1
  end
  let tvs = max(tlv - trl, 0)*1e6
  let tis = max(tli - trl, 0)*1e6
  let dvm = (vend - vfin)*1000
  let dip = (iend - ifin)/abs(ifin)*100
  if abs(dvm) > 0.78
    let tvs = twv*1e6
  end
  if abs(dip) > 10
    let tis = twv*1e6
  end
  let trd = max(tvs, tis)
  let shm = (ng10 - nb3g)*1000
  if $tr = 1u
    set tvf = "$&tvs"
    set tif = "$&tis"
    set trf = "$&trd"
    set dvf = "$&dvm"
    set dif = "$&dip"
    set shf = "$&shm"
  else
    set tvw = "$&tvs"
    set tiw = "$&tis"
    set trw = "$&trd"
    set dvw = "$&dvm"
    set diw = "$&dip"
    set shw = "$&shm"
  end
end
let t_vref_fast_us = $tvf
let t_iq_fast_us = $tif
let t_ready_fast_us = $trf
let dvref_fast_mv = $dvf
let diq_fast_pct = $dif
let m10_shift_fast_mv = $shf
let t_vref_slow_us = $tvw
let t_iq_slow_us = $tiw
let t_ready_slow_us = $trw
let dvref_slow_mv = $dvw
let diq_slow_pct = $diw
let m10_shift_slow_mv = $shw
let t_ready_us = max(t_ready_fast_us, t_ready_slow_us)
let vref_v = $vdcs
let iq_ua = $idcus
let m10_shift_mv = $shdcs
echo "t_vref_fast_us = $&t_vref_fast_us"
echo "t_iq_fast_us = $&t_iq_fast_us"
echo "t_ready_fast_us = $&t_ready_fast_us"
echo "dvref_fast_mv = $&dvref_fast_mv"
echo "diq_fast_pct = $&diq_fast_pct"
echo "m10_shift_fast_mv = $&m10_shift_fast_mv"
echo "t_vref_slow_us = $&t_vref_slow_us"
echo "t_iq_slow_us = $&t_iq_slow_us"
echo "t_ready_slow_us = $&t_ready_slow_us"
echo "dvref_slow_mv = $&dvref_slow_mv"
echo "diq_slow_pct = $&diq_slow_pct"
echo "m10_shift_slow_mv = $&m10_shift_slow_mv"
echo "t_ready_us = $&t_ready_us"
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
echo "m10_shift_mv = $&m10_shift_mv"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
