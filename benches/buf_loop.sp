buf_loop: reference buffer loop gain, Tian double injection in the OUT-to-INN tie
* The unity-gain tie of the top (INN to OUT) is broken here, in the bench, by a 0 V probe source and
* a current source at INN (Tian's method: one voltage- and one current-injection AC run give the
* return ratio with both loadings kept); the IP is never opened. Real bias from sar_bias, VREF_IN
* through 100 ohm, the reference string and cref on VREF, the test route to the pad (a kit-device TG
* as in sar_atest: PMOS 8/0.13 + NMOS 4/0.13) on when cpad is not 0, with cpad at its far side.
* Prints pm_deg and gm_db (smallest over every crossing, see the margin code below), ugf_mhz, wall_s.
* trk = 1 holds TRK high (tracking, Cbat refresh switches on): the design check of the loop in that
* phase (signoff sim ... buf_loop --at trk=1 --at cref=20p,10n); the rows run with trk = 0.
* Hand-written.
.param cref=20p cpad=0 trk=0
* Floating pA nodes (M10's gate behind MR) need a gmin far below ngspice's 1 pA/V default, which
* would pull them and fake a broken bias at ss_cold; the circuit has no such conductance.
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias sar_bias
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run), through a pin resistance
Xbuf vdd 0 inp inn out ibias rst trk sar_refbuf
Vtrk ntrk 0 {trk*vdd}
Rtrk ntrk trk 1k                      $ TRK low (conversion phase) or, with trk=1, high (tracking: Cbat refresh on), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 {cref}
* test route to the pad (TEST_AMUX on when cpad > 0), the TG of sar_atest
Vamx amx 0 {cpad > 0 ? vdd : 0}
Vamxb amxb 0 {cpad > 0 ? 0 : vdd}
XMPt out amxb pad vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNt out amx pad 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_pad pad 0 50f                      $ route to the pad ring, as sar_atest estimates
Cpad pad 0 {max(cpad, 1e-18)}
.include $ROOT/benches/inc/buf_loop_probe.sp
.end
