#!/usr/bin/env python3
"""Types out circuits/sar_cdac.sp, the binary capacitor DAC: a regular netlist of 2 x 512 unit
capacitors with per-bit switches and kit-cell drivers. Run: python3 circuits/gen_cdac.py
The sizes and their reasons are set here; the output says that it is generated."""
import pathlib

BITS = 9                 # capacitor weights 2^8 .. 2^0 a side, plus one dummy unit: 512 units a side
UNIT_W = UNIT_L = 1.2    # um; cap_cmim unit 1.44 um2 (MIM.f 1.3 um2, MIM.a 1.14 um): ~2.35 fF with edge,
                         # sigma ~0.83 %; 512 units give Ctot ~1.2 pF a side (kT/C and droop budgets)


def mos(name, d, g, s, b, kind, w, l, why):
    """One kit MOS with explicit junction data (as=ad=W*0.34um, ps=pd=2(W+0.34um)). PMOS wider than
    8 um is drawn in 8 um fingers (ng): the kit's PMOS model loses current in fingers above 12-15 um
    (doc/failures.md 1), which would make the MSB's IN switch a poor conductor at mid range."""
    area = w * 0.34
    perim = 2 * (w + 0.34)
    ng = max(1, round(w / 8)) if kind == "pmos" else 1
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng} "
            f"as={area:.4g}p ad={area:.4g}p ps={perim:.4g}u pd={perim:.4g}u   $ {why}")


def sizes(k):
    """Switch widths (um) of bit k, scaled with its 2^k units so that every bit settles alike."""
    frac = 2 ** k / 256
    return {
        # IN TG NMOS, L 0.5 um (DR-5 dead band); MSB 16 um with a 64 um PMOS (4x: mid-range Ron at
        # ss_cold): with the sampler's TGs, Ctot x (Ron_max - Ron_min) <= 1 ns over 0-0.8 V at ss_cold
        # (DR-4; row sampler_ron; doc/failures.md 72)
        "in_n": max(0.5, round(16 * frac, 2)),
        # CM NMOS at 0.4 V, L 0.5 um. Off while tracking, it conducts from VCM into plates at or below
        # ground at 105 C (gate at 0 V), which the input's 1 kohm source turns into a full-scale error
        # (doc/failures.md 32), and its leak goes with its width. Its only duty is to settle the plates
        # on VCM (PHI_CM to the first strobe, >= 160 ns) and after each DAC step: MSB 1.5 um is
        # ~11 kohm at ss_cold, tau 8 ns on 0.75 pF (20 tau)
        "cm_n": max(0.15, round(1.5 * frac, 2)),
        # REF and GND hold the bottom plates against the comparator's common-mode kick: unequal
        # on-resistances turn it into a differential error (doc/failures.md 23),
        # so REF (PMOS at 0.8 V, only 0.8 V of drive) is sized to the GND NMOS's resistance
        "ref_p": max(0.3, round(14 * frac, 2)),  # REF PMOS, L 0.13 um; MSB 14 um: 368 ohm at tt
        "gnd_n": max(0.3, round(2 * frac, 2)),   # GND NMOS, full gate drive; MSB 2 um: 333 ohm at tt
    }


def bit_lines(k):
    s = sizes(k)
    w = 2 ** k
    out = [f"* ---- bit {k}: weight {w} unit{'s' if w > 1 else ''} a side ----"]
    # drivers (kit cells, VDD domain). EN runs down a chain of inverters (enb, e1 .. e5; eN is EN
    # delayed N+1 gates, inverted for even N). Break-before-make both ways, in gate delays after EN:
    # EN rises: CM opens at 3 (nor, nand, inv); REF closes at 5 (nand of e3), GND at 6 (nor of e4),
    # by which time DP has settled too. EN falls: REF opens at 5, GND at 6, and CM closes at 9, since
    # it waits for e5 (nor of EN and e5).
    out += [
        f"XD{k}a enb{k} EN{k} VDD VSS sg13g2_inv_1            $ EN chain 1: not EN",
        f"XD{k}d e1_{k} enb{k} VDD VSS sg13g2_inv_1           $ EN chain 2: EN",
        f"XD{k}e e2_{k} e1_{k} VDD VSS sg13g2_inv_1           $ EN chain 3: not EN",
        f"XD{k}f e3_{k} e2_{k} VDD VSS sg13g2_inv_1           $ EN chain 4: EN, for REF",
        f"XD{k}l e4_{k} e3_{k} VDD VSS sg13g2_inv_1           $ EN chain 5: not EN, for GND",
        f"XD{k}n e5_{k} e4_{k} VDD VSS sg13g2_inv_1           $ EN chain 6: EN, holds CM open",
        f"XD{k}m cmok{k} EN{k} e5_{k} VDD VSS sg13g2_nor2_1   $ neither EN nor delayed EN: CM may close",
        f"XD{k}b scmb{k} pcm cmok{k} VDD VSS sg13g2_nand2_1   $ CM on = PHI_CM and cmok (active low)",
        f"XD{k}c scm{k} scmb{k} VDD VSS sg13g2_inv_1          $ CM switch gate",
        f"XD{k}g dpb{k} DP{k} VDD VSS sg13g2_inv_1            $ DP complement",
        f"XD{k}h rpb{k} e3_{k} DP{k} VDD VSS sg13g2_nand2_1   $ P side on VREF when EN and DP (active low)",
        f"XD{k}i gp{k} e4_{k} DP{k} VDD VSS sg13g2_nor2_1     $ P side on VSS when EN and not DP",
        f"XD{k}j rnb{k} e3_{k} dpb{k} VDD VSS sg13g2_nand2_1  $ N side on VREF when EN and not DP (active low)",
        f"XD{k}k gn{k} e4_{k} dpb{k} VDD VSS sg13g2_nor2_1    $ N side on VSS when EN and DP",
    ]
    for side, top, bus, rgate, ggate in (("p", "XP", "VSP", f"rpb{k}", f"gp{k}"), ("n", "XN", "VSN", f"rnb{k}", f"gn{k}")):
        node = f"b{side}{k}"
        out += [
            mos(f"XMI{side}{k}", bus, "pin", node, "VSS", "nmos", s["in_n"], 0.5, "IN switch, NMOS half"),
            mos(f"XMJ{side}{k}", bus, "pinb", node, "VDD", "pmos", 4 * s["in_n"], 0.5, "IN switch, PMOS half (4x: mid-range Ron at ss_cold, sampler_ron)"),
            mos(f"XMC{side}{k}", "VCM", f"scm{k}", node, "VSS", "nmos", s["cm_n"], 0.5, "CM switch"),
            mos(f"XMR{side}{k}", "VREF", rgate, node, "VDD", "pmos", s["ref_p"], 0.13, "REF switch"),
            mos(f"XMG{side}{k}", "VSS", ggate, node, "VSS", "nmos", s["gnd_n"], 0.13, "GND switch"),
        ]
        # 2^k equal unit capacitors (drawn as units: area and edge both scale, so the ratios hold);
        # simulated as one kit instance with m = 2^k, electrically the same and 2^k - 1 fewer nodes
        # for the converter runs. Unit mismatch is the model's (a shared m= draw would hide it).
        out.append(f"XC{side}{k} {top} {node} cap_cmim w={UNIT_W}u l={UNIT_L}u m={w}   $ {w} unit{'s' if w > 1 else ''}; top plate (PLUS) on the comparator side")
        out.append(f"Cw_{node} {node} VSS {2 + 0.5 * w:g}f   $ wire estimate: bottom-plate strap, 0.5 fF a unit")
    return out


