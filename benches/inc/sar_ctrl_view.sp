* sar_ctrl_view: the simulation view of the SAR control block sar_ctrl inside the top. Hand-written.
* The deck sets .param logic_view before including adc_rig.sp:
*   1  the synthesised netlist on kit-cell transistors (sar_ctrl_gates, build/rtl/sar_ctrl_gates.sp):
*      what is built; the run that the power row judges (DR-12)
*   0  the RTL (build/rtl/sar_ctrl.vvp) in d_cosim, every input through a kit buffer and every output
*      through two kit gates (benches/sar_ctrl_cosim.sp): device evaluation 4.1 ms a Newton iteration
*      against 10.4 ms (conv8 at tt, first 2.2 us), and no flip-flop internals, which stalled ngspice
*      at clock edges at ff_hot (doc/failures.md 22, 26). d_cosim with Icarus runs once per ngspice
*      process: a deck with this view has one transient.
* ngspice reads .include and .subckt unconditionally; .if chooses among instance lines only, so both
* views are defined and the choice is one instance inside this wrapper.
.include $ROOT/benches/sar_ctrl_cosim.sp
.subckt sar_ctrl VDD VSS CLK RST_N OUTP OUTN SMP CMPEN EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
.if (logic_view == 1)
Xgates VDD VSS CLK RST_N OUTP OUTN SMP CMPEN EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ sar_ctrl_gates
.else
Xrtl VDD VSS CLK RST_N OUTP OUTN SMP CMPEN EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ sar_ctrl_rtl
.endif
.ends sar_ctrl
