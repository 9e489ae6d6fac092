* sar_ctrl_rtl: the SAR control (rtl/sar_ctrl.sv) in ngspice, by d_cosim running the Icarus image
* build/rtl/sar_ctrl.vvp (`make rtl`). Same ports as the synthesised view
* sar_ctrl_gates (build/rtl/sar_ctrl_gates.sp).
*
* Inputs: each analog input enters through a kit buffer (sg13g2_buf_1, the input load a gate of the
* synthesised netlist would put on the net) and an adc_bridge with one threshold at VDD/2 (no
* unknown band: an X on CLK would count as an edge in Verilog).
* Outputs: d_cosim (delay = 0.25 ns, the kit dfrbpq_1 clock-to-Q at typical) -> dac_bridge
* (0 / {vdd}, 50 ps edges) -> sg13g2_inv_1 -> sg13g2_inv_1 -> port, so every digital output reaches
* the analog side through two real kit gates with the corner's own drive and delay (SMP: inverter and
* NAND2 with RST_N, below).
* Bridge delays and edges are set here; XSPICE's 1 ns defaults would not be a kit flop.
* d_cosim orders its vectors as the module's ports: inputs CLK RST_N OUTP OUTN; outputs SMP CMPEN
* EN[8:0] DP[8:0] DOUT[9:0] DONE, each vector most significant bit first.

.subckt sar_ctrl_rtl VDD VSS CLK RST_N OUTP OUTN SMP CMPEN EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE

* --- inputs: kit buffer, then a bridge into the digital domain ---
XBI_CLK CLK_b CLK VDD VSS sg13g2_buf_1
XBI_RST_N RST_N_b RST_N VDD VSS sg13g2_buf_1
XBI_OUTP OUTP_b OUTP VDD VSS sg13g2_buf_1
XBI_OUTN OUTN_b OUTN VDD VSS sg13g2_buf_1
Ain [CLK_b RST_N_b OUTP_b OUTN_b] [d_CLK d_RST_N d_OUTP d_OUTN] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* --- the logic ---
Actrl [d_CLK d_RST_N d_OUTP d_OUTN]
+ [d_SMP d_CMPEN d_EN8 d_EN7 d_EN6 d_EN5 d_EN4 d_EN3 d_EN2 d_EN1 d_EN0
+ d_DP8 d_DP7 d_DP6 d_DP5 d_DP4 d_DP3 d_DP2 d_DP1 d_DP0 d_DOUT9 d_DOUT8 d_DOUT7 d_DOUT6 d_DOUT5 d_DOUT4 d_DOUT3 d_DOUT2 d_DOUT1 d_DOUT0 d_DONE] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=250p

