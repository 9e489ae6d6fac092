conv_fs: full-scale codes at both ends of the input common mode, and the converter's common modes
* Hand-written. Four conversions back to back in one transient (the RTL view in d_cosim runs once per
* ngspice process), the input stepping 20 ns before each new tracking phase as in conv8:
*   0: +0.78 V at 0.3 V common mode (VINN -0.09 V: the N plates below ground, the worst leak at 105 C)
*   1: -0.78 V at 0.3 V
*   2: +0.78 V at 0.5 V (VINP 0.89 V; and the common mode moves by 0.2 V: 0.47 pC through VCMT)
*   3: -0.78 V at 0.5 V
* At the first decision each top plate sits at VCMT + 0.964 (VCM - Vin): these inputs take the plates
* to VCMT -0.47 / +0.47 V, the nearest that the datasheet range allows to the rails.
* Prints:
*   code0..code3, max_err_lsb  worst |code - ideal|, ideal = clamp(floor(Vdiff/LSB) + 512, 0, 1023)
*   vcm_dev_mv   worst |VCM - VREF0/2| at the instants where the converter uses VCM: every sampling
*                instant (PHI_TOP falling; the self-test samples VCM there) and every comparator strobe
*                (CLKC rising; the undecided bits' bottom plates sit on VCM); VREF0 = VREF at rest (t = 0)
*   vcmt_dev_mv  worst |VCMT - 27/40 VREF0| at every sampling instant (the top plates take VCMT there)
*   vcm_lo_mv, vcm_hi_mv, vcmt_lo_mv, vcmt_hi_mv  the same deviations, lowest and highest, at those
*                instants; vcm_run_lo_mv .. vcmt_run_hi_mv  lowest and highest over the whole run
*                (charge kicks included: between instants VCM and VCMT are not in use)
*   xtop_hi_v, xtop_lo_v  highest and lowest top plate (XP, XN) at the strobes; wall_s
.param cref=20p cpad=0 tconv=0
* the SAR control as RTL in d_cosim (inc/sar_ctrl_view.sp)
.param logic_view=0
.param lsb={1.6/1024}
.param vfs=0.78
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
* Input generator (before the rig's 1 kohm source resistances): 5 ns steps 20 ns before tracking
VSRCP vsrcp 0 pwl(0 {0.3+vfs/2} 1975n {0.3+vfs/2} 1980n {0.3-vfs/2} 3975n {0.3-vfs/2} 3980n {0.5+vfs/2}
+ 5975n {0.5+vfs/2} 5980n {0.5-vfs/2})
VSRCN vsrcn 0 pwl(0 {0.3-vfs/2} 1975n {0.3-vfs/2} 1980n {0.3+vfs/2} 3975n {0.3+vfs/2} 3980n {0.5-vfs/2}
+ 5975n {0.5-vfs/2} 5980n {0.5+vfs/2})
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vref) v(vddd) v(xadc.clkc) v(xadc.phi_top) v(xadc.vcm) v(xadc.vcmt) v(xadc.xp) v(xadc.xn)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
* operating-point hint for the common-mode buffers: in inc/adc_rig.sp
.control
shell sh $ROOT/benches/wall.sh start
tran 0.5n 8.15u 0 1n
* ---- codes ----
let ncv = 4
.include inc/read_codes.sp
let vds = vector(4)
let vds[0] = 0.78
let vds[1] = -0.78
let vds[2] = 0.78
let vds[3] = -0.78
let ideal = floor(vds / (1.6/1024)) + 512
let ideal = ideal * (ideal gt 0)
let ideal = ideal - (ideal - 1023) * (ideal gt 1023)
let err = abs(codes - ideal)
let max_err_lsb = vecmax(err)
print codes ideal err
let code0 = codes[0]
let code1 = codes[1]
let code2 = codes[2]
let code3 = codes[3]
echo "code0 = $&code0"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "max_err_lsb = $&max_err_lsb"
* ---- common modes at the instants of use ----
let vref0 = v(vref)[0]
let vcm0 = vref0 / 2
let vcmt0 = vref0 * 27 / 40
let cmlo = 1
let cmhi = -1
let ctlo = 1
let cthi = -1
* sampling instants: PHI_TOP falls once per conversion (it is high at the operating point)
let ks = 1
while ks le 4
  meas tran tsm when v(xadc.phi_top)=$&vhalf fall=$&ks
  meas tran vcs find v(xadc.vcm) at=$&tsm
  meas tran vts find v(xadc.vcmt) at=$&tsm
  let dm = vcs - vcm0
  let dt = vts - vcmt0
  if dm < cmlo
    let cmlo = dm
  end
  if dm > cmhi
    let cmhi = dm
  end
  if dt < ctlo
    let ctlo = dt
  end
  if dt > cthi
    let cthi = dt
  end
  let ks = ks + 1
end
* strobes: ten per conversion
let xhi = 0
let xlo = 2
let kst = 1
while kst le 40
  meas tran tst when v(xadc.clkc)=$&vhalf rise=$&kst
  meas tran vcst find v(xadc.vcm) at=$&tst
  meas tran vxp find v(xadc.xp) at=$&tst
  meas tran vxn find v(xadc.xn) at=$&tst
  let dm = vcst - vcm0
  if dm < cmlo
    let cmlo = dm
  end
  if dm > cmhi
    let cmhi = dm
  end
  if vxp > xhi
    let xhi = vxp
  end
  if vxn > xhi
    let xhi = vxn
  end
  if vxp < xlo
    let xlo = vxp
  end
  if vxn < xlo
    let xlo = vxn
  end
  let kst = kst + 1
end
let vcm_lo_mv = 1e3 * cmlo
let vcm_hi_mv = 1e3 * cmhi
let vcmt_lo_mv = 1e3 * ctlo
let vcmt_hi_mv = 1e3 * cthi
let vcm_dev_mv = 1e3 * ((cmhi - cmlo) / 2 + abs(cmhi + cmlo) / 2)
let vcmt_dev_mv = 1e3 * ((cthi - ctlo) / 2 + abs(cthi + ctlo) / 2)
let vcm_run_lo_mv = 1e3 * (vecmin(v(xadc.vcm)) - vcm0)
let vcm_run_hi_mv = 1e3 * (vecmax(v(xadc.vcm)) - vcm0)
let vcmt_run_lo_mv = 1e3 * (vecmin(v(xadc.vcmt)) - vcmt0)
let vcmt_run_hi_mv = 1e3 * (vecmax(v(xadc.vcmt)) - vcmt0)
let xtop_hi_v = xhi
let xtop_lo_v = xlo
echo "vcm_dev_mv = $&vcm_dev_mv"
echo "vcmt_dev_mv = $&vcmt_dev_mv"
echo "vcm_lo_mv = $&vcm_lo_mv"
echo "vcm_hi_mv = $&vcm_hi_mv"
echo "vcmt_lo_mv = $&vcmt_lo_mv"
echo "vcmt_hi_mv = $&vcmt_hi_mv"
echo "vcm_run_lo_mv = $&vcm_run_lo_mv"
echo "vcm_run_hi_mv = $&vcm_run_hi_mv"
echo "vcmt_run_lo_mv = $&vcmt_run_lo_mv"
echo "vcmt_run_hi_mv = $&vcmt_run_hi_mv"
echo "xtop_hi_v = $&xtop_hi_v"
echo "xtop_lo_v = $&xtop_lo_v"
* waveforms for the datasheet's plots and for inspection (run folder only)
wrdata conv_fs_cm.txt v(xadc.vcm) v(xadc.vcmt) v(xadc.clkc) v(xadc.phi_top) v(vref)
shell sh $ROOT/benches/wall.sh stop
.endc
.end
