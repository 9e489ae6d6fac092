ref_kick: the reference buffer's response to one bit's reference charge, in the running state
* Hand-written; the model's per-bit reference error comes from it (model/reference.py).
* Two copies of the reference side of the macro, each: sar_bias, sar_refbuf (INN = OUT, the drawn core's
* extracted netlist under signoff), sar_refstring and sar_cmbuf on VREF, cref on the pin, VREF_IN = 0.8 V
* from a bench source through 100 ohm, RST_N and TRK through 1 kohm pin resistances.
* Operating state: RST_N low for the first microsecond (MR shorted: Cbat at its bias, DR-7), then five
* conversion periods with TRK driven as the macro drives it (high 250 ns every 2 us from t = 1 us: the
* flying capacitor refreshes Cbat in each), so the kick meets the buffer in the state a running
* converter keeps it in, not in the .op's leakage balance (architecture, Revision 3).
* Copy A takes the kick at t_mv = 9 us + 406.25 ns (the MSB's DAC step of the fifth period: falling edge
* of cycle 6): a 256-unit kit cap_cmim (the CDAC's MSB, bottom-plate strap 130 fF) held at VCM by the CM
* switch until 1 ns before, then switched onto VREF by the REF switch (both as sar_cdac sizes them, gates
* from kit inverters, 0.1 ns bench edges); its top plate sits on the rest of the array (256 units) as XP
* does. Copy B has the same devices with the REF switch held off: the TRK refresh's own disturbance is
* in both, so A - B is the kick's response alone.
* Writes wave.txt: time, VREF_A, VREF_B and the charge into A's REF switch (integral of its current);
* the model takes the kick's response A - B from t_mv on, and VREF_B over the period before the kick
* (the running VREF, with the buffer's offset).
* Prints q_kick_pc, dv_pk_mv, vref_run_v (mean of VREF_B over that period), wall_s.
.param cref=20p
.param tmv=9.40625u
.param twin={cref > 1.1n ? 16u : 6u}
.option gmin=1e-15

Vdd vdd 0 {vdd}
Vref_src nref 0 0.8
Vrst nrst 0 pwl(0 0 1u 0 {1u+20n} {vdd})
Vtrk ntrk 0 pulse(0 {vdd} 1u 1n 1n 249n 2u)
* ---- copy A (kicked) ----
Xbias_a vdd 0 ibias_a idet_a icmp_a sar_bias
XMBc_a icmp_a icmp_a 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Rref_a nref inp_a 100
Rrst_a nrst rst_a 1k
Rtrk_a ntrk trk_a 1k
Xbuf_a vdd 0 inp_a outa outa ibias_a rst_a trk_a hold_n_a sar_refbuf
Xdet_a vdd 0 idet_a trk_a rst_a hold_n_a sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk_a is static
Xstr_a 0 outa vcmr_a vcmtr_a sar_refstring
Xcmb_a vdd 0 outa vcmr_a vcmtr_a vcm_a vcmt_a sar_cmbuf
Cref_a outa 0 {cref}
* ---- copy B (quiet) ----
Xbias_b vdd 0 ibias_b idet_b icmp_b sar_bias
XMBc_b icmp_b icmp_b 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Rref_b nref inp_b 100
Rrst_b nrst rst_b 1k
Rtrk_b ntrk trk_b 1k
Xbuf_b vdd 0 inp_b outb outb ibias_b rst_b trk_b hold_n_b sar_refbuf
Xdet_b vdd 0 idet_b trk_b rst_b hold_n_b sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk_b is static
Xstr_b 0 outb vcmr_b vcmtr_b sar_refstring
Xcmb_b vdd 0 outb vcmr_b vcmtr_b vcm_b vcmt_b sar_cmbuf
Cref_b outb 0 {cref}
* operating-point hint: with RST_N low both copies sit in reset and in the hold state; at slow devices,
* -40 C the DC solution was once not found from zero and ngspice fell back to a transient operating
* point that left VREF at 0.3 V, which 10 nF does not leave within the run (doc/failures.md 67)
.nodeset v(outa)=0.8 v(outb)=0.8 v(vcmr_a)=0.4 v(vcmr_b)=0.4 v(vcmtr_a)=0.54 v(vcmtr_b)=0.54
* ---- the MSB's move: CM switch opens at t_mv - 1 ns, REF switch closes at t_mv (copy A) ----
Vcm_d ncmd 0 pulse(0 {vdd} {tmv-1n} 0.1n 0.1n 1 2)
Rcm_d ncmd cmd 50
Xicm scm cmd vdd 0 sg13g2_inv_1
Vrf_d nrfd 0 pulse(0 {vdd} {tmv} 0.1n 0.1n 1 2)
Rrf_d nrfd rfd 50
Xirf rpb rfd vdd 0 sg13g2_inv_1
Vrf_off rpb_off 0 {vdd}
XMC_a vcm_a scm bp_a 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ CM switch as in sar_cdac (MSB)
Vq_a outa refa 0                                                                            $ ammeter: the kick's charge
XMR_a refa rpb bp_a vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ REF switch as in sar_cdac (MSB)
XCp_a xp_a bp_a cap_cmim w=1.2u l=1.2u m=256
Cw_bp_a bp_a 0 130f
XCr_a xp_a 0 cap_cmim w=1.2u l=1.2u m=256
Cw_xp_a xp_a 0 40f
Rxp_a xp_a vcm_a 1g                                                                         $ DC path for the floating plate (bench only)
XMC_b vcm_b scm bp_b 0 sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMR_b outb rpb_off bp_b vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XCp_b xp_b bp_b cap_cmim w=1.2u l=1.2u m=256
Cw_bp_b bp_b 0 130f
XCr_b xp_b 0 cap_cmim w=1.2u l=1.2u m=256
Cw_xp_b xp_b 0 40f
Rxp_b xp_b vcm_b 1g
.csparam tw={twin}
.csparam tk={tmv}

.control
shell sh $ROOT/benches/wall.sh start
let tend = tk + tw
tran 0.2n $&tend 0 2n
let tb0 = tk - 2.40625u
let tb1 = tk - 0.40625u
meas tran vrun avg v(outb) from=$&tb0 to=$&tb1
let vref_run_v = vrun
let dv = v(outa) - v(outb)
let q = integ(i(vq_a))
let qlast = q[length(q) - 1]
let q_kick_pc = -qlast * 1e12
let dvmin = vecmin(dv)
let dv_pk_mv = dvmin * 1e3
* the whole record; the model cuts it at t_mv and over the period before
set wr_singlescale
wrdata wave.txt v(outa) v(outb) q
unset wr_singlescale
echo "q_kick_pc = $&q_kick_pc"
echo "dv_pk_mv = $&dv_pk_mv"
echo "vref_run_v = $&vref_run_v"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
