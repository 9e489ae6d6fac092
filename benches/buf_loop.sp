buf_loop: reference buffer loop gain, Tian double injection in the OUT-to-INN tie
* The unity-gain tie of the top (INN to OUT) is broken here, in the bench, by a 0 V probe source and
* a current source at INN (Tian's method: one voltage- and one current-injection AC run give the
* return ratio with both loadings kept); the IP is never opened. Real bias from sar_bias, VREF_IN
* through 100 ohm, the reference string and cref on VREF, the test route to the pad (a kit-device TG
* as in sar_atest: PMOS 8/0.13 + NMOS 4/0.13) on when cpad is not 0, with cpad at its far side.
* Prints pm_deg and gm_db (smallest over every crossing, see the margin code below), ugf_mhz, wall_s.
* State judged: the clock stopped, TRK static (trk = 0: low, the conversion phase; trk = 1: high,
* tracking), RST_N high. The AC runs linearise at the DC operating point, where nothing switches: the
* clock-loss detector (sar_clkdet, on the bench's TRK) has HOLD_N low, so M10's gate (ng10, a node on
* Cbat and Cfly) is held by the hold path (Mh to its replica's diode, Mswhb) and not by leakage. The
* locked loop rows read trk = 0; the stopped-clock rows read both.
* How that state compares with the running one (runs with ng10tran = 1, the row buf_hold_ng10's): after
* the AC runs a transient starts from the same
* operating point with TRK running as the macro drives it (250 ns high every 2 us), so the detector
* releases the hold in the first TRK-high phase (at 1 us with trk = 0, at 2.75 us with trk = 1, whose
* first edge falls) and the flying capacitor refreshes Cbat; 20 conversions later
* (the refresh halves Cbat's error each conversion) ng10 - nb3g is read 20 ns before a TRK rise.
*   ng10_op_mv   ng10 - nb3g at the operating point (hold)
*   ng10_run_mv  ng10 - nb3g refreshed (the running state's value)
*   ng10_err_mv  ng10_op_mv - ng10_run_mv: the hold state's M10 gate against its refreshed value
* Hand-written.
.param cref=20p cpad=0 trk=0 ng10tran=0
* Floating pA nodes (M10's gate behind MR) need a gmin far below ngspice's 1 pA/V default, which
* would pull them and fake a broken bias at ss_cold; the circuit has no such conductance.
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run), through a pin resistance
Xbuf vdd 0 inp inn out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
* TRK static at trk*VDD for the operating point and the AC runs; from 1 us in the transient the
* macro's train (high 250 ns every 2 us, rising at 1 us + k x 2 us), 1 ns edges
Vtrk ntrk 0 pulse({trk*vdd} {(1-trk)*vdd} 1u 1n 1n {trk > 0.5 ? 1.75u : 250n} 2u)
Rtrk ntrk trk 1k                      $ through a pin resistance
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
* ---- the hold state against the refreshed one ----
.csparam trkc={trk}
.csparam ng10c={ng10tran}
.control
if ng10c > 0.5
op
let ng10_opv = (v(xbuf.ng10) - v(xbuf.nb3g))*1000
set ng10op = $&ng10_opv
tran 5n 41u 0 20n
let ng10_op_mv = $ng10op
* read 20 ns before a TRK rise, TRK low: rises at 1 us + k x 2 us (trk = 0) or 2.75 us + k x 2 us
* (trk = 1); the one near 39 us is the 20th of the train
let trd = 39u - 20n
if trkc > 0.5
  let trd = 38.75u - 20n
end
meas tran ng10r find v(xbuf.ng10) at=$&trd
meas tran nb3gr find v(xbuf.nb3g) at=$&trd
let ng10_run_mv = (ng10r - nb3gr)*1000
let ng10_err_mv = ng10_op_mv - ng10_run_mv
echo "ng10_op_mv = $&ng10_op_mv"
echo "ng10_run_mv = $&ng10_run_mv"
echo "ng10_err_mv = $&ng10_err_mv"
end
.endc
.end
