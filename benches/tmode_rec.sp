tmode_rec: recovery after the analog test route is switched on mid-run, 1 nF probe on each pad pre-charged
* Hand-written. Input at the centre of code 512 (Vdiff = +LSB/2, common mode 0.4 V), 20 pF on the
* reference pin. The converter runs freely from the settled operating point with the route off; each
* test pad carries the tester's 1 nF probe, held at pad x VDD (pad = 0: 0 V, pad = 1: VDD) by the
* tester channel, which has gone high-impedance: 100 Mohm to that level (a 0.1 s time constant, so the
* charge is the probe's own for the whole run). TEST_AMUX rises at 2.1 us (1 ns edge, through the rig's
* 1 kohm), after the first DONE (2.0725 us) and before the second tracking phase (2.135 us), so
* conversion 1 is the route-off reference and conversions 2..nconv run with the route on. One transient
* (the RTL view of the logic in d_cosim runs once per ngspice process, doc/failures.md 26).
* Each conversion's code and VREF are read 20 ns after DONE rises (inc/read_codes.sp): conversion 1's
* at 2.0925 us, before the route switches on at 2.1 us (a read 55 ns after DONE fell after the switching
* and took a collapsing VREF for the route-off value: doc/failures.md 38); the same point of every
* conversion compares like with like.
* Prints code_off (conversion 1), vref_off_v, code_first (conversion 2), code_last, dcode_max_lsb and
* dvref_max_lsb (largest deviations over conversions 2..nconv), t_rec_us, wall_s.
* t_rec_us: from the switching (2.1 us) to the DONE of the first conversion from which on every code is
* within 1 LSB of code_off and every VREF reading within 0.5 LSB (0.78 mV) of vref_off; when the last
* conversion is still outside, the window (DONE of the last conversion less 2.1 us) plus one
* conversion period is printed, i.e. not recovered within the run.
.param cref=20p cpad=1n tconv=0 pad=0
.param nconv=12
.param lsb={1.6/1024}
* the SAR control as RTL in d_cosim (inc/sar_ctrl_view.sp)
.param logic_view=0
.csparam ncvp={nconv}
.include inc/adc_rig.sp
* TEST_AMUX: off from the operating point, on at 2.1 us (1 ns edge, through the rig's 1 kohm)
VAMX amxs 0 pwl(0 0 2100n 0 2101n {vdd})
* the tester channel behind each probe: high-impedance (100 Mohm) to its last driven level
VPRE pres 0 {pad*vdd}
RPRER pres atest_ref 100meg
RPREC pres atest_cm 100meg
VSRCP vsrcp 0 {0.4+lsb/4}
VSRCN vsrcn 0 {0.4-lsb/4}
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vddd) v(vref) v(atest_ref) v(atest_cm)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
.control
shell sh $ROOT/benches/wall.sh start
* the run ends 150 ns after the last conversion's DONE
let tstop = ncvp*2u + 0.15u
tran 0.5n $&tstop 0 1n
let ncv = ncvp
.include inc/read_codes.sp
* VREF 20 ns after each DONE
let vrefs = vector(ncv) * 0
let kv = 0
while kv < ncv
  let kk = kv + 1
  meas tran tdv when v(done)=$&vhalf rise=$&kk
  let trd = tdv + 20e-9
  meas tran vrd find v(vref) at=$&trd
  let vrefs[kv] = vrd
  let kv = kv + 1
end
let code_off = codes[0]
let vref_off_v = vrefs[0]
let code_first = codes[1]
let code_last = codes[ncv - 1]
* recovered from conversion krec on (index); conversions are 2 us apart, DONE of index k at
* 2.0725 us + k x 2 us
let dcode_max_lsb = 0
let dvref_max_lsb = 0
let krec = 1
let k = 1
while k < ncv
  let dc = abs(codes[k] - code_off)
  let dv = abs(vrefs[k] - vref_off_v) / (1.6/1024)
  if dc > dcode_max_lsb
    let dcode_max_lsb = dc
  end
  if dv > dvref_max_lsb
    let dvref_max_lsb = dv
  end
  if dc > 1 or dv > 0.5
    let krec = k + 1
  end
  let k = k + 1
end
let t_rec_us = (2.0725e-6 + krec*2e-6 - 2.1e-6) * 1e6
print codes vrefs
echo "code_off = $&code_off"
echo "vref_off_v = $&vref_off_v"
echo "code_first = $&code_first"
echo "code_last = $&code_last"
echo "dcode_max_lsb = $&dcode_max_lsb"
echo "dvref_max_lsb = $&dvref_max_lsb"
echo "t_rec_us = $&t_rec_us"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
