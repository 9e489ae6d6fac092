* sar_cmbuf: the converter's two common-mode buffers, VCM (CDAC bottom-plate mid level, 0.40 V) and
* VCMT (top plates and comparator, 0.54 V), unity-gain followers of the resistor string's taps.
* Hand-written.
* Why buffers (design-review R-4): the string's taps have 100 kohm / 91 kohm Thevenin resistance at a
* 2 uA string budget. At 105 C the off CM switches (NMOS, gate at 0 V) conduct from VCM into bottom
* plates that sit at or below ground while tracking: 0.36 uA with a plate at 0 V (self-test: VSN at
* VSS) and 4.4 uA with a plate at -0.09 V (full scale at the 0.3 V common mode), both at ff_hot with
* VCM held at 0.40 V (leak run on sar_cdac + sar_sampler; 1.1 uA since the CM switches were narrowed
* in gen_cdac.py, doc/failures.md 32). No switch sizing brings that to the 20 nA
* that 2 mV across 100 kohm allows (the leak rises a decade per 0.1 V of plate below the switch's
* gate), so VCM needs a low source impedance: <= 2 mV / 4.4 uA = 450 ohm at DC. VCMT carries no DC
* load, but a change of the input common mode between two conversions moves 2 x Ctot x 0.2 V = 0.47
* pC through it at the start of tracking, which the follower must restore before the sampling
* instant. Both are two-stage followers with a shared bias:
*   stage 1: PMOS pair (long L: low |Vth| from the kit's reverse short-channel effect, so the pair and
*            its tail fit under 1.08 V at 0.54 V input and -40 C), NMOS mirror load;
*   stage 2: NMOS common source sinking, PMOS current source sourcing (sized over the 4.4 uA leak);
*   Miller capacitor (VCM 1 pF, VCMT 0.5 pF) with a series rppd (20 kohm, zero nulling) from the output
*   to stage 1's output; the output decap (VCM 12 pF, VCMT 3 pF) is the load pole.
* Sizes from the follower runs at tt, ss_cold and ff_hot (charge kicks of 0.09 pC on VCM, the plates
* going from a 0.3/0.5 V input common mode to VCM at PHI_CM, and 0.47 pC on VCMT; leak pulses):
* a 1 pF Miller capacitor on 6 pF rang for a microsecond with 0.5 uA units in the output; VCM's
* follower with 6 pF and 0.5 pF was still 4.8 mV off 125 ns after the kick (the first strobe, conv_fs);
* with 12 pF and 1 pF it is within 0.6 mV there at every corner (peak 7-8.5 mV right at the kick).
* VCMT: 3 pF and 0.5 pF bring the 0.47 pC kick within 2.5 mV in 250 ns (a larger decap slows the load
* pole more than it lowers the kick).
* The loop is closed in this block (OUT on M1's gate, the mirror's diode side). The string's taps see
* gates only, so they stay at their ratios of VREF.
* Bias: 0.5 uA from VREF through 1 Mohm rppd into a diode NMOS, mirrored. Junction data on every MOS:
* as = ad = W*0.34u, ps = pd = 2*(W + 0.34u), ng = 1.
.subckt sar_cmbuf VDD VSS VREF VCMR VCMTR VCM VCMT
* ---- bias: (VREF - Vgs) / 1 Mohm, about 0.5 uA ----
XRB1 VREF rb1 VSS rppd w=0.5u l=480u b=0   $ 250 kohm; bias from VREF (regulated), not from VDD
XRB2 rb1  rb2 VSS rppd w=0.5u l=480u b=0   $ 250 kohm
XRB3 rb2  rb3 VSS rppd w=0.5u l=480u b=0   $ 250 kohm
XRB4 rb3  nb  VSS rppd w=0.5u l=480u b=0   $ 250 kohm
XMB1 nb nb VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ bias diode; long L for matching
XMB2 pb nb VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 1:1, feeds the PMOS diode
XMB3 pb pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ PMOS bias diode: the unit (0.5 uA) of every PMOS source
Cw_pb pb VDD 20f   $ wire estimate: ~200 um Metal2 shared PMOS gate line
* ======== VCM follower (input VCMR) ========
* tail 1 uA (two units): gm1 about 15 uS a side in weak inversion
XMTma tm pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ tail unit
XMTmb tm pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ tail unit
* input pair 4/2 um (weak inversion at 0.5 uA); VCM on M1, the mirror's diode side, closes the loop
XM1m dm VCM tm VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ feedback input
XM2m am VCMR tm VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ reference input (string tap)
XM3m dm dm VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ mirror diode, long L for matching
XM4m am dm VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ mirror output: stage 1 out
* output: 20 PMOS units (10 uA) source the 4.4 uA leak at ff_hot with margin and keep gm_o up; the NMOS sinks the rest
XMPm1 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 1
XMPm2 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 2
XMPm3 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 3
XMPm4 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 4
XMPm5 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 5
XMPm6 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 6
XMPm7 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 7
XMPm8 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 8
XMPm9 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 9
XMPm10 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 10
XMPm11 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 11
XMPm12 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 12
XMPm13 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 13
XMPm14 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 14
XMPm15 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 15
XMPm16 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 16
XMPm17 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 17
XMPm18 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 18
XMPm19 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 19
XMPm20 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 20
XMNm VCM am VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ output sink: about the mirror's current density at 10 uA (offset 0.1 mV at tt)
XRZm am zm VSS rppd w=0.5u l=38.4u b=0   $ zero-nulling resistor, 20 kohm (about 3/gm of the output NMOS: zero in the left half plane)
XCCm zm VCM cap_cmim w=25.8u l=25.8u   $ Miller capacitor, 1 pF (with the 12 pF decap, see above)
* output decap: 12 pF takes the CDAC's kick when the plates go to VCM (about 0.09 pC at a 0.3/0.5 V input common mode)
XCDm1 VCM VSS cap_cmim w=40u l=50u   $ VCM decap, 3 pF
XCDm2 VCM VSS cap_cmim w=40u l=50u   $ VCM decap, 3 pF
XCDm3 VCM VSS cap_cmim w=40u l=50u   $ VCM decap, 3 pF
XCDm4 VCM VSS cap_cmim w=40u l=50u   $ VCM decap, 3 pF
Cw_am am VSS 3f   $ wire estimate: ~30 um Metal1
Cw_tm tm VSS 2f   $ wire estimate: ~20 um Metal1
* ======== VCMT follower (input VCMTR) ========
* tail 1 uA (two units): gm1 about 15 uS a side in weak inversion
XMTta tt pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ tail unit
XMTtb tt pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ tail unit
* input pair 4/2 um (weak inversion at 0.5 uA); VCMT on M1, the mirror's diode side, closes the loop
XM1t dt VCMT tt VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ feedback input
XM2t at VCMTR tt VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ reference input (string tap)
XM3t dt dt VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ mirror diode, long L for matching
XM4t at dt VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ mirror output: stage 1 out
* output: 16 PMOS units (8 uA) VCMT has no DC load; the sources slew the 0.47 pC of a common-mode change
XMPt1 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 1
XMPt2 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 2
XMPt3 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 3
XMPt4 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 4
XMPt5 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 5
XMPt6 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 6
XMPt7 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 7
XMPt8 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 8
XMPt9 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 9
XMPt10 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 10
XMPt11 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 11
XMPt12 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 12
XMPt13 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 13
XMPt14 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 14
XMPt15 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 15
XMPt16 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 16
XMNt VCMT at VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ output sink: about the mirror's current density at 8 uA (offset 0.1 mV at tt)
XRZt at zt VSS rppd w=0.5u l=38.4u b=0   $ zero-nulling resistor, 20 kohm (about 3/gm of the output NMOS: zero in the left half plane)
XCCt zt VCMT cap_cmim w=18u l=18u   $ Miller capacitor, 0.5 pF (with the 3 pF decap, see above)
* output decap: 3 pF: a larger decap slows the load pole and the recovery from the 0.47 pC kick more than it lowers the kick
XCDt1 VCMT VSS cap_cmim w=40u l=50u   $ VCMT decap, 3 pF
Cw_at at VSS 3f   $ wire estimate: ~30 um Metal1
Cw_tt tt VSS 2f   $ wire estimate: ~20 um Metal1
Cw_nb nb VSS 5f    $ wire estimate: ~50 um Metal1
.ends sar_cmbuf
