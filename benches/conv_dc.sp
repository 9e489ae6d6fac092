conv_dc: one conversion of a DC input given as a parameter (the quick check, `make conv VIN="..."`)
* Hand-written. The whole converter on transistors with the SAR control as RTL in d_cosim
* (inc/sar_ctrl_view.sp), 20 pF on the reference pin, test route off. The input generator holds
* VINP - VINN = vin (differential volts) at the 0.4 V common mode behind its 1 kohm source
* resistances (inc/adc_rig.sp); the transient starts from the settled operating point and converts
* once (2.15 us). Run: signoff sim signoff/sar_adc.toml conv_dc --corner tt --at vin=0.1
* Prints vin_v, code, ideal (clamp(floor(vin/LSB) + 512, 0, 1023), LSB = 1.6 V/1024), err_lsb
* (code - ideal), wall_s. No sign-off row names this bench, so `signoff run` does not run it.
.param vin=0.1
.param cref=20p cpad=0 tconv=0
.param logic_view=0
.csparam vinv={vin}
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
VSRCP vsrcp 0 {0.4+vin/2}
VSRCN vsrcn 0 {0.4-vin/2}
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vddd)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
.control
shell sh $ROOT/benches/wall.sh start
tran 0.5n 2.15u 0 1n
let ncv = 1
.include inc/read_codes.sp
let code = codes[0]
let ideal = floor(vinv / (1.6/1024)) + 512
if ideal < 0
  let ideal = 0
end
if ideal > 1023
  let ideal = 1023
end
let err_lsb = code - ideal
let vin_v = vinv
echo "vin_v = $&vin_v"
echo "code = $&code"
echo "ideal = $&ideal"
echo "err_lsb = $&err_lsb"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
