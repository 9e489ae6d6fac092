* buf_loop_probe: the loop probe of the buffer benches (Tian's double injection in the OUT-to-INN tie)
* and the margin code, shared by benches/buf_loop.sp and benches/buf_loop_core.sp. Hand-written.
* The including deck instantiates Xbuf with INN on node inn and OUT on node out.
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
