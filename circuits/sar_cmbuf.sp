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
*   Miller capacitor (VCM 2 pF, VCMT 3 pF) with a series rppd (VCM 100 kohm, VCMT 150 kohm) from the
*   output to stage 1's output; the output decap (VCM 12 pF, VCMT 3 pF) takes the CDAC's kicks.
* Sizes from the follower runs at tt, ss_cold and ff_hot and from conv_fs.
* VCM (doc/failures.md 33, 37): in conv_fs the plates' move to VCM at PHI_CM kicks VCM by +20 mV at the
* 0.5 V input common mode (about 0.24 pC into 12 pF; -1 mV at 0.3 V), each strobe by -2.6 mV. With a
* 10 uA output (sink 8/2 um), 1 pF and 20 kohm the loop rang (the integrator gm1/Cc about as fast as
* the output stage, gm_o/12 pF): -5 mV 200 ns after the kick, -4.16 mV at the second strobe (conv_fs,
* tt; 4.40 mV at 1.08 V). Now 18 uA with a short sink (7.5/0.5 um, near weak inversion: about twice
* the gm of 8/2 um at the same current), 2 pF and 100 kohm: through Cc the output stage is a diode at
* the kick's frequencies and takes it back in about 50 ns; the integrator, slower, follows without
* undershoot. Block bench benches/cmbuf_kick.sp (the kicks of conv_fs, a 1.1 uA leak pulse, a 2 mV step
* on VCMR; signoff sim, tt/ss_cold/ff_hot): worst deviation at the ten strobes 0.14/0.14/0.15 mV, at the
* end of the leak pulse -1.08/-1.12/-1.07 mV, step monotone (90 % in 675/780/585 ns).
* conv_fs vcm_dev_mv (every sampling instant and strobe, with sar_sampler's line hold, doc/failures.md
* 40): ff_hot 1.24 mV, ff_hot at 1.08 V 1.25 mV (signoff sim conv_fs --corner ff_hot); the other
* corners in the sign-off run that README.md names.
* VCMT (doc/failures.md 40): at the start of tracking the top plates come back onto VCMT with their
* bottom plates on the new input; after a 0.2 V rise of the input common mode that is about +0.36 pC
* (1.8 pF a side; the P bottoms rise 0.49 V, the N bottoms fall 0.29 V: 1.8 pF x 0.2 V net), +50 mV
* on VCMT in conv_fs. With 8 uA in the output (sink 8/2 um), 0.5 pF
* and 20 kohm the loop rang as VCM's had (entry 37): -15 mV 150 ns after the kick and -5.6 mV at the
* sampling instant at ss_cold (conv_fs vcmt_dev_mv 5.57; 2.93 at tt, 1.08 V). Same remedy: 12 uA
* (24 source units) with a short sink (5/0.5 um, the VCM sink's current density), 3 pF with 150 kohm.
* cmbuf_kick (the top plates as 1.8 pF a side behind 7 kohm, their bottoms stepped as in conv_fs),
* VCMT at the sampling instant against before, tt/ss_cold/ff_hot: -0.58/-0.48/-0.74 mV (before:
* -4.09/-5.55/-4.01 mV); 2 pF with 100 kohm left -1.13/-0.98/-1.36, 2 pF with 200 kohm rang (-4.6 mV
* undershoot at ss_cold), 32 units with 2 pF -0.81/-0.70/-0.97 mV.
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
* output: 36 PMOS units (18 uA): the output stage's gm sets how fast the 12 pF decap is restored (see above); the NMOS sinks the rest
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
XMNm VCM am VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ output sink: short L, near weak inversion at 18 uA for gm; W sets the systematic offset (+0.24/+0.57/-0.25 mV tt/ss_cold/ff_hot)
XRZm am zm VSS rppd w=0.5u l=192u b=0   $ zero-nulling resistor, 100 kohm: damps the kick's recovery (see above)
XCCm zm VCM cap_cmim w=36.5u l=36.5u   $ Miller capacitor, 2 pF: integrator slower than the output stage's local loop (no undershoot, see above)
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
* output: 24 PMOS units (12 uA): VCMT has no DC load; the output stage's gm sets how fast the top plates' kick is taken back (see above)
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
XMNt VCMT at VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ output sink: short L as VCM's, same current density (offset +0.32/+0.84/-0.19 mV tt/ss_cold/ff_hot with the string, cmbuf_kick)
XRZt at zt VSS rppd w=0.5u l=288u b=0   $ 150 kohm: damps the kick's recovery (200 kohm rang, see above)
XCCt zt VCMT cap_cmim w=44.8u l=44.8u   $ Miller capacitor, 3 pF: integrator slower than the output stage's local loop (see above)
* output decap: 3 pF, with the top plates (2 x 1.8 pF behind their TGs) while tracking
XCDt1 VCMT VSS cap_cmim w=40u l=50u   $ VCMT decap, 3 pF
Cw_at at VSS 3f   $ wire estimate: ~30 um Metal1
Cw_tt tt VSS 2f   $ wire estimate: ~20 um Metal1
Cw_nb nb VSS 5f    $ wire estimate: ~50 um Metal1
.ends sar_cmbuf
