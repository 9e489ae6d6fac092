* A small typed buffer-like netlist with the hold path's devices (Mh, Mswhb) and a HOLD_N port, for
* tests/test_sizing_wiring.py: the reader must accept them. Not a working circuit.
.subckt sar_refbuf VDD VSS INP INN OUT IBIAS RST_N TRK HOLD_N
XMR nb3 nb3 ng10 ng10 sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw ng10 RST_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMswhb nb3g HOLD_N nb3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh ng10 HOLD_N nb3 nb3 sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sar_refbuf
