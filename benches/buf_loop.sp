buf_loop: reference buffer loop gain, Tian double injection in the OUT-to-INN tie
* The unity-gain tie of the top (INN to OUT) is broken here, in the bench, by a 0 V probe source and
* a current source at INN (Tian's method: one voltage- and one current-injection AC run give the
* return ratio with both loadings kept); the IP is never opened. Real bias from sar_bias, VREF_IN
* through 100 ohm, the reference string and cref on VREF, the test route to the pad (a kit-device TG
* as in sar_atest: PMOS 8/0.13 + NMOS 4/0.13) on when cpad is not 0, with cpad at its far side.
* Prints pm_deg and gm_db (smallest over every crossing, see the margin code below), ugf_mhz, wall_s.
* trk = 1 holds TRK high (tracking, Cbat refresh switches on): the design check of the loop in that
* phase (signoff sim ... buf_loop --at trk=1 --at cref=20p,10n); the rows run with trk = 0.
* Hand-written.
.param cref=20p cpad=0 trk=0
* Floating pA nodes (M10's gate behind MR) need a gmin far below ngspice's 1 pA/V default, which
* would pull them and fake a broken bias at ss_cold; the circuit has no such conductance.
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias sar_bias
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run), through a pin resistance
Xbuf vdd 0 inp inn out ibias rst trk sar_refbuf
Vtrk ntrk 0 {trk*vdd}
Rtrk ntrk trk 1k                      $ TRK low (conversion phase) or, with trk=1, high (tracking: Cbat refresh on), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 {cref}
* test route to the pad (TEST_AMUX on when cpad > 0), the TG of sar_atest
Vamx amx 0 {cpad > 0 ? vdd : 0}
Vamxb amxb 0 {cpad > 0 ? 0 : vdd}
XMPt out amxb pad vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNt out amx pad 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_pad pad 0 50f                      $ route to the pad ring, as sar_atest estimates
Cpad pad 0 {max(cpad, 1e-18)}
* loop probe in the tie: + at INN (amplifier input), - at OUT (driver)
Vprb inn out dc 0 ac 0
Iprb 0 inn dc 0 ac 0

.control
set t0 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
alter Vprb ac = 1
ac dec 40 10 1g
set p1 = $curplot
alter Vprb ac = 0
alter Iprb ac = 1
ac dec 40 10 1g
* return ratio (positive real at DC for negative feedback)
let tr = -1/(1-1/(2*({$p1}.i(vprb)*v(inn) - {$p1}.v(inn)*i(vprb)) + {$p1}.v(inn) + i(vprb)))
* ---- margins: pm_deg = smallest 180 + phase (continuous, wrapped into (-360, 0]) over every 0 dB
*      crossing; gm_db = smallest -|tr| in dB over every crossing of the continuous phase through an
*      odd multiple of -180 deg (60 if none up to 1 GHz; a crossing while |tr| > 1 gives a negative margin)
let mag_db = db(tr)
let ph_c = 180/pi*cph(tr)
let n_pts = length(mag_db)
let pm_deg = 999
let gm_db = 60
let k = 1
let seen_u = 0
while k < n_pts
  let a = mag_db[k-1]
  let b = mag_db[k]
  if (a >= 0) & (b < 0)
    let fr = a/(a-b)
    let phx = ph_c[k-1] + fr*(ph_c[k]-ph_c[k-1])
    let phw = phx - 360*ceil(phx/360)
    let pmx = 180 + phw
    if pmx < pm_deg
      let pm_deg = pmx
    end
    let seen_u = 1
  end
  if (a < 0) & (b >= 0)
    let fr = a/(a-b)
    let phx = ph_c[k-1] + fr*(ph_c[k]-ph_c[k-1])
    let phw = phx - 360*ceil(phx/360)
    let pmx = 180 + phw
    if pmx < pm_deg
      let pm_deg = pmx
    end
  end
  let c1 = floor((ph_c[k-1] + 180)/360)
  let c2 = floor((ph_c[k] + 180)/360)
  if c1 <> c2
    let gmx = -(a + b)/2
    if gmx < gm_db
      let gm_db = gmx
    end
  end
  let k = k + 1
end
meas ac fu when mag_db=0 fall=LAST
let ugf_mhz = fu/1e6
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
set t1 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
let wall_s = ($t1 - $t0)/1000
if wall_s < 0
  let wall_s = wall_s + 1e6
end
echo "wall_s = $&wall_s"
.endc
.end
