tmode: mid-scale code with the analog test route on (probe cpad on the pads) against route off
* Hand-written. Input at the centre of code 512 (Vdiff = +LSB/2, common mode 0.4 V). One transient,
* two conversions: the first with TEST_AMUX = 1 from the settled state with the route on (the operating
* point, 1 nF on each pad), the second with the route off: TEST_AMUX falls at 2.1 us, after the first
* DONE (2.07 us) and before the second tracking phase (2.135 us). One transient because the RTL view of
* the logic (d_cosim with Icarus) can neither be run twice nor twice in one process (doc/failures.md 26).
* Prints code_on, code_off, dcode_lsb, wall_s.
* The route switched on mid-run (DR-8 recovery) is benches/tmode_rec.sp. Schedule: rtl/TIMING.md.
.param cref=20p cpad=1n tconv=0
.param lsb={1.6/1024}
* the SAR control as RTL in d_cosim (inc/sar_ctrl_view.sp)
.param logic_view=0
.include inc/adc_rig.sp
* TEST_AMUX: route on from the operating point, off at 2.1 us (1 ns edge, through the rig's 1 kohm)
VAMX amxs 0 pwl(0 {vdd} 2100n {vdd} 2101n 0)
VSRCP vsrcp 0 {0.4+lsb/4}
VSRCN vsrcn 0 {0.4-lsb/4}
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vddd)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
.control
shell sh $ROOT/benches/wall.sh start
tran 0.5n 4.15u 0 1n
let ncv = 2
.include inc/read_codes.sp
let code_on = codes[0]
let code_off = codes[1]
let dcode_lsb = abs(code_on - code_off)
echo "code_on = $&code_on"
echo "code_off = $&code_off"
echo "dcode_lsb = $&dcode_lsb"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
