* sar_sampler: input transmission gates with the self-test mux, and the top-plate switches.
* Hand-written.
*   PHI_IN = 1, TEST_CONV = 0: VINP -> VSP, VINN -> VSN (normal tracking)
*   PHI_IN = 1, TEST_CONV = 1: VCM  -> VSP, VSS  -> VSN (converts +VREF/2: code 764-771, DR-9)
*   VCM is sar_cmbuf's output (a follower of the string's VREF/2 tap): the leakage of the off CM
*   switches into the N plates at VSS no longer pulls the node that the self-test samples (R-4).
*   VSN is grounded by this block's own NMOS (XMN4), never through the CDAC's GND switches (RV2-4).
*   PHI_CM = 1 (the conversion): a line below VCMT - V_GS is pulled up to it by an NMOS follower of
*   VCMT from VDD. Why: left floating after PHI_IN fell, the line of an input below ground is pulled
*   below ground by the off input TG, and every off IN switch of the CDAC (gate at 0 V) then conducts
*   from the plates on VCM into it; grounded, the IN switches still conduct at Vgs = 0. Held at the
*   floor, their gates sit a V_GS below their sources, and the input TG's leak towards the input below
*   ground comes from VDD through the follower (doc/failures.md 40; rows vcm_held, vcm_held_ff_lowv).
*   The follower only sources: a line above the floor floats (doc/failures.md 74).
*   PHI_CM rises after PHI_IN has fallen and falls before it rises (sar_phases): the follower never
*   drives a line that the input drives.
*   PHI_TOP = 1: XP, XN -> VCMT (top plates held at the comparator common mode while tracking; PHI_TOP
*   falling is the sampling instant, DR-3)
* Lengths from the kit's reverse short-channel effect (DR-5): at ss_cold (1.08 V, -40 C) a 0.13 um TG is
* dead near 0.55-0.65 V (about 19 kohm at 4/8 um, kit models); at 0.5 um the same TG peaks at 3.7 kohm.
.subckt sar_sampler VDD VSS VINP VINN VCM VCMT TEST_CONV PHI_IN PHI_CM PHI_TOP VSP VSN XP XN
* ---- Control decode (kit cells) ----
XI1 tcb    TEST_CONV VDD VSS sg13g2_inv_1          $ TEST_CONV complement (static)
XN1 sinb   PHI_IN tcb VDD VSS sg13g2_nand2_1       $ normal input selected while tracking
XI2 sin    sinb VDD VSS sg13g2_inv_4               $ drives ~0.3 pF of input-TG NMOS gates
XI3 sinb2  sin VDD VSS sg13g2_inv_8                $ drives ~1.1 pF of input-TG PMOS gates (own buffer)
XN2 stcb   PHI_IN TEST_CONV VDD VSS sg13g2_nand2_1 $ self-test input selected while tracking
XI4 stc    stcb VDD VSS sg13g2_inv_1               $ self-test switches are small
XI5 stcb2  stc VDD VSS sg13g2_inv_1                $ complement for the VCM TG's PMOS
XI6 ptopn   PHI_TOP VDD VSS sg13g2_inv_1            $ PHI_TOP complement ...
XI7 ptopt  ptopn VDD VSS sg13g2_inv_1               $ ... and true, both from one chain so the TG halves open together
* ---- Input TGs: VINP -> VSP, VINN -> VSN ----
XMN1 VINP sin   VSP VSS sg13_lv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u   $ low half of the range; 32 um with the PMOS below (DR-4)
* PMOS halves in 8 um fingers: the kit's PMOS model loses current in fingers above 12-15 um (doc/failures.md
* 1). 128 um and the NMOS 32 um, with the CDAC's IN switches, for Ctot x (Ron_max - Ron_min) <= 1 ns
* over 0-0.8 V at ss_cold (DR-4; Ctot 1.8 pF with the straps; row sampler_ron; doc/failures.md 72)
XMP1 VINP sinb2 VSP VDD sg13_lv_pmos w=128u l=0.5u ng=16 as=43.52p ad=43.52p ps=256.68u pd=256.68u $ high half, 16 fingers of 8 um
XMN2 VINN sin   VSN VSS sg13_lv_nmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u   $ as XMN1
XMP2 VINN sinb2 VSN VDD sg13_lv_pmos w=128u l=0.5u ng=16 as=43.52p ad=43.52p ps=256.68u pd=256.68u $ as XMP1
* ---- Self-test: VCM -> VSP (TG at 0.4 V), VSS -> VSN (NMOS) ----
XMN3 VCM  stc   VSP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ ~7 kohm: 8 ns with 1.2 pF, 30 time constants in 250 ns of tracking
XMP3 VCM  stcb2 VSP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ PMOS half of the VCM TG
XMN4 VSS  stc   VSN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ ground needs the NMOS only
* ---- Line hold during the conversion (PHI_CM): a floor of VCMT - Vgs ----
XMF1 VDD  VCMT  fp1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ follower: sources the input TG's leak towards an input below ground (largest at fast devices, 105 C); gate only on VCMT
XMN7 fp1  PHI_CM VSP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ on during the conversion only; its Ron (~10 kohm) is small beside the follower's 1/gm at uA
XMF2 VDD  VCMT  fp2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ as XMF1, N line
XMN8 fp2  PHI_CM VSN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as XMN7
Cw_fp1  fp1  VSS 2f   $ wire estimate: ~20 um Metal1
Cw_fp2  fp2  VSS 2f   $ wire estimate: ~20 um Metal1
* ---- Top-plate switches: XP, XN -> VCMT (0.54 V, sar_refstring: plates inside the rails) ----
* 2/4 um at 0.5 um: about 7 kohm, 9 ns with 1.2 pF, 28 time constants in the 250 ns of tracking; kept
* small for charge injection and hold leakage (DR-6).
XMN5 VCMT ptopt XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ top-plate TG, NMOS
XMP5 VCMT ptopn  XP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ top-plate TG, PMOS
XMN6 VCMT ptopt XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ as XMN5
XMP6 VCMT ptopn  XN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ as XMP5
* ---- Estimated wire loads ----
Cw_vsp  VSP   VSS 30f   $ wire estimate: ~300 um Metal2 bus along the CDAC
Cw_vsn  VSN   VSS 30f   $ wire estimate: ~300 um Metal2 bus along the CDAC
Cw_sin  sin   VSS 5f    $ wire estimate: ~50 um Metal1
Cw_sinb sinb2 VSS 5f    $ wire estimate: ~50 um Metal1
Cw_pt   ptopn  VSS 3f    $ wire estimate: ~30 um Metal1
Cw_ptb  ptopt VSS 3f    $ wire estimate: ~30 um Metal1
.ends sar_sampler
