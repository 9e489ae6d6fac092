* A small typed extracted netlist for tests/test_sizing_wiring.py, in the form that signoff extract
* writes for the drawn core (kit devices as X lines, wiring as plain C lines between nets, flat, the
* schematic's net names). Not a working circuit; values chosen for known answers.
.subckt sar_refbuf VDD VSS INP INN OUT IBIAS RST_N TRK
X0 VSS vb v1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X1 ng10 v1 cap_cmim l=36.5u w=36.5u
X2 cft cfb cap_cmim l=36.5u w=36.5u
X3 g vb VSS rppd l=25u w=0.5u b=0
X4 v1 trkb cfb VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u
+ l=0.13u pre_layout=0
Cw0 VSS v1 100f
Cw1 v1 VDD 2e-15
Cw2 v1 ng10 4f
Cw3 vb v1 1.5e-15
Cw4 v1 cfb 3f
Cw5 cfb VSS 50f
Cw6 g VSS 20f
Cw7 g OUT 6f
Cw8 vb VSS 24f
Cw9 ng10 VSS 19f
Cw10 ng10 VDD 5f
Cw11 v1 VSS 10f
.ends sar_refbuf
