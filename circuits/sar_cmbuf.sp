* sar_cmbuf: the converter's two common-mode buffers, VCM (CDAC bottom-plate mid level, 0.40 V) and
* VCMT (top plates and comparator, 0.54 V), unity-gain followers of the resistor string's taps.
* Hand-written.
* Ports: VREF (bias source, regulated); VCMR, VCMTR: the string's taps (gates only, so they stay at
*   their ratios of VREF); VCM, VCMT: the outputs.
* Why buffers (design-review R-4): the string's taps have 100 kohm / 91 kohm Thevenin resistance at a
* 2 uA string budget. At 105 C the off CM switches (NMOS, gate at 0 V) conduct from VCM into bottom
* plates that sit at or below ground while tracking (a plate at VSS in self-test, at -0.09 V at full
* scale and the 0.3 V common mode). The leak rises a decade per 0.1 V of plate below the switch's
* gate, so no switch sizing brings it to the 20 nA that 2 mV across 100 kohm allows (doc/failures.md
* 32): VCM needs R_out <= 2 mV / I_leak at DC, and an output that sources I_leak. VCMT carries no
* DC load, but a change of the input common mode between two conversions moves charge through it at
* the start of tracking, as the top plates come back with their bottoms on the new input (1.8 pF a
* side with the straps; a 0.2 V rise puts 1.8 pF x 0.2 V net, 0.36 pC, on VCMT); the follower must
* restore it before the sampling instant. Both are two-stage followers with a shared bias:
*   stage 1: PMOS pair (long L: low |Vth| from the kit's reverse short-channel effect, so the pair and
*            its tail fit under 1.08 V at 0.54 V input and -40 C), NMOS mirror load;
*   stage 2: NMOS common source sinking, PMOS current source sourcing (sized over the CM switches' leak);
*   Miller capacitor Cc (VCM 2 pF, VCMT 3 pF) with a series rppd Rz (VCM 100 kohm, VCMT 150 kohm) from
*   the output to stage 1's output; the output decap C_D (VCM 12 pF, VCMT 3 pF) takes the CDAC's kicks.
* Kick recovery (both): through Cc the output stage is a diode at the kick's frequencies and takes the
*   charge back at gm_o/C_D; the integrator, gm1/Cc, is kept slower than that so that it follows
*   without undershoot (an integrator about as fast as the output stage rings: doc/failures.md 37).
*   The sink is short (L 0.5 um, near weak inversion: about twice the gm of an 8/2 um device at the
*   same current) for gm_o; its width sets the stage's systematic offset.
* VCM: the plates' move to VCM at PHI_CM (its charge grows with the input common mode's distance from
*   VCM) and each strobe kick VCM; 18 uA in the output (36 source units), sink 7.5/0.5 um, Cc 2 pF
*   with Rz 100 kohm. Rows vcm_follower_kick (cmbuf_kick), vcm_held and vcm_held_ff_lowv (conv_fs).
* VCMT: 12 uA (24 source units) with a 5/0.5 um sink (the VCM sink's current density), Cc 3 pF with
*   Rz 150 kohm (doc/failures.md 40, 71). Rows vcmt_follower_kick (cmbuf_kick), vcmt_held (conv_fs).
* The loop is closed in this block (OUT on M1's gate, the mirror's diode side).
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
* output: 36 PMOS units (18 uA): the output stage's gm sets how fast the 12 pF decap is restored (see the header); the NMOS sinks the rest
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
XMPm21 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 21
XMPm22 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 22
XMPm23 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 23
XMPm24 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 24
XMPm25 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 25
XMPm26 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 26
XMPm27 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 27
XMPm28 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 28
XMPm29 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 29
XMPm30 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 30
XMPm31 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 31
XMPm32 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 32
XMPm33 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 33
XMPm34 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 34
XMPm35 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 35
XMPm36 VCM pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 36
XMNm VCM am VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ output sink: short L, near weak inversion at 18 uA for gm; W sets the systematic offset (row vcm_held)
XRZm am zm VSS rppd w=0.5u l=192u b=0   $ zero-nulling resistor, 100 kohm: damps the kick's recovery (see the header)
XCCm zm VCM cap_cmim w=36.5u l=36.5u   $ Miller capacitor, 2 pF: integrator slower than the output stage's local loop (no undershoot, see the header)
* output decap: 12 pF takes the CDAC's kick when the plates go to VCM at PHI_CM, and the strobes' kicks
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
* output: 24 PMOS units (12 uA): VCMT has no DC load; the output stage's gm sets how fast the top plates' kick is taken back (see the header)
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
XMPt17 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 17
XMPt18 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 18
XMPt19 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 19
XMPt20 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 20
XMPt21 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 21
XMPt22 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 22
XMPt23 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 23
XMPt24 VCMT pb VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ source unit 24
XMNt VCMT at VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ output sink: short L as VCM's, same current density; W sets the systematic offset (row vcmt_held)
XRZt at zt VSS rppd w=0.5u l=288u b=0   $ 150 kohm: damps the kick's recovery; more rings (doc/failures.md 71)
XCCt zt VCMT cap_cmim w=44.8u l=44.8u   $ Miller capacitor, 3 pF: integrator slower than the output stage's local loop (see the header)
* output decap: 3 pF, with the top plates (2 x 1.8 pF behind their TGs) while tracking
XCDt1 VCMT VSS cap_cmim w=40u l=50u   $ VCMT decap, 3 pF
Cw_at at VSS 3f   $ wire estimate: ~30 um Metal1
Cw_tt tt VSS 2f   $ wire estimate: ~20 um Metal1
Cw_nb nb VSS 5f    $ wire estimate: ~50 um Metal1
.ends sar_cmbuf
