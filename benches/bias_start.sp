bias_start: start-up of the self-biased reference (sar_bias) into its load, the buffer
* VDD ramps from 0 to {vdd} through 10 ohm, once in 1 us (fast) and once in 100 us (slow: a 1 ms
* ramp would only stretch the run; the start-up circuit acts on the absolute supply level, which
* the 100 us ramp sweeps at the same levels, 10x slower than the fast one). IBUF feeds the buffer's
* IBIAS through a 0 V ammeter. t_start_us = time from VDD at 90 % until the bias current is within
* 5 % of its final value (its value at the run's end), worse of the two ramps (0 when already there).
* Prints t_start_us, t_fast_us, t_slow_us, ibias_ua (final). Hand-written.
.param tramp=1u
.option gmin=1e-15

Vdd nsup 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
Rsup nsup vdd 10                      $ supply source impedance
Xbias vdd 0 ibuf idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vam ibuf ibias 0                      $ ammeter: the bias current into the buffer
Vref_src nref 0 0.8
Rref_src nref inp 100
Rrst vdd rst 1k                       $ RST_N tied high through the pin resistance
Xbuf vdd 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Vtrk ntrk 0 0
Rtrk ntrk trk 1k                      $ TRK low (conversion phase: no Cbat refresh), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring
Cref out 0 20p

.control
set t0 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
set tss = ( 0 0 )
let k = 0
foreach tr 1u 100u
  alterparam tramp = $tr
  reset
  let tramp = $tr
  let tend = 1u + tramp + 40u
  let tstp = tend/4000
  tran $&tstp $&tend 0 $&tstp uic
  let t90 = 1u + 0.9*tramp
  let tfin = tend - 10n
  meas tran ifin find i(vam) at=$&tfin
  let ierr = abs(i(vam) - ifin)/abs(ifin)
  meas tran tlast when ierr=0.05 cross=LAST
  let ts = (tlast - t90)*1e6
  if ts < 0
    let ts = 0
  end
  set ibfin = "$&ifin"
  if $tr = 1u
    set tfast = "$&ts"
  else
    set tslow = "$&ts"
  end
end
let t_fast_us = $tfast
let t_slow_us = $tslow
let t_start_us = max(t_fast_us, t_slow_us)
let ibias_ua = abs($ibfin)*1e6
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "t_start_us = $&t_start_us"
echo "ibias_ua = $&ibias_ua"
set t1 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
let wall_s = ($t1 - $t0)/1000
if wall_s < 0
  let wall_s = wall_s + 1e6
end
echo "wall_s = $&wall_s"
.endc
.end
