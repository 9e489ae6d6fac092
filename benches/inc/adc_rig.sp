* adc_rig: the converter's bench surroundings, shared by conv8, conv_dc, conv_fs, tconv, tmode and
* tmode_rec. Hand-written.
* The deck that includes it defines .param cref, cpad, tconv (0/1), logic_view (0/1,
* inc/sar_ctrl_view.sp), the sources VSRCP / VSRCN on nodes vsrcp / vsrcn (the input generator, before
* its 1 kohm source resistance) and VAMX on node amxs (the TEST_AMUX pin's driver, before 1 kohm).
* CLK: 16 MHz, rising edges at 10 ns + n x 62.5 ns (RC edges, below). RST_N low until 40 ns;
* the logic synchronises the release, so conversion j tracks from 135 ns + j x 2 us (the first one from
* t = 0: SMP is high in reset) and samples at 385 ns + j x 2 us (SMP falls at cycle 4, rtl/TIMING.md),
* its strobes rise at 510, 697.5, 885, 1072.5, 1260, 1447.5, 1572.5, 1697.5, 1822.5, 1947.5 ns + j x 2 us
* (cycles 6, 9, ..., 21, 23, ..., 29), and DONE rises at 2072.5 ns + j x 2 us.
.include $ROOT/circuits/sar_adc.sp
.include $ROOT/benches/inc/sar_ctrl_view.sp
* the view as a vector for the .control block (1 kit-cell transistors, 0 RTL)
.csparam lview={logic_view}
* ---- supplies (separate sources for the power split) ----
VDDR vddr 0 {vdd}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
* ---- clock, reset, static test pins: real edges through a source resistance ----
* The bench clock generator switches in 0.1 ns behind 50 ohm into 10 pF of cable, probe and pin:
* exponential edges of about 1.1 ns 10-90 % (tau 0.5 ns), crossing VDD/2 0.35 ns after the source.
* (A 1 ns linear ramp stalled ngspice at a clock edge, doc/failures.md.)
VCLK clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 31.15n 62.5n)
RCLK clks clk 50
CCLK clk 0 10p
VRST rsts 0 pwl(0 0 40n 0 41n {vdd})
RRST rsts rst_n 1k
RAMX amxs test_amux 1k
VTCV tcvs 0 {tconv*vdd}
RTCV tcvs test_conv 1k
* ---- reference input from the bench (0.8 V) and the input generator's 1 kohm source resistance ----
VREFIN refs 0 0.8
RREFIN refs vref_in 1k
RSRCP vsrcp vinp 1k
RSRCN vsrcn vinn 1k
Cpinp vinp 0 1p    $ bench: pin, bond wire and probe capacitance
Cpinn vinn 0 1p    $ bench: pin, bond wire and probe capacitance
* ---- loads on the pins ----
CREF vref 0 {cref}
CPADR atest_ref 0 {max(cpad, 1f)}   $ test pad: probe (cpad) when the route is on; 1 fF when absent
CPADC atest_cm 0 {max(cpad, 1f)}
CD9 dout9 0 20f
CD8 dout8 0 20f
CD7 dout7 0 20f
CD6 dout6 0 20f
CD5 dout5 0 20f
CD4 dout4 0 20f
CD3 dout3 0 20f
CD2 dout2 0 20f
CD1 dout1 0 20f
CD0 dout0 0 20f
CDN done 0 20f
* operating-point hint for the common-mode buffers (sar_cmbuf): without it gmin and source stepping
* failed at ss_cold (tconv, doc/failures.md 31); the transient starts from the solved point. The
* followers' stage-1 outputs: am at its ss_cold value; at at the former VCMT follower's (0.354 V;
* the present one's block .op has 0.408 V at slow devices, -40 C, 1.32 V). Without them the op failed
* again at ss_cold with VCM's 18 uA output stage (doc/failures.md 37); with rshunt below, the op
* converges with these hints at every corner of the sign-off run of 563b200.
.nodeset v(xadc.vcm)=0.4 v(xadc.vcmt)=0.54 v(xadc.vcmr)=0.4 v(xadc.vcmtr)=0.54
.nodeset v(xadc.xcmb.am)=0.40 v(xadc.xcmb.at)=0.354
* rshunt: ngspice puts 1 Tohm from every node to ground (a convergence aid of the simulator, not a part
* of the macro: 1 pA per volt, against nA of switch leakage at 105 C and 1 uV of droop on a 1 pF top
* plate over a conversion). With VCMT's 3 pF/150 kohm follower the operating point went to NaN in
* gmin and source stepping at ss_cold (tmode, 1 nF pad) and at the slow crossings (tconv); which node
* led there was not found; with rshunt alone the same decks converge (doc/failures.md 41)
.options rshunt=1e12
* ---- the macro ----
Xadc vddr vdda vddd 0 clk rst_n vinp vinn vref_in vref atest_ref atest_cm test_amux test_conv
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sar_adc
