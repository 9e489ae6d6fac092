conv_sine: one segment of a coherent sine record near Nyquist, the whole converter on transistors
* Hand-written. The record: n = 64 conversions at 500 kS/s holding m = 31 cycles (m odd, so coprime
* with 64: the 64 samples fall on 64 distinct phases), fin = m fs / n = 242.1875 kHz, -0.5 dBFS
* (0.7553 V differential peak against the +-0.8 V full scale), differential around the 0.4 V common
* mode through the rig's 1 kohm sources (inc/adc_rig.sp). One run converts one SEGMENT: seg = K
* (0 .. 7) converts the record's conversions 8K .. 8K+7 (benches/conv_sine.py runs the eight and
* reads the 64 codes with model/measure.py). Run: signoff sim signoff/sar_adc.toml conv_sine
* --corner tt --at seg=K. The SAR control is the RTL in d_cosim (one transient a process), 20 pF on
* the reference pin, test route off.
*
* Sampling instants. Conversion j of a run samples when PHI_TOP falls (bottom-plate sampling: the top
* plates open and the charge on the capacitors is fixed), at 385 ns + j x 2 us + d (rtl/TIMING.md:
* SMP falls at cycle 4; d = the clock pin's edge, buf_8, the logic's SMP output and SMP -> PHI_TOP,
* of the order of a ns). The record's sampling instants are DEFINED as t_i = 385 ns + i x 2 us,
* i = 0 .. 63, and segment K, whose run time 0 is record time 16 us x K, gets the record's sine with
* its phase advanced by 360 deg x fin x 16 us x K (3.875 K cycles). Every run starts from the same
* operating point with the same clock, so d is the same in every conversion of every segment and the
* 64 samples are those of one continuous record taken d late: a common delay is a phase of the
* signal bin, outside SNDR. So is the tracking path's linear lag: the sampled charge follows the
* input through the series R C of the source's 1 kohm, the bottom-plate and the top-plate switches
* (rtl/TIMING.md: tau 2.5 ns and 9 ns), the same lag for every sample; where the sine is steepest
* (0.73 LSB/ns) it puts code_j several LSB from ideal_j below. What differs from sample to sample
* goes into noise and distortion, as it would on the tester: the signal-dependent part of the
* tracking lag (the TGs' Ron over the swing, sampler_ron), and any change of d from one conversion
* to the next (the first conversion of a run follows reset; printed below as tsamp_spread_ns).
* Operating point: the transient starts from the solved point with SMP high (reset), the bottom
* plates on the input at its t = 0 value and the top plates on VCMT; the first conversion tracks the
* moving input from t = 0 to its sampling instant (385 ns, over 40 time constants of the slower
* tracking path), so its code is valid, as conv8's first is; the reference starts settled.
* Prints, for this run's conversions j = 0 .. nconv-1 (record index 8 seg + j):
*   seg, conv_first (8 seg), code_j (read as inc/read_codes.sp reads them), ideal_j (clamp(floor(
*   Vdiff/LSB) + 512, 0, 1023) of the generator's Vdiff at the measured PHI_TOP fall: the ideal
*   quantiser's record at the same instants, no lag), tsamp_delay_ns (d of conversion 0: PHI_TOP
*   fall - 385 ns), tsamp_spread_ns (largest - smallest d over the run), wall_s
.param seg=0
* conversions in this run: the record's segment of 8 (fewer only to time a run; the phase steps by 8)
.param nconv=8
.param nseg=8 nrec=64 mrec=31 fsamp=500k adbfs=-0.5
.param fin={mrec*fsamp/nrec}
.param ad={0.8*pow(10, adbfs/20)}
* record time of this run's t = 0 and the sine's phase there, in degrees (whole cycles taken off)
.param tseg={seg*nseg/fsamp}
.param phi0={360*(fin*tseg - floor(fin*tseg))}
.param cref=20p cpad=0 tconv=0
* the SAR control as RTL in d_cosim (inc/sar_ctrl_view.sp)
.param logic_view=0
.csparam segk={seg}
.csparam nconvk={nconv}
.csparam nsegk={nseg}
.csparam tstop={0.15u + nconv/fsamp}
* largest time step (1 ns as conv8's RTL-view runs; a segment that stops with 'timestep too small' is
* run again with a shorter one: benches/conv_sine.py --rerun K --at tmax=0.5n)
.param tmax=1n
.csparam tmaxk={tmax}
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
* Input generator (before the rig's 1 kohm source resistances): VINP - VINN = ad sin(2 pi fin t + phi0)
VSRCP vsrcp 0 sin(0.4 {ad/2} {fin} 0 0 {phi0})
VSRCN vsrcn 0 sin(0.4 {-ad/2} {fin} 0 0 {phi0})
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vddd) v(xadc.phi_top) v(vsrcp) v(vsrcn)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
* operating-point hint for the common-mode buffers: in inc/adc_rig.sp
.control
set num_threads=1
shell sh $ROOT/benches/wall.sh start
tran 0.5n $&tstop 0 $&tmaxk
let ncv = nconvk
.include inc/read_codes.sp
let conv_first = segk * nsegk
echo "seg = $&segk"
echo "conv_first = $&conv_first"
let dmin = 1
let dmax = -1
let kj = 0
while kj < ncv
  let kk = kj + 1
  meas tran tsm when v(xadc.phi_top)=$&vhalf fall=$&kk
  meas tran vsp find v(vsrcp) at=$&tsm
  meas tran vsn find v(vsrcn) at=$&tsm
  let dly = tsm - (385e-9 + kj * 2e-6)
  if dly < dmin
    let dmin = dly
  end
  if dly > dmax
    let dmax = dly
  end
  if kj eq 0
    let tsamp_delay_ns = dly * 1e9
  end
  let idl = floor((vsp - vsn) / (1.6/1024)) + 512
  let idl = idl * (idl gt 0)
  let idl = idl - (idl - 1023) * (idl gt 1023)
  let cj = codes[kj]
  echo "code_$&kj = $&cj"
  echo "ideal_$&kj = $&idl"
  let kj = kj + 1
end
let tsamp_spread_ns = (dmax - dmin) * 1e9
echo "tsamp_delay_ns = $&tsamp_delay_ns"
echo "tsamp_spread_ns = $&tsamp_spread_ns"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
