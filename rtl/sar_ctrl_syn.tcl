# Synthesis of sar_ctrl to the kit's standard cells (typical Liberty), run by `make rtl` as
# `yosys -c rtl/sar_ctrl_syn.tcl` with LIB (the Liberty file) and OUT (the build folder) set.
set lib $::env(LIB)
set out $::env(OUT)
yosys read_liberty -lib $lib
yosys read_slang rtl/sar_ctrl.sv --top sar_ctrl
yosys hierarchy -check -top sar_ctrl
yosys synth -top sar_ctrl -flatten
# Flip-flops first (the falling-edge group gets an inverted clock), then the gates.
yosys dfflibmap -liberty $lib
# One shared clock inverter for the falling-edge group, not one a flip-flop.
yosys opt_merge
yosys abc -liberty $lib
yosys opt_clean -purge
# Clock drivers. abc picks an inv_1 for the shared falling-edge clock inverter, which then drives half
# the flip-flops with a slow edge (and ngspice stalls on it, doc/failures.md). It becomes an inv_8,
# standing in for the clock tree that the flow will build; the check fails if no inverter was found.
yosys select -set ckinv t:sg13g2_dfrbpq_1 %ci2:+\[CLK,Y\] t:sg13g2_inv_1 %i
yosys select -assert-count 1 @ckinv
yosys chtype -set sg13g2_inv_8 @ckinv
# Constants from real tie cells; a port-to-port wire becomes a real buffer.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/sar_ctrl_syn.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/sar_ctrl_syn.v
