tconv: self-test conversion, TEST_CONV = 1 (VCM against VSS, +VREF/2 = +256 LSB)
* Hand-written. The sampler converts VCM (P) against VSS (N): +VREF/2 lies on the 767/768 edge, so the
* expected result is the window 764-771 (DR-9). One conversion from the settled state (the operating
* point), printed as code. The input pins sit at the common mode through 1 kohm.
.param cref=20p cpad=0 tconv=1
* the SAR control as RTL in d_cosim (inc/sar_ctrl_view.sp)
.param logic_view=0
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
VSRCP vsrcp 0 0.4
VSRCN vsrcn 0 0.4
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vddd)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
* operating-point hint for the common-mode buffers: in inc/adc_rig.sp
.control
shell sh $ROOT/benches/wall.sh start
tran 0.5n 2.15u 0 1n
let ncv = 1
.include inc/read_codes.sp
let code = codes[0]
echo "code = $&code"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
