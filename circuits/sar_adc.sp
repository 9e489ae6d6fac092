* sar_adc: top level of the 10-bit 500 kS/s SAR ADC macro. Hand-written.
* Supplies: VDDR feeds the reference buffer and its bias, VDDA the comparator, sampler and test routes,
* VDDD the phase generator, the CDAC drivers and the SAR control (kept apart for the power split).
* The SAR control block sar_ctrl is, in silicon, the synthesised netlist of rtl/sar_ctrl.sv on the kit's
* cells (sar_ctrl_gates, built by `make rtl`). The bench picks its simulation view by defining the
* subcircuit sar_ctrl (benches/inc/sar_ctrl_view.sp): the kit-cell transistors for the power row (DR-12),
* or the RTL in d_cosim behind kit buffers and inverters for the other converter runs.
* The buffer's inverting input is tied to its output here (unity-gain follower); buf_loop breaks this tie
* in its own bench to measure the loop gain.
.subckt sar_adc VDDR VDDA VDDD VSS CLK RST_N VINP VINN VREF_IN VREF ATEST_REF ATEST_CM TEST_AMUX
+ TEST_CONV DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
* ---- reference: bias, buffer, string, test routes ----
Xbias  VDDR VSS ibias idet icmp sar_bias
Xbuf   VDDR VSS VREF_IN VREF VREF ibias RST_N SMP HOLD_N sar_refbuf   $ TRK = SMP: Cbat refreshed while the converter tracks
* clock-loss detector: HOLD_N low (the buffer's hold state, M10's gate held by conduction) a few
* conversions after SMP's last edge, in reset, and after reset until the clock runs
Xdet   VDDR VSS idet SMP RST_N HOLD_N sar_clkdet
Xstr   VSS VREF VCMR VCMTR sar_refstring
* common-mode buffers (R-4): VCM and VCMT driven by followers of the string's taps, so that the off CM
* switches' leakage into bottom plates at or below ground (105 C) cannot pull them; the self-test
* samples the buffered VCM (sar_sampler)
Xcmb   VDDR VSS VREF VCMR VCMTR VCM VCMT sar_cmbuf
Xatest VDDA VSS TEST_AMUX VREF VCM ATEST_REF ATEST_CM sar_atest
* ---- conversion path ----
Xsmp  VDDA VSS VINP VINN VCM VCMT TEST_CONV PHI_IN PHI_CM PHI_TOP VSP VSN XP XN sar_sampler
Xdac  VDDD VSS VREF VCM VSP VSN XP XN PHI_IN PHI_CM
+ EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 sar_cdac
* comparator: its preamplifier stores its offset while PHI_TOP is high (the top plates at VCMT)
Xcmp  VDDA VSS XP XN CLKC PHI_TOP VCMT icmp OUTP OUTN sar_comp
* clock input buffer: the pin sees one cell input whatever the customer's edge, and the flip-flops'
* own clock inverters see a fast edge (a 1 ns edge straight into 20 flip-flops stalls ngspice,
* doc/failures.md); buf_8 for the ~150 fF of the clock net
Xckb  CLKI CLK VDDD VSS sg13g2_buf_8
Xph   VDDD VSS CLKI SMP CMPEN PHI_TOP PHI_IN PHI_CM CLKC sar_phases
Xctl  VDDD VSS CLKI RST_N OUTP OUTN SMP CMPEN
+ EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE sar_ctrl
* ---- estimated wire loads between blocks ----
Cw_vref  VREF  VSS 100f  $ wire estimate: ~500 um Metal5 from the buffer to the CDAC and the pin
Cw_vcm   VCM   VSS 30f   $ wire estimate: ~300 um Metal3 string to CDAC and sampler
Cw_vcmt  VCMT  VSS 20f   $ wire estimate: ~200 um Metal3 string to sampler
Cw_vcmr  VCMR  VSS 10f   $ wire estimate: ~100 um Metal2 string tap to sar_cmbuf
Cw_vcmtr VCMTR VSS 10f   $ wire estimate: ~100 um Metal2 string tap to sar_cmbuf
Cw_ibias ibias VSS 10f   $ wire estimate: ~100 um Metal2 bias line
Cw_idet  idet  VSS 5f    $ wire estimate: ~50 um Metal2 bias line to the detector
Cw_icmp  icmp  VSS 10f   $ wire estimate: ~100 um Metal2 bias line to the comparator
Cw_holdn HOLD_N VSS 5f   $ wire estimate: ~50 um Metal2 detector to the buffer
Cw_outp  OUTP  VSS 5f    $ wire estimate: comparator to logic
Cw_outn  OUTN  VSS 5f    $ wire estimate: comparator to logic
Cw_clki  CLKI  VSS 20f   $ wire estimate: ~200 um Metal2 clock net to the logic and the phases
Cw_clkc  CLKC  VSS 5f    $ wire estimate: phases to comparator
Cw_ptop  PHI_TOP VSS 12f $ wire estimate: phases to sampler and comparator
Cw_pin   PHI_IN  VSS 20f $ wire estimate: phases to sampler and CDAC
Cw_pcm   PHI_CM  VSS 15f $ wire estimate: phases to CDAC
.ends sar_adc
