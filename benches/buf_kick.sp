buf_kick: reference recovery at 20 pF after the CDAC's MSB move (buffer-only stand-in for ref_recovery)
* Hand-written. The buffer as in the top (INN = OUT), real bias, VREF_IN = 0.8 V through 100 ohm, the
* reference string and cref (20 pF) on VREF, TRK low (conversion phase). Its next stage, the CDAC's
* MSB move: the 256-unit side (kit cap_cmim 1.2 x 1.2 um, m = 256, about 0.6 pF, bottom-plate strap
* 130 fF as sar_cdac estimates), its bottom plate held at VCM (the string's node) by the CM switch
* (NMOS 8/0.5) and then switched to VREF by the REF switch (PMOS 14/0.13), each gate driven by a kit
* inverter from a bench pulse with 0.1 ns edges through 50 ohm; break-before-make 1 ns (CM opens at
* t_mv - 1 ns, REF closes at t_mv). The top plate stands for XP: the rest of the array (256 units at
* VCM, 0.6 pF) and the comparator's input (~20 fF) to ground.
* Prints err_pk_lsb (largest VREF error after the move), err_156_lsb and err_94_lsb (VREF error 156 ns
* and 94 ns after the move: the next strobe for the five largest and the four smallest kicks, bit
* timing of Revision 2), in LSB = 1.5625 mV, against VREF just before the move; and wall_s.
.param cref=20p
.option gmin=1e-15

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias idet icmp sar_bias
XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ ICMP's load as in the top: the comparator's bias diode (sar_comp MB)
Vref_src nref 0 0.8
Rref_src nref inp 100                 $ bench reference source impedance
Vrst nrst 0 {vdd}
Rrst nrst rst 1k                      $ RST_N high (run), through a pin resistance
Xbuf vdd 0 inp out out ibias rst trk hold_n sar_refbuf
Xdet vdd 0 idet trk rst hold_n sar_clkdet   $ clock-loss detector: HOLD_N low (the buffer's hold path) while trk is static
Vtrk ntrk 0 0
Rtrk ntrk trk 1k                      $ TRK low (conversion phase: no Cbat refresh), through a pin resistance
Xstr 0 out vcm vcmt sar_refstring     $ next stage on VREF
Cref out 0 {cref}
* ---- MSB side of the CDAC ----
* CM switch gate: high until t_mv - 1 ns (inverter input low), then low
Vcm_d ncmd 0 pulse(0 {vdd} 1.999u 0.1n 0.1n 10u 20u)
Rcm_d ncmd cmd 50
Xicm scm cmd vdd 0 sg13g2_inv_1
* REF switch gate: high (off) until t_mv, then low (on): inverter input rises at t_mv
Vrf_d nrfd 0 pulse(0 {vdd} 2u 0.1n 0.1n 10u 20u)
Rrf_d nrfd rfd 50
Xirf rpb rfd vdd 0 sg13g2_inv_1
XMC vcm scm bp vss_l sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ CM switch as in sar_cdac
XMR out rpb bp vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u   $ REF switch as in sar_cdac
Vvss_l vss_l 0 0
XCp xp bp cap_cmim w=1.2u l=1.2u m=256 $ 256 units, top plate (PLUS) on xp
Cw_bp bp 0 130f                        $ bottom-plate strap, as sar_cdac estimates
XCrest xp 0 cap_cmim w=1.2u l=1.2u m=256 $ the rest of the array (at VCM: AC ground)
Cw_xp xp 0 20f                         $ comparator input and top-plate wiring
Rxp xp vcm 1g                          $ DC path for the floating top plate (bench only)

.control
shell sh $ROOT/benches/wall.sh start
tran 0.1n 2.4u 0 0.2n
let tmv = 2u
let t0 = 1.99u
meas tran v0 find v(out) at=$&t0
let err = (v(out) - v0)/1.5625m
meas tran emin min err from=2u to=2.4u
meas tran emax max err from=2u to=2.4u
let t156 = 2u + 156n
let t94 = 2u + 94n
meas tran e156 find err at=$&t156
meas tran e94 find err at=$&t94
let err_pk_lsb = emin
if abs(emax) > abs(emin)
  let err_pk_lsb = emax
end
let err_156_lsb = e156
let err_94_lsb = e94
echo "err_pk_lsb = $&err_pk_lsb"
echo "err_156_lsb = $&err_156_lsb"
echo "err_94_lsb = $&err_94_lsb"
shell sh $ROOT/benches/wall.sh stop
.endc
.end
