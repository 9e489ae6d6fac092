cmbuf_kick: the common-mode followers' recovery from the CDAC's charge kicks (block-level stand-in for conv_fs)
* Hand-written. sar_cmbuf as in the top: VREF = 0.8 V (bench source), the reference string's taps on
* VCMR/VCMTR, the routes' wire estimates on VCM and VCMT. VCM's kicks are bench current pulses, sized
* on a conv_fs waveform at tt with the follower of doc/failures.md 37 (before its fix):
*   t = 1 us    +0.24 pC (54 uA, 4.5 ns): the plates go from the 0.5 V input common mode to VCM
*               (PHI_CM), +20 mV on the 12 pF decap as in conv_fs
*   strobes     ten, 120 ns after the kick and then every 187.5 ns (the bit timing): -0.025 pC each
*               (-2.6 mV in conv_fs), 0.005 pC back 30 ns later (CLKC falling)
*   t = 3.2 us  -0.12 pC: the plates' release at the end of the conversion (-11 mV in conv_fs), the
*               next sampling instant 340 ns later
*   leak        the off CM switches into plates below ground while tracking: ileak from 0.75 to 1.0 us
*               (1.1 uA, the ff_hot figure, unless the deck is run --at ileak=...)
*   step        +2 mV on VCMR at 4.5 us (a series bench source): the closed loop's step response
*   VCMT        the top plates (1.8 pF a side, Ctot with the straps, behind the top-plate TGs' 7 kohm)
*               on VCMT while the converter tracks; at 1 us their bottom plates move as at the start
*               of tracking after a 0.2 V rise of the input common mode (conv_fs, conversion 2: P side +0.49 V, N side -0.29 V,
*               5 ns), about +0.36 pC net into VCMT; the sampling instant is 245 ns later. With the
*               follower before doc/failures.md 40 this read -5.55 mV at ss_cold, conv_fs -5.57 mV
* Prints, in mV against VCM before the kicks (vcm_off_mv is VCM - 0.4 V there):
*   kick_pk_mv   peak of the +0.24 pC kick
*   strobe_dev_mv  worst |VCM deviation| at the ten strobes (the reading conv_fs takes)
*   samp_dev_mv  deviation at the sampling instant after the -0.12 pC kick
*   leak_dev_mv  deviation at the end of the leak window
*   step_ovs_pct overshoot of the 2 mV step (0 = monotone), step_t90_ns its 90 % time
*   vcmt_off_mv  VCMT - 0.54 V before the kick (27/40 of the bench's 0.8 V)
*   vcmt_pk_mv   VCMT's peak after the top plates' kick; vcmt_samp_dev_mv  VCMT at the sampling instant,
*                245 ns after it, against VCMT before it; vcmt_min_mv  its lowest (undershoot)
.param ileak=1.1u
Vdd vdd 0 {vdd}
Vref vref 0 0.8
Xstr 0 vref vcmr0 vcmtr sar_refstring
Vst vcmr vcmr0 pwl(0 0 4.5u 0 4.501u 2m)
Xcmb vdd 0 vref vcmr vcmtr vcm vcmt sar_cmbuf
Cw_vcm vcm 0 30f    $ route estimate, as in sar_adc
Cw_vcmt vcmt 0 20f  $ route estimate, as in sar_adc
* the top plates on VCMT (TGs as resistors, the bottom plates as sources)
Rtp vcmt tp 7k
Rtn vcmt tn 7k
Ctp tp bp 1.8p
Ctn tn bn 1.8p
Vbp bp 0 pwl(0 0 1u 0 1.005u 0.49)
Vbn bn 0 pwl(0 0 1u 0 1.005u -0.29)
Ilk vcm 0 pwl(0 0 0.75u 0 0.752u {ileak} 0.999u {ileak} 1u 0)
Ik 0 vcm pwl(0 0 1u 0 1.0005u 54u 1.0045u 54u 1.005u 0
+ 1.121u 0 1.1215u -10u 1.1235u -10u 1.124u 0 1.151u 0 1.1515u 2u 1.1535u 2u 1.154u 0
+ 1.3085u 0 1.309u -10u 1.311u -10u 1.3115u 0 1.3385u 0 1.339u 2u 1.341u 2u 1.3415u 0
+ 1.496u 0 1.4965u -10u 1.4985u -10u 1.499u 0 1.526u 0 1.5265u 2u 1.5285u 2u 1.529u 0
+ 1.6835u 0 1.684u -10u 1.686u -10u 1.6865u 0 1.7135u 0 1.714u 2u 1.716u 2u 1.7165u 0
+ 1.871u 0 1.8715u -10u 1.8735u -10u 1.874u 0 1.901u 0 1.9015u 2u 1.9035u 2u 1.904u 0
+ 2.0585u 0 2.059u -10u 2.061u -10u 2.0615u 0 2.0885u 0 2.089u 2u 2.091u 2u 2.0915u 0
+ 2.246u 0 2.2465u -10u 2.2485u -10u 2.249u 0 2.276u 0 2.2765u 2u 2.2785u 2u 2.279u 0
+ 2.4335u 0 2.434u -10u 2.436u -10u 2.4365u 0 2.4635u 0 2.464u 2u 2.466u 2u 2.4665u 0
+ 2.621u 0 2.6215u -10u 2.6235u -10u 2.624u 0 2.651u 0 2.6515u 2u 2.6535u 2u 2.654u 0
+ 2.8085u 0 2.809u -10u 2.811u -10u 2.8115u 0 2.8385u 0 2.839u 2u 2.841u 2u 2.8415u 0
+ 3.2u 0 3.2005u -26u 3.2045u -26u 3.205u 0)
.control
tran 0.5n 9u 0 1n
meas tran v0 find v(vcm) at=0.7u
meas tran vlk find v(vcm) at=0.999u
meas tran pk max v(vcm) from=1u to=1.1u
let sd = vector(10)
let k = 0
while k lt 10
  let ts = 1.12u + k * 187.5n
  meas tran vs find v(vcm) at=$&ts
  let sd[k] = vs - v0
  let k = k + 1
end
meas tran vt0 find v(vcmt) at=0.99u
meas tran vtpk max v(vcmt) from=1u to=1.245u
meas tran vtmin min v(vcmt) from=1u to=1.245u
meas tran vts find v(vcmt) at=1.245u
meas tran vsm find v(vcm) at=3.54u
meas tran vb find v(vcm) at=4.49u
meas tran smx max v(vcm) from=4.5u to=9u
meas tran sfin find v(vcm) at=8.99u
meas tran t90 when v(vcm)='vb+1.8m' rise=1 from=4.5u
let vcm_off_mv = 1e3 * (v0 - 0.4)
let kick_pk_mv = 1e3 * (pk - v0)
let strobe_dev_mv = 1e3 * vecmax(abs(sd))
let samp_dev_mv = 1e3 * (vsm - v0)
let leak_dev_mv = 1e3 * (vlk - v0)
let step_ovs_pct = 100 * (smx - sfin) / (sfin - vb)
let step_t90_ns = 1e9 * (t90 - 4.5u)
let vcmt_off_mv = 1e3 * (vt0 - 0.54)
let vcmt_pk_mv = 1e3 * (vtpk - vt0)
let vcmt_min_mv = 1e3 * (vtmin - vt0)
let vcmt_samp_dev_mv = 1e3 * (vts - vt0)
echo "vcmt_off_mv = $&vcmt_off_mv"
echo "vcmt_pk_mv = $&vcmt_pk_mv"
echo "vcmt_min_mv = $&vcmt_min_mv"
echo "vcmt_samp_dev_mv = $&vcmt_samp_dev_mv"
echo "vcm_off_mv = $&vcm_off_mv"
echo "kick_pk_mv = $&kick_pk_mv"
echo "strobe_dev_mv = $&strobe_dev_mv"
echo "samp_dev_mv = $&samp_dev_mv"
echo "leak_dev_mv = $&leak_dev_mv"
echo "step_ovs_pct = $&step_ovs_pct"
echo "step_t90_ns = $&step_t90_ns"
.endc
.end
