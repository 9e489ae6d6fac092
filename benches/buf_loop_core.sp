buf_loop (drawn core): reference buffer loop gain on the drawn core alone, Tian double injection
* The bench of the locked row buf_pm_drawn (signoff/sar_refbuf.toml): the same probe and margin code as
* benches/buf_loop.sp (benches/inc/buf_loop_probe.sp), with the buffer's core as the only block under
* test. Its bias and its load are the neighbours' own netlists, read here as bench fixtures (they are
* not drawn yet, so the configuration of the drawn core does not list them as cells): IBIAS from
* sar_bias (constant-gm, 2.45/1.55/3.86 uA at tt/ss_cold/ff_hot), the reference string on VREF, and the
* clock-loss detector (sar_clkdet) on sar_bias's IDET, whose HOLD_N is low with TRK static, as in the
* macro with its clock stopped: the state of the operating point that the loop is judged at.
* VREF_IN through 100 ohm, cref on VREF; no pad route (buf_pm_pad is a converter-level row).
* Prints pm_deg, gm_db, ugf_mhz, wall_s. Hand-written.
.param cref=20p trk=0
* Floating pA nodes (M10's gate behind MR) need a gmin far below ngspice's 1 pA/V default.
.option gmin=1e-15
.include $ROOT/circuits/sar_bias.sp
.include $ROOT/circuits/sar_refstring.sp
.include $ROOT/circuits/sar_clkdet.sp

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run), through a pin resistance
Xbuf vdd 0 inp inn out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Vtrk ntrk 0 {trk*vdd}
Rtrk ntrk trk 1k                      $ TRK low (conversion phase), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 {cref}
.include $ROOT/benches/inc/buf_loop_probe.sp
.end
