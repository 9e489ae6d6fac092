* A hand-written excerpt in the shape of circuits/sar_cdac.sp (tests/test_model.py): units 2^k a side,
* straps 0.5 fF a unit plus 2 fF, a dummy unit; only the lines the model reads, and one switch line.
.subckt sar_cdac VDD VSS VREF VCM VSP VSN XP XN PHI_IN PHI_CM EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
XMIp8 VSP pin bp8 VSS sg13_lv_nmos w=16u l=0.5u ng=1
XCp8 XP bp8 cap_cmim w=1.2u l=1.2u m=256   $ 256 units
Cw_bp8 bp8 VSS 130f   $ strap
XCn8 XN bn8 cap_cmim w=1.2u l=1.2u m=256
Cw_bn8 bn8 VSS 130f
XCp7 XP bp7 cap_cmim w=1.2u l=1.2u m=128
Cw_bp7 bp7 VSS 66f
XCn7 XN bn7 cap_cmim w=1.2u l=1.2u m=128
Cw_bn7 bn7 VSS 66f
XCp6 XP bp6 cap_cmim w=1.2u l=1.2u m=64
XCn6 XN bn6 cap_cmim w=1.2u l=1.2u m=64
XCp5 XP bp5 cap_cmim w=1.2u l=1.2u m=32
XCn5 XN bn5 cap_cmim w=1.2u l=1.2u m=32
XCp4 XP bp4 cap_cmim w=1.2u l=1.2u m=16
XCn4 XN bn4 cap_cmim w=1.2u l=1.2u m=16
XCp3 XP bp3 cap_cmim w=1.2u l=1.2u m=8
XCn3 XN bn3 cap_cmim w=1.2u l=1.2u m=8
XCp2 XP bp2 cap_cmim w=1.2u l=1.2u m=4
XCn2 XN bn2 cap_cmim w=1.2u l=1.2u m=4
XCp1 XP bp1 cap_cmim w=1.2u l=1.2u m=2
XCn1 XN bn1 cap_cmim w=1.2u l=1.2u m=2
XCp0 XP bp0 cap_cmim w=1.2u l=1.2u m=1
XCn0 XN bn0 cap_cmim w=1.2u l=1.2u m=1
XCpd XP bpd cap_cmim w=1.2u l=1.2u   $ dummy unit
XCnd XN bnd cap_cmim w=1.2u l=1.2u   $ dummy unit
.ends sar_cdac
