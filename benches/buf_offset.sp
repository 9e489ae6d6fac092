buf_offset: reference buffer input offset, one mismatch sample a run, and the systematic part
* The kit's mismatch models are asked for (signoff draws the sample from the row's samples = N);
* the buffer is tied as in the top (INN = OUT), with its real bias, VREF_IN = 0.8 V through 100 ohm
* and the reference string and 20 pF on VREF. offset_mv = VREF - VREF_IN at the operating point.
* Then the MOS mismatch sigmas are set to zero and the same circuit is solved again:
* sys_offset_mv is the nominal offset (DR-1: M9 at M7's density; the follower's gain error is in it).
* Hand-written.
.param mc_mm_switch=1
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run)
Xbuf vdd 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Vtrk ntrk 0 0
Rtrk ntrk trk 1k                      $ TRK low (conversion phase: no Cbat refresh), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 20p

.control
set t0 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
op
let offset_mv = (v(out) - v(inp))*1000
echo "offset_mv = $&offset_mv"
* nominal: the same deck with every MOS mismatch sigma at zero
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
reset
op
let sys_offset_mv = (v(out) - v(inp))*1000
echo "sys_offset_mv = $&sys_offset_mv"
set t1 = `python3 -c "import time;t=time.time();print(int(t*1000)-int(t/1e6)*1000000000)"`
let wall_s = ($t1 - $t0)/1000
if wall_s < 0
  let wall_s = wall_s + 1e6
end
echo "wall_s = $&wall_s"
.endc
.end
