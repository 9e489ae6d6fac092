# sar_ctrl: timing constraints of the SAR control (rtl/sar_ctrl.sv), read by the stock ORFS flow
# (flow/config.mk) and again by flow/sta.tcl, which times the routed block one Liberty corner at a time.
# Units: ns and pF (the kit's Liberty). Schedule: rtl/TIMING.md.
current_design sar_ctrl

# CLK: 16 MHz. Its port is the macro's clock net after the top's sg13g2_buf_8 (circuits/sar_adc.sp, Xckb),
# the net that also feeds sar_phases.
set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CLK]
# Jitter of the outside 16 MHz source, and the top's CLK wire to sar_phases, which this block's tree
# does not see.
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Both edges are used: a rising-edge group (counter, SMP, DOUT, DONE) and a falling-edge group (CMPEN,
# EN, DP, bit 0). The falling-edge group reads the counter half a cycle after it moves, and the
# rising-edge group reads DP and bit 0 (DOUT) half a cycle after they move: these half-cycle paths
# (31.25 ns) are what the design means, and are timed as they stand, with no exception.

# 5 % on-chip variation on every cell and net delay, both corners: late paths 5 % slower, early 5 %
# faster (clock paths included).
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# OUTP/OUTN: the comparator's NAND SR latch outputs (circuits/sar_comp.sp, kit nand2_1-sized devices).
# The comparator fires when CLKC = CLK & CMPEN rises, i.e. with CLK (sar_phases' and2_2 on this block's
# CLK net), and its latch holds the decision a decision time later; the decision is captured on the same
# cycle's falling edge (rtl/TIMING.md). Max 21 ns: the project's cmp_decision row allows at most 20 ns
# from CLKC rising to the new latch output (1.71 ns at ss_cold in the fresh-clone CI of 38d398f, schematic), plus 1 ns for CLK to CLKC
# through the and2_2 and the comparator's clock wire. That leaves 31.25 - 21 = 10.25 ns for the
# decision gate (OUTN & !OUTP) and the flip-flops' setup. Min 0: the latch holds its last decision until
# the next strobe, so the earliest change is a strong input's decision just after CLK rises.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {OUTP OUTN}]
set_input_delay -clock CLK -max 21.0 [get_ports {OUTP OUTN}]
set_input_delay -clock CLK -min 0.0 [get_ports {OUTP OUTN}]

# RST_N: asynchronous, active low (a pin of the macro). It clears the two-flop synchroniser rst_sync at
# once and, through its output, every other register, which needs no timing; its release reaches only
# rst_sync, whose first stage may go metastable and is given a whole cycle to resolve before the second
# stage takes it. Its release is therefore not timed against CLK: a false path from the pin, which
# covers nothing else (RST_N feeds only rst_sync's clears; the input delay below only keeps the port
# constrained). The synchronised reset (rst_sync[1]) drives every other register's clear and is timed as
# any flip-flop output: recovery and removal, a whole cycle to the rising-edge group and half a cycle
# to the falling-edge group.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports RST_N]
set_input_delay -clock CLK 0.0 [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# Outputs: each comes from a flip-flop (SMP through an inverter). EN, DP, SMP and CMPEN enter the analog side through kit
# gates (the CDAC's bit drivers: inv_1, nand2_1, nor2_1; sar_phases: buf_2 on SMP, and2_2 on CMPEN);
# DOUT and DONE leave the macro as pins (circuits/sar_adc.sp). Output delay 3 ns against the next
# rising edge: the receiving gate and its wire (a few hundred ps at the slow corner) and the top's CLK
# wire to sar_phases, with margin. CMPEN's true deadline is this one (it must be high at the and2_2
# before CLK rises there); EN and DP have 1.5 cycles to the next strobe and DOUT/DONE a whole cycle to
# the host, so the same 3 ns is conservative for them. Load 20 fF: up to three kit-gate inputs (3 fF
# each, DP's bit driver) and about 100 um of wire; the host's pin is taken as the same.
set_output_delay -clock CLK -max 3.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
