sampler_ron: on-resistance of the input sampling path over 0-0.8 V, times the CDAC's total capacitance
* Hand-written. DR-4: tracking distortion near Nyquist comes from the sampling path's Ron(V); the budget is
* Ctot x (Ron_max - Ron_min) <= 1 ns over 0-0.8 V at every corner.
* The P side of sar_sampler and sar_cdac as in the top, tracking (PHI_IN high, TEST_CONV low, PHI_TOP high,
* PHI_CM low, all EN/DP low): the gates are driven by the blocks' own kit-cell drivers from the supply, so
* the drive is the real one. The control pins come from bench sources through 1 kohm (static).
* DC sweep of the input VINP from 0 to 0.8 V; every P-side bottom plate (xdac.bp8 .. bp0, bpd) is held
* 1 mV above VINP by one bench source (zero-volt sources tie the plates together, so the plates carry the
* current that the whole array draws through the path). With the current I:
*   ron_tg   = (V(VSP) - V(VINP)) / I       the sampler's input TG alone (XMN1/XMP1)
*   ron_path = 1 mV / I                     TG plus the CDAC's IN switches (all bits in parallel: each
*                                           bit's R x C is the same, so they act as one switch on Ctot)
* Ctot: the capacitance that the plates present (512 unit cap_cmim, straps, switch junctions, top plate
* to VCMT through the top-plate TG), from an .ac at 1 MHz at the same bias, C = Im(I) / (2 pi f).
* Prints ctot_pf, ron_tg_min/max, ron_path_min/max (ohm), dron_tg_ohm, dron_path_ohm,
* ctot_dron_ns = Ctot x dron of the whole path (the tracking error's source), ctot_dron_tg_ns, wall_s.
.param vin=0.4
Vdd VDD 0 {vdd}
Vref VREF 0 0.8
Vcm VCM 0 0.4
Vcmt VCMT 0 0.54
* static controls through 1 kohm
Vpin pins 0 {vdd}
Rpin pins PHI_IN 1k
Vptop ptops 0 {vdd}
Rptop ptops PHI_TOP 1k
Vtc tcs 0 0
Rtc tcs TEST_CONV 1k
Vpcm pcms 0 0
Rpcm pcms PHI_CM 1k
Vlow lows 0 0
Rlow lows low 1k
* input, the N side at the common mode
Vin VINP 0 {vin}
Vinn VINN 0 0.4
Xsmp VDD 0 VINP VINN VCM VCMT TEST_CONV PHI_IN PHI_CM PHI_TOP VSP VSN XP XN sar_sampler
Xdac VDD 0 VREF VCM VSP VSN XP XN PHI_IN PHI_CM low low low low low low low low low
+ low low low low low low low low low sar_cdac
* comparator load on the top plates (its preamplifier's input pair), as in the top: tracking, so its
* storage phase (PHI = PHI_TOP high), biased from sar_bias's ICMP share
Xcmp VDD 0 XP XN clkc PHI_TOP VCMT icmp outp outn sar_comp
Vclkc clkc 0 0
Xbias VDD 0 ibuf idet icmp sar_bias
XMLb ibuf ibuf 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ the buffer's IBIAS diode (sar_refbuf XMb1)
XMLd idet idet 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ stands for the detector's IBIAS input
* the plates held 1 mV above VINP (bench only)
Eplt pltf 0 VINP 0 1
Vd pltf plt DC 1m AC 1
V8 plt xdac.bp8 0
V7 plt xdac.bp7 0
V6 plt xdac.bp6 0
V5 plt xdac.bp5 0
V4 plt xdac.bp4 0
V3 plt xdac.bp3 0
V2 plt xdac.bp2 0
V1 plt xdac.bp1 0
V0 plt xdac.bp0 0
Vdm plt xdac.bpd 0
.control
shell sh $ROOT/benches/wall.sh start
* ---- Ctot at mid range ----
ac lin 1 1meg 1meg
let ctot = abs(imag(i(Vd))) / (2 * pi * 1e6)
let ctot_pf = ctot * 1e12
echo "ctot_pf = $&ctot_pf"
* ---- Ron over 0-0.8 V ----
dc Vin 0 0.8 0.01
let ii = abs(i(Vd))
let rpath = 1m / ii
let rtg = abs(v(VSP) - v(VINP)) / ii
let ron_path_min = vecmin(rpath)
let ron_path_max = vecmax(rpath)
let ron_tg_min = vecmin(rtg)
let ron_tg_max = vecmax(rtg)
let dron_path_ohm = ron_path_max - ron_path_min
let dron_tg_ohm = ron_tg_max - ron_tg_min
let ctot_dron_ns = dron_path_ohm * ac1.ctot * 1e9
let ctot_dron_tg_ns = dron_tg_ohm * ac1.ctot * 1e9
echo "ron_tg_min = $&ron_tg_min"
echo "ron_tg_max = $&ron_tg_max"
echo "ron_path_min = $&ron_path_min"
echo "ron_path_max = $&ron_path_max"
echo "dron_tg_ohm = $&dron_tg_ohm"
echo "dron_path_ohm = $&dron_path_ohm"
echo "ctot_dron_tg_ns = $&ctot_dron_tg_ns"
echo "ctot_dron_ns = $&ctot_dron_ns"
wrdata ron.txt rpath rtg
shell sh $ROOT/benches/wall.sh stop
.endc
.end
