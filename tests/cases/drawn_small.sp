* A small typed buffer-like netlist for tests/test_drawn.py: one device of each kind the reader
* meets, with the circuit's naming (role, then _finger). Not a working circuit.
.subckt sar_refbuf VDD VSS INP INN OUT IBIAS RST_N TRK
XM9_1 OUT v1 VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ gate on v1
XM8_1 v1 vb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ drain on v1
XM10_1 OUT ng10 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCp1 v1 VSS cap_cmim w=31.6u l=31.6u   $ to ground
XCbat ng10 v1 cap_cmim w=36.5u
+ l=36.5u                              $ continued line
XCb g OUT cap_cmim w=24.4u l=24.4u     $ compensation, skipped in node sums
XRb vb g VSS rppd w=0.5u l=50u b=0
Cw_v1 v1 VSS 4f
.ends sar_refbuf
