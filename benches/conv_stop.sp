conv_stop: the clock stopped for 12 us in each phase of a conversion, then restarted
* Hand-written. The whole converter on transistors with the SAR control as RTL in d_cosim
* (inc/sar_ctrl_view.sp), 20 pF on the reference pin, test route off, a DC input of vin (differential
* volts) at the 0.4 V common mode behind the generator's 1 kohm (inc/adc_rig.sp).
* The bench's clock generator stops twice for 12 us (192 clock periods, so the edges keep their grid)
* with its output low, a bench switch of 0.1 ohm across the pin behind the generator's 50 ohm (the
* rig's source runs on; the pin sits at 2 mV), engaged and released 4-6 ns after a falling edge:
*   A: in conversion 1's tracking phase (SMP, the buffer's TRK, stays high), 2170-14170 ns;
*   B: in conversion 3's bit cycles after its fourth strobe (TRK stays low), 19110-31110 ns.
* 12 us is longer than the detector's slowest hold (t_det at most 10 us, its row) and leaves the
* buffer held for the rest of each stop.
* How the state it judges is reached: the transient starts from the settled operating point
* (conversion 0 is the converter that never stopped); during a stop nothing is clocked, so the
* clock-loss detector (sar_clkdet) takes the buffer into its hold state a few microseconds after
* SMP's last edge (HOLD_N low: M10's gate held by conduction, not by Cbat's charge) and holds it
* there for the rest of the stop; after the restart the detector releases it at SMP's next edge.
* Prints code0 .. code4 (conversion 1 is the one stop A delays, conversion 3 the one stop B cuts),
* hold_n_max_v (HOLD_N's highest level in the last 4 us of either stop: the buffer is held), and
*   n_rec_trk  conversions completed after stop A before the first whose code, and the next one's,
*              lies within 1 LSB of code0; 2 when none does
*   n_rec_bit  the same after stop B (conversions 3 and 4)
.param vin=0.3
.param cref=20p cpad=0 tconv=0
.param logic_view=0
.include inc/adc_rig.sp
* analog test route off
VAMX amxs 0 0
VSRCP vsrcp 0 {0.4+vin/2}
VSRCN vsrcn 0 {0.4-vin/2}
* the generator's stops: its output held low through 0.1 ohm (bench side, not a part of the macro)
VSTP stpc 0 pwl(0 0 2170n 0 2171n 1 14170n 1 14171n 0 19110n 0 19111n 1 31110n 1 31111n 0)
SSTP clk 0 stpc 0 clkstop
.model clkstop sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vddd) v(xadc.hold_n) v(vref)
* converter runs: reltol 1e-3 (doc/failures.md 20); gear from [spice]; Sparse 1.3 with the RTL view
* (doc/failures.md 26)
.options reltol=1e-3 sparse
.control
shell sh $ROOT/benches/wall.sh start
tran 0.5n 34.2u 0 1n
let ncv = 5
.include inc/read_codes.sp
let k = 0
while k < 5
  let ck = codes[k]
  echo "code$&k = $&ck"
  let k = k + 1
end
meas tran hna max v(xadc.hold_n) from=10.17u to=14.17u
meas tran hnb max v(xadc.hold_n) from=27.11u to=31.11u
let hold_n_max_v = max(hna, hnb)
echo "hold_n_max_v = $&hold_n_max_v"
* n_rec: conversions after the restart that miss code0 by more than 1 LSB before the first good one
* that the next one confirms (a bad one after a good one counts all before it)
let n_rec_trk = 0
if abs(codes[2] - codes[0]) > 1
  let n_rec_trk = 2
end
if abs(codes[1] - codes[0]) > 1
  if n_rec_trk < 1
    let n_rec_trk = 1
  end
end
let n_rec_bit = 0
if abs(codes[4] - codes[0]) > 1
  let n_rec_bit = 2
end
if abs(codes[3] - codes[0]) > 1
  if n_rec_bit < 1
    let n_rec_bit = 1
  end
end
echo "n_rec_trk = $&n_rec_trk"
echo "n_rec_bit = $&n_rec_bit"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
