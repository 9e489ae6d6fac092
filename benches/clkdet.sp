clkdet: the clock-loss detector (sar_clkdet) on its bias, clock stopped high and low, restarted and reset
* Judges items 1-5 of the detector: HOLD low while TRK runs (250 ns high every 2 us), HOLD high 3-10 us
* after TRK's last edge whichever level TRK stops at, HOLD high in reset and after RST_N rises until
* TRK makes an edge, HOLD falling soon after the clock (re)starts and only while TRK is high, HOLD a
* clean rail in the DC operating point with TRK static, and the current.
* Circuit: sar_bias (schematic) feeds the detector's IBIAS from IDET through a 0 V ammeter; its IBUF goes
* into an NMOS diode 2/2 um (the buffer's input diode stands in); RST_N and TRK come from bench sources
* through 1 kohm (TRK with 1 ns edges); the HOLD_N pin is loaded with 10 fF (the buffer's gates; the
* block's own Cw_holdn carries the wire). HOLD below is VDD - V(HOLD_N), the pin read as its complement.
* Operating points: the detector's nodes that hold state are the two integrating capacitors C1/C2
* (switched: each is reset to VSS in its TRK phase and charged by a current source in the other). In
* the DC operating point with TRK static, the capacitor whose phase integrates sits at VDD (its PMOS
* source in triode) and the other at VSS (its reset switch on), so both are held by conduction, not by
* leakage. The transient starts from the .op with RST_N low and TRK high: both reset paths are open, so
* both capacitors sit at VDD, the state the macro's reset leaves. Each running conversion resets each
* capacitor once, so the running state is reached at the first TRK edge and is the same every
* conversion (no settling to wait for).
* Timeline (TRK rising edges of the train at 5.75 us + k*2 us):
*   0-2 us RST_N low, TRK high; RST_N rises at 2 us (reset released before the clock, TRK held high);
*   TRK falls at 6.0 us (restart a) and runs 7 conversions; last rising edge 19.75 us, then held high
*   until 36.0 us (16.25 us); falls at 36.0 (restart b), runs 7 conversions; last falling edge 50.0 us,
*   then held low until the rising edge at 67.75 us (restart c), runs 4 conversions; RST_N low from
*   74.5 to 76.5 us with the clock running (restart d: TRK's next edge, rising at 77.75 us), runs to 81.5 us.
* Prints:
*   t_hold_hi_us, t_hold_lo_us: from TRK's last edge (50 % crossing at the pin) to HOLD's rise (50 %),
*     TRK stopped high / low;
*   det_trip_mv: det when the comparator's output x falls through VDD/2 in the two stops (the lower),
*     the trip point in effect; vs_mv: the reference vs at the end of the running window;
*   det_margin_mv: det_trip_mv minus det_run_max_mv, the highest value of det 2 ns before a TRK edge in
*     the three running windows (from the restart to the last edge before the next stop or the run's
*     end), i.e. the end of det's ramp in each phase; det_spike_max_mv: det's highest value in the same
*     windows with the edges (~1 ns coupling spikes from the switches' gates) included;
*   n_release: TRK pulses from a restart until HOLD falls (a TRK level held high at the restart is
*     pulse 1), worst of the four restarts (n_release_a..d); HOLD falling before the restart's first
*     edge gives 99; the release latch lets HOLD fall only while TRK is high, so a restart from TRK held
*     high releases at pulse 2;
*   trk_at_release_min: TRK at the instant HOLD falls (50 %) as a fraction of VDD, lowest of the four
*     releases: near 1 when the release falls in a tracking phase, as it must (never in the bit cycles);
*   t_rst_hold_ns: RST_N's fall (50 %) to HOLD's rise with the clock running;
*   hold_stop_min_v: lowest HOLD after reset release before the clock, in each stop after HOLD has
*     risen, and from the mid-run reset until TRK's first edge after it (stays high);
*   hold_run_max_v: highest HOLD in the running windows after each release (stays low);
*   hold_op_v: HOLD at the DC operating point with RST_N high and TRK static, the lower of TRK high and
*     TRK low (hold_op_hi_v, hold_op_lo_v each);
*   i_ua: average current from VDD, the detector's own VDD pin plus IDET (sar_bias's XMP4 branch, the
*     detector's share of the bias: the bias core runs for the buffer and is not counted), the higher of
*     the running window (7.75-19.75 us, six conversions) and the stopped window (0.5 us after HOLD's rise
*     to 35.5 us, TRK high);
*     i_run_ua, i_hold_ua, idet_ua (IDET alone, running); i_trk_ua: the average current TRK's driver
*     supplies (switch gates, not in i_ua).
* Hand-written.
.param opmode=0
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibuf idet_s icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
XMbd ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ the buffer's input diode stands in
Vib idet_s ibias 0                    $ ammeter: IDET into the detector
Vddd vdd vddd 0                       $ ammeter: the detector's own supply current
* TRK: the train (rising edges at 5.75 us + k*2 us, 250 ns high, 1 ns edges), overridden by the stop
* windows, which open and close while the train is at the level they hold (no extra edge); opmode 1/2
* hold TRK high/low for the two operating points
Vclk nclk 0 pulse(0 {vdd} 5.75u 1n 1n 249n 2u)
Btrk ntrk 0 v = {opmode} > 1.5 ? 0 : ({opmode} > 0.5 ? {vdd} : (time < 5.9u ? {vdd} :
+ ((time > 19.85u) && (time < 35.85u) ? {vdd} : ((time > 50.5u) && (time < 66.5u) ? 0 : v(nclk)))))
Vit ntrk ntrk2 0                      $ ammeter: TRK driver's current
Rtrk ntrk2 trk 1k
* RST_N: low until 2 us, and 74.5-76.5 us with the clock running; 20 ns edges; high throughout for the
* operating points
Brst nrst 0 v = {opmode} > 0.5 ? {vdd} : (time < 2u ? 0 : (time < 2.02u ? {vdd}*(time - 2u)/20n :
+ (time < 74.5u ? {vdd} : (time < 74.52u ? {vdd}*(74.52u - time)/20n : (time < 76.5u ? 0 :
+ (time < 76.52u ? {vdd}*(time - 76.5u)/20n : {vdd}))))))
Rrst nrst rst 1k
Xdet vddd 0 ibias trk rst hold_n sar_clkdet
Chold hold_n 0 10f                    $ the buffer's hold devices' gates
.save v(vdd) v(trk) v(rst) v(hold_n) v(xdet.det) v(xdet.vs) v(xdet.x) v(xdet.c1) v(xdet.c2) i(vddd) i(vib) i(vit)

.control
shell sh $ROOT/benches/wall.sh start
* ---- DC operating points with TRK static (RST_N high) ----
alterparam opmode=1
reset
op
let tmp = v(vdd) - v(hold_n)
set hop_hi = "$&tmp"
let tmp = v(xdet.det)
set dop_hi = "$&tmp"
alterparam opmode=2
reset
op
let tmp = v(vdd) - v(hold_n)
set hop_lo = "$&tmp"
let tmp = v(xdet.det)
set dop_lo = "$&tmp"
echo "hold_op_hi_v = $hop_hi"
echo "hold_op_lo_v = $hop_lo"
echo "det_op_hi_v = $dop_hi"
echo "det_op_lo_v = $dop_lo"
* ---- the transient ----
alterparam opmode=0
reset
tran 2n 81.5u 0 5n
* HOLD as the detector's output means it: the complement of the HOLD_N pin
let hold = v(vdd) - v(hold_n)
let hold_op_v = min($hop_hi, $hop_lo)
echo "hold_op_v = $&hold_op_v"
let vhalf = v(vdd)[0]/2
* stop high: TRK's last rising edge, HOLD's rise
meas tran te_hi when v(trk)=$&vhalf cross=LAST from=19.5u to=20u
meas tran th_hi when hold=$&vhalf rise=1 from=20u
let t_hold_hi_us = (th_hi - te_hi)*1e6
* stop low: TRK's last falling edge, HOLD's rise
meas tran te_lo when v(trk)=$&vhalf cross=LAST from=49.9u to=50.2u
meas tran th_lo when hold=$&vhalf rise=1 from=50.2u
let t_hold_lo_us = (th_lo - te_lo)*1e6
echo "t_hold_hi_us = $&t_hold_hi_us"
echo "t_hold_lo_us = $&t_hold_lo_us"
* the trip point in effect: det where x (the comparator's decision) falls through VDD/2
meas tran tx_hi when v(xdet.x)=$&vhalf fall=1 from=20u
meas tran tx_lo when v(xdet.x)=$&vhalf fall=1 from=50.2u
meas tran dtr_hi find v(xdet.det) at=$&tx_hi
meas tran dtr_lo find v(xdet.det) at=$&tx_lo
let det_trip = min(dtr_hi, dtr_lo)
meas tran vs_end find v(xdet.vs) at=19.7u
* restarts: a (TRK falls at 6.0 us after the reset release), b (falls at 36.0 us), c (rises at 67.75 us)
meas tran tr_a when v(trk)=$&vhalf fall=1 from=5.9u to=6.2u
meas tran tr_b when v(trk)=$&vhalf fall=1 from=35.9u to=36.2u
meas tran tr_c when v(trk)=$&vhalf rise=1 from=67.6u to=67.9u
meas tran hf_a when hold=$&vhalf fall=1 from=2.1u
meas tran hf_b when hold=$&vhalf fall=1 from=$&th_hi
meas tran hf_c when hold=$&vhalf fall=1 from=$&th_lo
* reset with the clock running: HOLD's rise after RST_N's fall, HOLD until the next TRK edge
meas tran trst when v(rst)=$&vhalf fall=1 from=74u
meas tran thr when hold=$&vhalf rise=1 from=74u
let t_rst_hold_ns = (thr - trst)*1e9
echo "t_rst_hold_ns = $&t_rst_hold_ns"
meas tran tr_d when v(trk)=$&vhalf rise=1 from=77.6u to=77.9u
meas tran hf_d when hold=$&vhalf fall=1 from=$&thr
* a, b: the held-high level is pulse 1, the train's next rising edges come 1.75 us + k*2 us after
let n_a = 1
if hf_a > tr_a + 1.75u
  let n_a = 2 + floor((hf_a - tr_a - 1.75u)/2u)
end
if hf_a < tr_a - 1n
  let n_a = 99
end
let n_b = 1
if hf_b > tr_b + 1.75u
  let n_b = 2 + floor((hf_b - tr_b - 1.75u)/2u)
end
if hf_b < tr_b - 1n
  let n_b = 99
end
let n_c = 1 + floor((hf_c - tr_c)/2u)
if hf_c < tr_c - 1n
  let n_c = 99
end
let n_d = 1 + floor((hf_d - tr_d)/2u)
if hf_d < tr_d - 1n
  let n_d = 99
end
let n_release = max(max(n_a, n_b), max(n_c, n_d))
echo "n_release_a = $&n_a"
echo "n_release_b = $&n_b"
echo "n_release_c = $&n_c"
echo "n_release_d = $&n_d"
echo "n_release = $&n_release"
meas tran tk_a find v(trk) at=$&hf_a
meas tran tk_b find v(trk) at=$&hf_b
meas tran tk_c find v(trk) at=$&hf_c
meas tran tk_d find v(trk) at=$&hf_d
let trk_at_release_min = min(min(tk_a, tk_b), min(tk_c, tk_d))/v(vdd)[0]
echo "trk_at_release_min = $&trk_at_release_min"
* running windows: det's value 2 ns before each TRK edge (the ramp's end in each phase), from the second
* edge after each restart to the last edge before the next stop or the run's end; and its highest value
* over the same windows, edges included (the switches' gate coupling puts a spike of ~1 ns on det at
* each edge, which the 50 nA comparator does not follow: hold_run_max_v shows HOLD staying low)
let det_run_max = 0
let tw = 0
foreach w 1 2 3 4
  if $w = 1
    let te = tr_a + 1.75u - 2n
    let tw = te_hi
  end
  if $w = 2
    let te = tr_b + 1.75u - 2n
    let tw = te_lo
  end
  if $w = 3
    let te = tr_c + 2u - 2n
    let tw = 74.5u
  end
  if $w = 4
    let te = tr_d + 2u - 2n
    let tw = 81.5u
  end
  while te < tw
    meas tran dd find v(xdet.det) at=$&te
    let det_run_max = max(det_run_max, dd)
    let tpl = te + 0.25u
    if tpl < tw
      meas tran dd find v(xdet.det) at=$&tpl
      let det_run_max = max(det_run_max, dd)
    end
    let te = te + 2u
  end
end
let wa0 = tr_a + 20n
let wb0 = tr_b + 20n
let wc0 = tr_c + 20n
let wd0 = tr_d + 20n
meas tran dmax_a max v(xdet.det) from=$&wa0 to=$&te_hi
meas tran dmax_b max v(xdet.det) from=$&wb0 to=$&te_lo
meas tran dmax_c max v(xdet.det) from=$&wc0 to=74.5u
meas tran dmax_d max v(xdet.det) from=$&wd0 to=81.5u
let det_spike_max_mv = max(max(dmax_a, dmax_b), max(dmax_c, dmax_d))*1000
let det_margin_mv = (det_trip - det_run_max)*1000
let det_trip_mv = det_trip*1000
let det_run_max_mv = det_run_max*1000
let vs_mv = vs_end*1000
echo "det_trip_mv = $&det_trip_mv"
echo "det_run_max_mv = $&det_run_max_mv"
echo "det_spike_max_mv = $&det_spike_max_mv"
echo "vs_mv = $&vs_mv"
echo "det_margin_mv = $&det_margin_mv"
let ha0 = hf_a + 20n
let hb0 = hf_b + 20n
let hc0 = hf_c + 20n
let hd0 = hf_d + 20n
let tea = te_hi + 1u
let teb = te_lo + 1u
meas tran hmax_a max hold from=$&ha0 to=$&tea
meas tran hmax_b max hold from=$&hb0 to=$&teb
meas tran hmax_c max hold from=$&hc0 to=74.5u
meas tran hmax_d max hold from=$&hd0 to=81.5u
let hold_run_max_v = max(max(hmax_a, hmax_b), max(hmax_c, hmax_d))
echo "hold_run_max_v = $&hold_run_max_v"
let sh0 = th_hi + 50n
let sl0 = th_lo + 50n
meas tran hmin_r min hold from=2.1u to=5.95u
meas tran hmin_h min hold from=$&sh0 to=35.95u
meas tran hmin_l min hold from=$&sl0 to=67.7u
let sr0 = thr + 50n
meas tran hmin_s min hold from=$&sr0 to=77.7u
let hold_stop_min_v = min(min(hmin_r, hmin_h), min(hmin_l, hmin_s))
echo "hold_stop_min_v = $&hold_stop_min_v"
* currents: six conversions running, and 10 us stopped with TRK high
meas tran i_run_d avg i(vddd) from=7.75u to=19.75u
meas tran i_run_b avg i(vib) from=7.75u to=19.75u
let thh0 = th_hi + 0.5u
meas tran i_hld_d avg i(vddd) from=$&thh0 to=35.5u
meas tran i_hld_b avg i(vib) from=$&thh0 to=35.5u
meas tran i_trk avg i(vit) from=7.75u to=19.75u
let i_run_ua = (i_run_d + i_run_b)*1e6
let i_hold_ua = (i_hld_d + i_hld_b)*1e6
let i_ua = max(i_run_ua, i_hold_ua)
let idet_ua = i_run_b*1e6
let i_trk_ua = i_trk*1e6
echo "i_run_ua = $&i_run_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "idet_ua = $&idet_ua"
echo "i_trk_ua = $&i_trk_ua"
echo "i_ua = $&i_ua"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
