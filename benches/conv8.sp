conv8: the whole converter on transistors, eight DC levels from 5 % to 95 % of range
* Hand-written. Eight conversions back to back at 500 kS/s (16 MHz clock, 32 cycles; schedule of
* rtl/TIMING.md: conversion j tracks from 135 ns + j x 2 us, the first from t = 0, samples at 385 ns +
* j x 2 us, strobes at cycles 6, 9, ..., 21, 23, ..., 29, DONE at 2072.5 ns + j x 2 us), the input
* stepping to the next level at 1975 ns + j x 2 us, 160 ns before the next tracking phase (1 kohm and
* 1 pF of pin: settled in 20 ns) and 1.4 us after this conversion's sampling instant. The reference starts settled (the
* transient starts from the operating point). Prints:
*   max_err_lsb  worst |code - ideal| over the eight levels, ideal = floor(Vdiff/LSB) + 512
*   ref_err_lsb  largest |VREF - VREF at rest| at any comparator strobe (CLKC rising)
*   power_uw     supply power averaged over the eight conversions (16 us): VDDR + VDDA + VDDD of the
*                macro, whose SAR control is the synthesised netlist on kit-cell transistors (DR-12);
*                only in the run with logic_view = 1
*   p_ref_uw (buffer, bias, string), p_ana_uw (comparator, sampler drivers, test route),
*   p_dig_uw (SAR logic, phases, CDAC drivers; the CDAC's reference charge comes through the buffer,
*   so it is in p_ref_uw), code0 .. code7, wall_s
*   model_err_lsb comes from the post script (model/agree.py): the model's codes for the same eight
*   inputs at this run's corner and load, against code0 .. code7
.param cref=20p cpad=0 tconv=0
* Logic view (inc/sar_ctrl_view.sp): kit-cell transistors for the run that the power row judges (the
* locked typical corner, known here by its 1.2 V supply, with 20 pF); the RTL in d_cosim elsewhere.
* The power figures are printed only when the logic runs on transistors.
.param logic_view={(vdd == 1.2 && cref == 20p) ? 1 : 0}
.param lsb={1.6/1024}
.param vd0={1.6*(0.05+0*0.9/7)-0.8} vd1={1.6*(0.05+1*0.9/7)-0.8} vd2={1.6*(0.05+2*0.9/7)-0.8}
.param vd3={1.6*(0.05+3*0.9/7)-0.8} vd4={1.6*(0.05+4*0.9/7)-0.8} vd5={1.6*(0.05+5*0.9/7)-0.8}
.param vd6={1.6*(0.05+6*0.9/7)-0.8} vd7={1.6*(0.05+7*0.9/7)-0.8}
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
* Input generator: common mode 0.4 V, steps with 5 ns edges.
VSRCP vsrcp 0 pwl(0 {0.4+vd0/2} 1975n {0.4+vd0/2} 1980n {0.4+vd1/2} 3975n {0.4+vd1/2} 3980n {0.4+vd2/2}
+ 5975n {0.4+vd2/2} 5980n {0.4+vd3/2} 7975n {0.4+vd3/2} 7980n {0.4+vd4/2} 9975n {0.4+vd4/2} 9980n {0.4+vd5/2}
+ 11975n {0.4+vd5/2} 11980n {0.4+vd6/2} 13975n {0.4+vd6/2} 13980n {0.4+vd7/2})
VSRCN vsrcn 0 pwl(0 {0.4-vd0/2} 1975n {0.4-vd0/2} 1980n {0.4-vd1/2} 3975n {0.4-vd1/2} 3980n {0.4-vd2/2}
+ 5975n {0.4-vd2/2} 5980n {0.4-vd3/2} 7975n {0.4-vd3/2} 7980n {0.4-vd4/2} 9975n {0.4-vd4/2} 9980n {0.4-vd5/2}
+ 11975n {0.4-vd5/2} 11980n {0.4-vd6/2} 13975n {0.4-vd6/2} 13980n {0.4-vd7/2})
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vref) v(vddd) v(xadc.clkc) v(vinp) v(vinn) i(vddr) i(vdda) i(vddd)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear integration from [spice]. Solver (doc/failures.md
* 26): KLU with the logic on transistors (9,213 equations; 256 s against Sparse 1.3's 421 s for the first
* 2.2 us at tt); Sparse 1.3 with the RTL view (3,046 equations).
* Time step with the logic on transistors (the CI's longest run, doc/failures.md 43): at most 4 ns and
* trtol 10 (default 7), 20 % fewer Newton iterations than 1 ns and trtol 7 (17,030 against 21,271
* for the first 2.2 us at tt, 90 % of the time in the devices' load); the first conversion's code,
* VREF at its ten strobes (within 2.3 uV) and the supply currents (within 0.1 %) agree with the 1 ns run.
* trtol 14 (1 ns) changed that code by 1 LSB; trapezoidal integration (4 ns) changed it by 1 LSB and
* VDDD's current by 6 %.
.options reltol=1e-3
.control
shell sh $ROOT/benches/wall.sh start
echo "logic_view = $&lview"
if lview > 0.5
  option klu
  option trtol=10
  tran 0.5n 16.15u 0 4n
else
  option sparse
  tran 0.5n 16.15u 0 1n
end
* ---- codes ----
let ncv = 8
.include inc/read_codes.sp
let vds = vector(8)
let vds = 1.6*(0.05 + vds*0.9/7) - 0.8
let ideal = floor(vds / (1.6/1024)) + 512
let err = abs(codes - ideal)
let max_err_lsb = vecmax(err)
print codes ideal err
* $& takes a vector's name, not an indexed element; every code is printed (the model's post reads them)
let code0 = codes[0]
let code1 = codes[1]
let code2 = codes[2]
let code3 = codes[3]
let code4 = codes[4]
let code5 = codes[5]
let code6 = codes[6]
let code7 = codes[7]
echo "code0 = $&code0"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"
echo "code7 = $&code7"
* ---- reference error at the strobes: all ten of each conversion (CLKC rising), eight conversions ----
let vref0 = v(vref)[0]
let nst = 80
let refmax = 0
let kst = 1
while kst le nst
  meas tran tst when v(xadc.clkc)=$&vhalf rise=$&kst
  meas tran vst find v(vref) at=$&tst
  let dref = abs(vst - vref0)
  if dref > refmax
    let refmax = dref
  end
  let kst = kst + 1
end
let ref_err_lsb = refmax / (1.6/1024)
echo "max_err_lsb = $&max_err_lsb"
echo "ref_err_lsb = $&ref_err_lsb"
* ---- power over the eight conversions (logic on transistors only) ----
if lview > 0.5
  meas tran ir avg i(vddr) from=135n to=16.135u
  meas tran ia avg i(vdda) from=135n to=16.135u
  meas tran idd avg i(vddd) from=135n to=16.135u
  let vs = v(vddd)[0]
  let p_ref_uw = -ir * vs * 1e6
  let p_ana_uw = -ia * vs * 1e6
  let p_dig_uw = -idd * vs * 1e6
  let power_uw = p_ref_uw + p_ana_uw + p_dig_uw
  echo "power_uw = $&power_uw"
  echo "p_ref_uw = $&p_ref_uw"
  echo "p_ana_uw = $&p_ana_uw"
  echo "p_dig_uw = $&p_dig_uw"
else
  echo "power: not measured in this run (logic in d_cosim)"
end
shell sh $ROOT/benches/wall.sh stop
.endc
.end
