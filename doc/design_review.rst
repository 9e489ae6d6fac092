Design review: cases that held for the plan
===========================================

Cases from the second review of the plan (architecture.md) that held when checked against it. Each
entry says what the case is, in the project's words, and what the project does about it. The
project's review table, with the bench or row that covers every finding, is doc/design_review.rst.

R2-1 The reference buffer had no feedback port
----------------------------------------------

**Case.** The plan's sar_refbuf had INP and OUT only, so its unity feedback closed inside the block.
The one wire a bench could break was OUT to the load, outside the feedback path; a probe there
compares the load with the closed-loop output impedance and can report a comfortable margin for a
buffer with far less.

**Held.** The plan's port list had no inverting input.

**Done.** sar_refbuf has an INN port (circuits/sar_refbuf.sp), a separate net; the top
(circuits/sar_adc.sp) ties it to OUT, and the buf_loop bench breaks that tie with Tian's double
injection. Status: fixed.

R2-2 No sign-off configuration of kind analog for the drawn buffer
------------------------------------------------------------------

**Case.** The plan's only configuration, signoff/sar_adc.toml, is of kind models, which judges what
stays schematic. A drawn buffer with an LVS error, or with wiring capacitance on v1 that takes phase
margin away, would pass every schematic row.

**Held.** The plan names no configuration of kind analog.

**Done.** The buffer is not drawn yet. When it is, signoff/sar_refbuf.toml of kind analog judges the
locked buf_loop and buf_step rows on its extracted netlist at every corner, with DRC and LVS. Status:
not built yet; listed in signoff/pending (analog_config).

R2-3 Top-plate leakage is worst at fast devices, 105 C and 1.08 V
-----------------------------------------------------------------

**Case.** The leakage budget (DR-6) is checked at ff_hot, where VDD is 1.32 V. With VDD at 1.08 V,
fast devices, 105 C and a full-scale input at the 0.3 V common mode, the held top plate sits about
0.1 V above the off PMOS's gate and well of the top-plate switch until the first DAC move, roughly two
decades more subthreshold current than at 1.32 V. conv8 stops at 5 % and 95 % of range at the 0.4 V
common mode, so no planned bench reaches that point.

**Held.** No locked corner combines fast devices, 105 C and 1.08 V, and no bench covers the
common-mode ends.

**Done.** Not built yet: the case (fast, 105 C, 1.08 V, full-scale inputs at 0.3 V and 0.5 V common
mode, 0.5 LSB leakage budget) is listed in signoff/pending (leak_fast_low_vdd), and the choice of VCMT
and the top-plate switch will be made against it.