def dummy_lines():
    out = ["* ---- dummy unit a side: samples the input, then sits on VCM (makes the array 512 units) ----"]
    for side, top, bus in (("p", "XP", "VSP"), ("n", "XN", "VSN")):
        node = f"b{side}d"
        out += [
            mos(f"XMI{side}d", bus, "pin", node, "VSS", "nmos", 0.5, 0.5, "IN switch, NMOS half, minimum"),
            mos(f"XMJ{side}d", bus, "pinb", node, "VDD", "pmos", 1.0, 0.5, "IN switch, PMOS half"),
            mos(f"XMC{side}d", "VCM", "pcm", node, "VSS", "nmos", 0.15, 0.5, "CM switch, follows PHI_CM; minimum width (leak)"),
            f"XC{side}d {top} {node} cap_cmim w={UNIT_W}u l={UNIT_L}u   $ dummy unit",
            f"Cw_{node} {node} VSS 2.5f   $ wire estimate",
        ]
    return out


def netlist():
    ens = " ".join(f"EN{k}" for k in range(BITS - 1, -1, -1))
    dps = " ".join(f"DP{k}" for k in range(BITS - 1, -1, -1))
    lines = [
        "* sar_cdac: differential binary capacitor DAC, 9 bits + dummy a side, Vcm-based switching with",
        "* bottom-plate sampling. GENERATED by circuits/gen_cdac.py (sizes and reasons live there); do not edit.",
        "* Per bit and side a 4-way bottom-plate switch: IN (PHI_IN, to VSP/VSN), CM (PHI_CM and not EN),",
        "* REF / GND (EN, by DP: DP = 1 puts P on VREF and N on VSS). REF/GND close only after CM has opened",
        "* (EN delayed by kit inverters; CM waits for the delayed EN): break-before-make both ways.",
        f".subckt sar_cdac VDD VSS VREF VCM VSP VSN XP XN PHI_IN PHI_CM {ens} {dps}",
        "* ---- shared drivers ----",
        "XB1 pinn PHI_IN VDD VSS sg13g2_inv_2      $ PHI_IN complement, pre-driver",
        "XB2 pin pinn VDD VSS sg13g2_inv_8         $ IN NMOS gates: ~0.3 pF",
        "XB3 pinb pin VDD VSS sg13g2_inv_16        $ IN PMOS gates: ~1.1 pF (4x PMOS, sampler_ron)",
        "XB4 pcmn PHI_CM VDD VSS sg13g2_inv_2      $ PHI_CM pre-driver",
        "XB5 pcm pcmn VDD VSS sg13g2_inv_4         $ nine NAND inputs + dummy CM gates",
        "Cw_pin  pin  VSS 20f   $ wire estimate: ~200 um Metal2 along the array",
        "Cw_pinb pinb VSS 20f   $ wire estimate: ~200 um Metal2 along the array",
        "Cw_pcm  pcm  VSS 20f   $ wire estimate: ~200 um Metal2 along the array",
        "Cw_xp   XP   VSS 40f   $ wire estimate: top-plate net over the array and to the comparator",
        "Cw_xn   XN   VSS 40f   $ wire estimate: top-plate net over the array and to the comparator",
    ]
    for k in range(BITS - 1, -1, -1):
        lines += bit_lines(k)
    lines += dummy_lines()
    lines.append(".ends sar_cdac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = pathlib.Path(__file__).with_name("sar_cdac.sp")
    out.write_text(netlist())
    print(f"wrote {out}")
