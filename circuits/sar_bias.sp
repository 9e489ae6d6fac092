* sar_bias: constant-gm (beta-multiplier) bias with start-up; one core current I0 mirrored to the
* reference buffer, the clock-loss detector and the comparator's preamplifier. Hand-written.
* Ports (each output SOURCES its current into an NMOS diode of the block it feeds):
*   IBUF  I0 (1:1) into the buffer's IBIAS pin (sar_refbuf XMb1)
*   IDET  I0/4 (1:4 by width) into the clock-loss detector's IBIAS pin (sar_clkdet)
*   ICMP  I0/4 (1:4 by width) into the comparator's IBIAS pin (sar_comp XMB, mirrored 1:4 to its tail)
* Core: MN2 (8 units) at 1/8 of MN1's density with Rs in its source. In weak inversion
*   I0 = n UT ln(8) / Rs,   gm(MN1) ~ ln(8) / Rs   whatever the process,
* so the buffer's Gmb*Rb (both set by rppd) and its loop poles stay put over corners (architecture:
* "constant gm keeps GmbRb flat"), and the comparator preamplifier's gm/C with them.
* Start-up: MS2 (a weak, always-on PMOS) lifts ns while the core is off; MS1 then pulls the PMOS gate
* line down and starts the loop; once nn rises MS3 pulls ns to VSS and MS1 is off.
* Current: two core branches, IBUF, IDET, ICMP and the start-up's weak branch: about 3.6 I0 (budget 10 uA).
* Every MOS: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).
.subckt sar_bias VDD VSS IBUF IDET ICMP
* ---- PMOS mirror (L = 2 um for output resistance) ----
XMP1 nn np VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ feeds MN1
XMP2 np np VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ diode, matched to MP1
XMP3 IBUF np VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ output, 1:1: I0 into the buffer
XMP4 IDET np VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ output, 1:4 by width (0.5 of 2 um, same L): the detector's share
XMP5 ICMP np VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ output, 1:4 by width (as MP4): the comparator's share (sar_comp mirrors it 1:4 into its preamplifier's tail)
* ---- NMOS core: MN1 one unit, MN2 eight units, same 2/2 um finger ----
XMN1 nn nn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ diode, moderate inversion at I0
XMN2_1 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 8 units: density 1/8, dVgs = n UT ln 8 ~ 70 mV
XMN2_2 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 2 of 8)
XMN2_3 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 3 of 8)
XMN2_4 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 4 of 8)
XMN2_5 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 5 of 8)
XMN2_6 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 6 of 8)
XMN2_7 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 7 of 8)
XMN2_8 np nn nr VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ (unit 8 of 8)
XRs nr VSS VSS rppd w=0.5u l=85u b=0                                                       $ ~43 kohm: sets I0 = n UT ln 8 / Rs (rppd, like Rb), sized for the buffer's 20 pF recovery (doc/failures.md 34)
* ---- start-up ----
XMS2 ns VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up: long and narrow, a small fraction of I0
XMS3 ns nn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ pulls ns to VSS once the core runs (20x MS2)
XMS1 np ns VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ kick: pulls the PMOS gate line while ns is high
Cw_np np VSS 2f     $ wire estimate: ~20 um Metal2, PMOS gate line
Cw_nn nn VSS 2f     $ wire estimate: ~20 um Metal2, NMOS gate line
Cw_ns ns VSS 1f     $ wire estimate: local
Cw_ibuf IBUF VSS 10f $ wire estimate: ~100 um Metal2 to the buffer
Cw_icmp ICMP VSS 10f $ wire estimate: ~100 um Metal2 to the comparator
.ends sar_bias
