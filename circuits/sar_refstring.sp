* sar_refstring: resistor string on VREF giving the two common-mode references as taps, each
* buffered in sar_cmbuf (the taps see gates only, so they hold their ratios of VREF):
*   VCMR  = VREF/2 = 0.40 V     -> VCM, the CDAC bottom plates' mid level (Vcm-based switching needs
*                                  VREF/2: the first step then moves both sides' common mode by nothing)
*   VCMTR = 27/40 VREF = 0.54 V -> VCMT, the top plates and the comparator's input common mode.
* Why 0.54 V (architecture, Revision 2, "Top plates inside the rails"): at the first decision a top plate
* sits at VCMT + k (VCM - Vin), k = Ctot/(Ctot + C_top), the array's share of the top plate's
* capacitance, about 0.96; over inputs of +-0.8 V at a 0.3-0.5 V common mode, Vin runs -0.1 .. 0.9 V,
* so the plates reach VCMT +- k x 0.5 V. Both rails >= 50 mV away at 1.08 V asks
* 0.05 V + k x 0.5 V <= VCMT <= 1.03 V - k x 0.5 V, about 0.53-0.55 V: 0.54 V, the middle.
* Hand-written. 40 equal rppd units (matched segments, so the ratios hold over process and temperature):
*   VREF -13 units- VCMTR -7 units- VCMR -20 units- VSS
* Unit: w = 0.5 um, l = 19.2 um -> 38.4 squares x 260 ohm/sq = 10 kohm; string 400 kohm, 2.0 uA from
* VREF at 0.8 V (budget 3 uA). Thevenin resistance: 100 kohm at VCMR, 91 kohm at VCMTR.
* Each tap has a small MIM filter against coupling into the long string; the decaps that take the CDAC's
* charge are at the buffers' outputs (sar_cmbuf).
.subckt sar_refstring VSS VREF VCMR VCMTR
* VREF to VCMTR: 13 units
XR1 VREF n1 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR2 n1 n2 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR3 n2 n3 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR4 n3 n4 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR5 n4 n5 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR6 n5 n6 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR7 n6 n7 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR8 n7 n8 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR9 n8 n9 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR10 n9 n10 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR11 n10 n11 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR12 n11 n12 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR13 n12 VCMTR VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
* VCMTR to VCMR: 7 units
XR14 VCMTR n14 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR15 n14 n15 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR16 n15 n16 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR17 n16 n17 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR18 n17 n18 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR19 n18 n19 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR20 n19 VCMR VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
* VCMR to VSS: 20 units
XR21 VCMR n21 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR22 n21 n22 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR23 n22 n23 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR24 n23 n24 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR25 n24 n25 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR26 n25 n26 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR27 n26 n27 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR28 n27 n28 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR29 n28 n29 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR30 n29 n30 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR31 n30 n31 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR32 n31 n32 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR33 n32 n33 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR34 n33 n34 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR35 n34 n35 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR36 n35 n36 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR37 n36 n37 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR38 n37 n38 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR39 n38 n39 VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
XR40 n39 VSS VSS rppd w=0.5u l=19.2u b=0   $ unit, 10 kohm
* tap filters: 1 pF each (cap_cmim 25.8 x 25.8 um): 100 kohm x 1 pF = 0.1 us, far below the buffers'
* band, so string and supply noise and coupling into the buffer inputs are filtered
XCF1 VCMR  VSS cap_cmim w=25.8u l=25.8u   $ VCMR filter
XCF2 VCMTR VSS cap_cmim w=25.8u l=25.8u   $ VCMTR filter
* Estimated wire loads (string meander and the runs to the buffers)
Cw_vcmr  VCMR  VSS 10f   $ wire estimate: ~100 um Metal2 to sar_cmbuf
Cw_vcmtr VCMTR VSS 10f   $ wire estimate: ~100 um Metal2 to sar_cmbuf
.ends sar_refstring