* --- outputs: bridge, then two kit inverters (polarity kept) ---
Aout [d_SMP d_CMPEN d_EN8 d_EN7 d_EN6 d_EN5 d_EN4 d_EN3 d_EN2 d_EN1 d_EN0
+ d_DP8 d_DP7 d_DP6 d_DP5 d_DP4 d_DP3 d_DP2 d_DP1 d_DP0 d_DOUT9 d_DOUT8 d_DOUT7 d_DOUT6 d_DOUT5 d_DOUT4 d_DOUT3 d_DOUT2 d_DOUT1 d_DOUT0 d_DONE]
+ [a_SMP a_CMPEN a_EN8 a_EN7 a_EN6 a_EN5 a_EN4 a_EN3 a_EN2 a_EN1 a_EN0
+ a_DP8 a_DP7 a_DP6 a_DP5 a_DP4 a_DP3 a_DP2 a_DP1 a_DP0 a_DOUT9 a_DOUT8 a_DOUT7 a_DOUT6 a_DOUT5 a_DOUT4 a_DOUT3 a_DOUT2 a_DOUT1 a_DOUT0 a_DONE] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
* SMP's second stage is a NAND2 with RST_N (SMP = a_SMP | !RST_N): the RTL already drives SMP high
* while RST_N is low (asynchronous reset), and the gate makes that so at the operating point too, where
* d_cosim has not run yet and gives its 0 default (tracking off: top plates floating, operating point
* singular; doc/failures.md 19 and 26).
XO1_SMP b_SMP a_SMP VDD VSS sg13g2_inv_1
XO2_SMP SMP b_SMP RST_N_b VDD VSS sg13g2_nand2_1
XO1_CMPEN b_CMPEN a_CMPEN VDD VSS sg13g2_inv_1
XO2_CMPEN CMPEN b_CMPEN VDD VSS sg13g2_inv_1
XO1_EN8 b_EN8 a_EN8 VDD VSS sg13g2_inv_1
XO2_EN8 EN8 b_EN8 VDD VSS sg13g2_inv_1
XO1_EN7 b_EN7 a_EN7 VDD VSS sg13g2_inv_1
XO2_EN7 EN7 b_EN7 VDD VSS sg13g2_inv_1
XO1_EN6 b_EN6 a_EN6 VDD VSS sg13g2_inv_1
XO2_EN6 EN6 b_EN6 VDD VSS sg13g2_inv_1
XO1_EN5 b_EN5 a_EN5 VDD VSS sg13g2_inv_1
XO2_EN5 EN5 b_EN5 VDD VSS sg13g2_inv_1
XO1_EN4 b_EN4 a_EN4 VDD VSS sg13g2_inv_1
XO2_EN4 EN4 b_EN4 VDD VSS sg13g2_inv_1
XO1_EN3 b_EN3 a_EN3 VDD VSS sg13g2_inv_1
XO2_EN3 EN3 b_EN3 VDD VSS sg13g2_inv_1
XO1_EN2 b_EN2 a_EN2 VDD VSS sg13g2_inv_1
XO2_EN2 EN2 b_EN2 VDD VSS sg13g2_inv_1
XO1_EN1 b_EN1 a_EN1 VDD VSS sg13g2_inv_1
XO2_EN1 EN1 b_EN1 VDD VSS sg13g2_inv_1
XO1_EN0 b_EN0 a_EN0 VDD VSS sg13g2_inv_1
XO2_EN0 EN0 b_EN0 VDD VSS sg13g2_inv_1
XO1_DP8 b_DP8 a_DP8 VDD VSS sg13g2_inv_1
XO2_DP8 DP8 b_DP8 VDD VSS sg13g2_inv_1
XO1_DP7 b_DP7 a_DP7 VDD VSS sg13g2_inv_1
XO2_DP7 DP7 b_DP7 VDD VSS sg13g2_inv_1
XO1_DP6 b_DP6 a_DP6 VDD VSS sg13g2_inv_1
XO2_DP6 DP6 b_DP6 VDD VSS sg13g2_inv_1
XO1_DP5 b_DP5 a_DP5 VDD VSS sg13g2_inv_1
XO2_DP5 DP5 b_DP5 VDD VSS sg13g2_inv_1
XO1_DP4 b_DP4 a_DP4 VDD VSS sg13g2_inv_1
XO2_DP4 DP4 b_DP4 VDD VSS sg13g2_inv_1
XO1_DP3 b_DP3 a_DP3 VDD VSS sg13g2_inv_1
XO2_DP3 DP3 b_DP3 VDD VSS sg13g2_inv_1
XO1_DP2 b_DP2 a_DP2 VDD VSS sg13g2_inv_1
XO2_DP2 DP2 b_DP2 VDD VSS sg13g2_inv_1
XO1_DP1 b_DP1 a_DP1 VDD VSS sg13g2_inv_1
XO2_DP1 DP1 b_DP1 VDD VSS sg13g2_inv_1
XO1_DP0 b_DP0 a_DP0 VDD VSS sg13g2_inv_1
XO2_DP0 DP0 b_DP0 VDD VSS sg13g2_inv_1
XO1_DOUT9 b_DOUT9 a_DOUT9 VDD VSS sg13g2_inv_1
XO2_DOUT9 DOUT9 b_DOUT9 VDD VSS sg13g2_inv_1
XO1_DOUT8 b_DOUT8 a_DOUT8 VDD VSS sg13g2_inv_1
XO2_DOUT8 DOUT8 b_DOUT8 VDD VSS sg13g2_inv_1
XO1_DOUT7 b_DOUT7 a_DOUT7 VDD VSS sg13g2_inv_1
XO2_DOUT7 DOUT7 b_DOUT7 VDD VSS sg13g2_inv_1
XO1_DOUT6 b_DOUT6 a_DOUT6 VDD VSS sg13g2_inv_1
XO2_DOUT6 DOUT6 b_DOUT6 VDD VSS sg13g2_inv_1
XO1_DOUT5 b_DOUT5 a_DOUT5 VDD VSS sg13g2_inv_1
XO2_DOUT5 DOUT5 b_DOUT5 VDD VSS sg13g2_inv_1
XO1_DOUT4 b_DOUT4 a_DOUT4 VDD VSS sg13g2_inv_1
XO2_DOUT4 DOUT4 b_DOUT4 VDD VSS sg13g2_inv_1
XO1_DOUT3 b_DOUT3 a_DOUT3 VDD VSS sg13g2_inv_1
XO2_DOUT3 DOUT3 b_DOUT3 VDD VSS sg13g2_inv_1
XO1_DOUT2 b_DOUT2 a_DOUT2 VDD VSS sg13g2_inv_1
XO2_DOUT2 DOUT2 b_DOUT2 VDD VSS sg13g2_inv_1
XO1_DOUT1 b_DOUT1 a_DOUT1 VDD VSS sg13g2_inv_1
XO2_DOUT1 DOUT1 b_DOUT1 VDD VSS sg13g2_inv_1
XO1_DOUT0 b_DOUT0 a_DOUT0 VDD VSS sg13g2_inv_1
XO2_DOUT0 DOUT0 b_DOUT0 VDD VSS sg13g2_inv_1
XO1_DONE b_DONE a_DONE VDD VSS sg13g2_inv_1
XO2_DONE DONE b_DONE VDD VSS sg13g2_inv_1
.ends sar_ctrl_rtl
