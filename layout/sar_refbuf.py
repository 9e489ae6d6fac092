# sar_refbuf layout: draws the reference buffer core of circuits/sar_refbuf.sp from the kit's own PCells
# (SG13_dev: nmos, pmos, ptap1, ntap1, rppd, cmim) and writes build/layout/sar_refbuf.gds.
# Run from the project's root:  make layout  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
# klayout -zz -r layout/sar_refbuf.py); -rd png=PATH also writes a picture of the drawn core.
#
# The plan, in the order it is drawn:
# - Five device rows, each a placement table (left to right): R0 the NMOS bias units and the refresh
#   switches, R1 the input pair, R2 the folding mirror with M9 and Rb, R3 the PMOS folding sources and
#   cascodes, R4 M10 with its replica Mb3, the PMOS switches, and MR beside MRb in wells of their own.
#   Every MOS is one ng=1 finger with its gate contacted below the active area.
# - Between rows a routing channel of horizontal Metal3 tracks, one a net: its lower half takes the
#   sources and drains of the row below (vertical Metal2 going up), its upper half the gates of the
#   row above (vertical Metal2 going down), so no two verticals meet.
# - Right of the rows one vertical Metal4 trunk a net that needs more than one track, a MIM or a
#   port; the tracks end on it with a Via3.
# - Right of the trunks the four MIM capacitors in one column, each plate brought to its trunk on a
#   Metal5 stub (bottom plate directly, top plate through TopMetal1 and TopVia1).
# No router: the placement tables, the track order (first use) and straight wires.
import os
import pya

UM = 1000  # database units per um (dbu = 1 nm)

# ---- kit layers (sg13g2.map) ----
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# ---- drawing rules used below (the kit's main rules, um) ----
VIA = 0.19        # V1.a..V4.a: via size
ENC = 0.05        # metal end enclosure of a via (V*.c1), taken on every side
PAD = VIA + 2 * ENC + 0.02   # 0.31: landing pad of a via (also above M1.d's minimum area)
WM2 = 0.26        # vertical Metal2 width (M2.a 0.2)
WM3 = 0.30        # Metal3 track width (M3.a 0.2; below the 0.39 um of M3.e)
TRACK = 1.20      # track pitch: 0.90 um space (M3.b 0.21), wide for little coupling
WM4 = 0.30        # Metal4 trunk width
TRUNK = 2.00      # trunk pitch: 1.70 um space
GATE_Y = -0.42    # centre of the gate contact below each MOS (Cnt.e: 0.14 from Activ)
GAP = 0.70        # space between neighbouring devices in a row (Act.b 0.21; pSD.b 0.31 between the
                  # PCells' own pSD, which reaches 0.18 past each PMOS)

# ---- the devices: (instance, kind, w, l, drain, gate, source); a dummy's nets are all one rail ----
def n(name, w, l, d, g, s):
    return (name, "nmos", w, l, d, g, s)

def p(name, w, l, d, g, s):
    return (name, "pmos", w, l, d, g, s)

def ptap():
    return ("ptap", "ptap", 0.78, 0.78, "VSS", None, None)

def ntap(net="VDD"):
    return ("ntap", "ntap", 1.0, 1.0, net, None, None)

def nd(w, l):   # NMOS dummy: gate, drain and source on VSS
    return n("dummy", w, l, "VSS", "VSS", "VSS")

def pd(w, l):   # PMOS dummy: gate, drain and source on VDD
    return p("dummy", w, l, "VDD", "VDD", "VDD")

UNIT = (2, 2)          # NMOS bias unit 2/2 um
MIR = (5, 2)           # folding-mirror finger 5/2 um (M7, M8, M9, Mqd: DR-1, same finger and density)
PAIR = (6, 2)          # input-pair finger 6/2 um, four a side
M34 = (6.4, 4)
OUTF = (5, 0.3)        # M10 and Mb3 finger

ROWS = [
    # R0: NMOS units of IBIAS (Mb1 in the middle of the tail's six), then the refresh switches
    ("n", [ptap(), nd(*UNIT),
           n("XMb8_1", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb8_2", *UNIT, "ntail", "IBIAS", "VSS"),
           n("XMb8_3", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb1", *UNIT, "IBIAS", "IBIAS", "VSS"),
           n("XMb8_4", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb8_5", *UNIT, "ntail", "IBIAS", "VSS"),
           n("XMb8_6", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb2", *UNIT, "pb3", "IBIAS", "VSS"),
           n("XMb5", *UNIT, "pcas", "IBIAS", "VSS"), ptap(),
           n("XMb7_1", *UNIT, "nb3", "IBIAS", "VSS"), n("XMb7_2", *UNIT, "nb3", "IBIAS", "VSS"),
           n("XMb7_3", *UNIT, "nb3", "IBIAS", "VSS"), n("XMb7_4", *UNIT, "nb3", "IBIAS", "VSS"),
           nd(*UNIT), ptap(),
           n("XMti_n", 0.5, 0.13, "trkb", "TRK", "VSS"), n("XMs1n", 1, 0.13, "cft", "TRK", "nb3g"),
           n("XMs3n", 1, 0.13, "cft", "trkb", "ng10"), n("XMs2", 1, 0.13, "cfb", "TRK", "vq"),
           n("XMs4", 1, 0.13, "cfb", "trkb", "v1"), ptap()]),
    # R1: input pair, common centroid A B B A | B A A B (M1 = A on INN, M2 = B on INP) between dummies,
    # with a substrate tie in the middle (LU.b: no N+ over 20 um from a tie; the centroids stay on it)
    ("n", [ptap(), nd(*PAIR),
           n("XM1_1", *PAIR, "nf1", "INN", "ntail"), n("XM2_1", *PAIR, "nf2", "INP", "ntail"),
           n("XM2_2", *PAIR, "nf2", "INP", "ntail"), n("XM1_2", *PAIR, "nf1", "INN", "ntail"), ptap(),
           n("XM2_3", *PAIR, "nf2", "INP", "ntail"), n("XM1_3", *PAIR, "nf1", "INN", "ntail"),
           n("XM1_4", *PAIR, "nf1", "INN", "ntail"), n("XM2_4", *PAIR, "nf2", "INP", "ntail"),
           nd(*PAIR), ptap()]),
    # R2: M9's diode replica Mqd, then the folding mirror interdigitated with M9 at both ends (M9 C,
    # M7 A, M8 B: C A B A B | B A B A C, a substrate tie in the middle (LU.b); each centroid on it)
    # between dummies, and Rb beside it
    # (vb's head next to the mirror, g's towards the trunks and Cb)
    ("n", [ptap(), n("XMqd", *MIR, "vq", "vq", "VSS"), ptap(), nd(*MIR),
           n("XM9_1", *MIR, "OUT", "v1", "VSS"),
           n("XM7_1", *MIR, "vb", "g", "VSS"), n("XM8_1", *MIR, "v1", "vb", "VSS"),
           n("XM7_2", *MIR, "vb", "g", "VSS"), n("XM8_2", *MIR, "v1", "vb", "VSS"), ptap(),
           n("XM8_3", *MIR, "v1", "vb", "VSS"), n("XM7_3", *MIR, "vb", "g", "VSS"),
           n("XM8_4", *MIR, "v1", "vb", "VSS"), n("XM7_4", *MIR, "vb", "g", "VSS"),
           n("XM9_2", *MIR, "OUT", "v1", "VSS"), nd(*MIR), ptap(),
           ("XRb", "rppd", 0.5, 25, "vb", None, "g"), ptap()]),
    # R3: PMOS folding sources M3/M4 (A B B A between dummies), cascodes M5/M6 side by side, bias diodes
    ("p", [ntap(), p("XMb4", 1.25, 4, "pb3", "pb3", "VDD"), p("XMb6", 0.5, 4, "pcas", "pcas", "VDD"),
           p("XMq", 2.5, 4, "vq", "pb3", "VDD"), ntap(), pd(*M34),
           p("XM3_1", *M34, "nf1", "pb3", "VDD"), p("XM4_1", *M34, "nf2", "pb3", "VDD"),
           p("XM4_2", *M34, "nf2", "pb3", "VDD"), p("XM3_2", *M34, "nf1", "pb3", "VDD"),
           pd(*M34), p("XM5", 8, 0.5, "vb", "pcas", "nf1"), p("XM6", 8, 0.5, "v1", "pcas", "nf2"),
           ntap()]),
    # R4: M10 and its replica Mb3 interdigitated (A B A B ...), the PMOS switches, then MR and MRb side by
    # side, each in a well of its own tied to its source (ng10, nb3g)
    # (A B A B A B, a well tie, B A B A B A: both centroids on the tie)
    ("p", [ntap(), pd(*OUTF)]
          + [x for i in range(1, 4) for x in (p(f"XM10_{i}", *OUTF, "OUT", "ng10", "VDD"),
                                              p(f"XMb3_{i}", *OUTF, "nb3", "nb3g", "VDD"))]
          + [ntap()]
          + [x for i in range(4, 7) for x in (p(f"XMb3_{i}", *OUTF, "nb3", "nb3g", "VDD"),
                                              p(f"XM10_{i}", *OUTF, "OUT", "ng10", "VDD"))]
          + [pd(*OUTF), ntap(),
             p("XMsw", 1, 0.13, "ng10", "RST_N", "nb3"), p("XMswb", 1, 0.13, "nb3g", "RST_N", "nb3"),
             p("XMswtb", 1, 0.13, "nb3g", "trkb", "nb3"), p("XMti_p", 1, 0.13, "trkb", "TRK", "VDD"),
             p("XMs1p", 2, 0.13, "cft", "trkb", "nb3g"), p("XMs3p", 2, 0.13, "cft", "TRK", "ng10"),
             ntap(),
             ("well", "ng10"), p("XMR", 4, 0.3, "nb3", "nb3", "ng10"), ntap("ng10"),
             ("well", "nb3g"), p("XMRb", 4, 0.3, "nb3", "nb3", "nb3g"), ntap("nb3g")]),
]

# MIM column, bottom to top: (instance, side in um, top-plate net, bottom-plate net)
MIMS = [("XCp1", 18.0, "v1", "VSS"), ("XCb", 25.5, "g", "OUT"),
        ("XCbat", 36.5, "ng10", "v1"), ("XCfly", 36.5, "cft", "cfb")]

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "RST_N", "TRK"]
PROBED = ["nb3", "nb3g", "ng10", "v1", "vb", "g"]   # inner nets the benches read, labelled as text


# The loop's high-impedance nets: their tracks and trunks get a quiet net (a rail first) on each side,
# since coupling between them (v1 to vb above all: M8's gate to its drain) costs phase margin. The
# logic lines that swing rail to rail at every conversion (TRK, trkb, RST_N) go to the other end of the
# channel, behind a rail: coupled into nb3, vq or cft they kick VREF at each TRK edge.
SENSITIVE = ["v1", "vb", "g", "ng10", "nb3g", "cft", "cfb", "nb3", "nf1", "nf2", "vq"]
AGGRESSOR = ["TRK", "trkb", "RST_N"]


def interleave(nets):
    """Order tracks (or trunks): the logic lines first, then a rail, then the sensitive nets, each
    followed by a quiet one (rails first)."""
    agg = [x for x in AGGRESSOR if x in nets]
    sens = [x for x in SENSITIVE if x in nets]
    quiet = sorted((x for x in nets if x not in sens and x not in agg),
                   key=lambda x: (x not in ("VSS", "VDD"), nets.index(x)))
    out = list(agg)
    if agg and quiet:
        out.append(quiet.pop(0))
    while sens or quiet:
        if sens:
            out.append(sens.pop(0))
        if quiet:
            out.append(quiet.pop(0))
    return out


class Drawer:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 1.0 / UM
        self.top = self.ly.create_cell("sar_refbuf")
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise SystemExit("sar_refbuf.py: the kit's PCell library SG13_dev is not loaded "
                             "(set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(pya.DText(s, pya.DTrans(x, y)))

    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            decl = self.lib.layout().pcell_declaration(name)
            self.cache[key] = self.ly.add_pcell_variant(self.lib, decl.id(), params)
        self.top.insert(pya.DCellInstArray(self.cache[key], pya.DTrans(rot, False, x, y)))

    def via(self, layer, lo, hi, x, y, wlo=PAD, whi=PAD):
        """A via with square landings (wlo, whi wide) on the metal below and above."""
        self.box(lo, x - wlo / 2, y - wlo / 2, x + wlo / 2, y + wlo / 2)
        self.box(hi, x - whi / 2, y - whi / 2, x + whi / 2, y + whi / 2)
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def um(v):
    return f"{v:g}u"


def build(png=None):
    d = Drawer()
    # ---- pass 1: x positions and terminals in each row ----
    rows = []
    for kind, devs in ROWS:
        x = 0.0
        items = []
        wells = []          # (net, x_start); the VDD well starts at 0
        cur_well = ["VDD" if kind == "p" else None, -1.2]
        for dev in devs:
            if dev[0] == "well":            # a new NWell on another net starts here
                wells.append((cur_well[0], cur_well[1], x))   # x: 0.6 past the last device
                x += 4.0                    # NW.b1 1.8, NBL.c/NBL.d (the taps' nBuLay) 3.2/2.2
                cur_well = [dev[1], x - 1.2]
                continue
            name, dk, w, l_, dn, gn, sn = dev
            items.append({"name": name, "kind": dk, "w": w, "l": l_, "d": dn, "g": gn, "s": sn, "x": x})
            if dk in ("nmos", "pmos"):
                x += l_ + 0.68 + GAP
            elif dk == "ptap":
                x += 0.78 + GAP
            elif dk == "ntap":
                x += 1.0 + GAP + 0.4        # NBL.f: the tap's nBuLay 0.5 um from P+ Activ
            elif dk == "rppd":
                x += l_ + 1.42 + GAP        # rotated: body along x, contact heads and pSD at both ends
        if kind == "p":
            wells.append((cur_well[0], cur_well[1], x - GAP + 0.6))
        hmax = max(it["w"] if it["kind"] in ("nmos", "pmos") else 1.0 for it in items)
        rows.append({"kind": kind, "items": items, "wells": wells, "h": hmax, "width": x})

    # terminals: (net, x, y_start, direction) with y relative to the row's bottom
    for r in rows:
        r["up"], r["down"] = [], []
        for it in r["items"]:
            x0, w, l_ = it["x"], it["w"], it["l"]
            if it["kind"] in ("nmos", "pmos"):
                r["up"].append((it["d"], x0 + 0.15, w - PAD / 2))
                r["up"].append((it["s"], x0 + l_ + 0.53, w - PAD / 2))
                r["down"].append((it["g"], x0 + 0.34 + l_ / 2, GATE_Y))
            elif it["kind"] == "ptap":
                r["up"].append((it["d"], x0 + 0.39, 0.39))
            elif it["kind"] == "ntap":
                r["up"].append((it["d"], x0 + 0.5, 0.5))
            elif it["kind"] == "rppd":
                # rotated by 90 deg (pass 3): the two Metal1 heads, 0.30 x 0.46 um, centred at y 0.25
                r["up"].append((it["d"], x0 + 0.53, 0.25))
                r["up"].append((it["s"], x0 + l_ + 1.09, 0.25))

    # ---- pass 2: channels and row heights ----
    def order(terms):
        seen = []
        for t in terms:
            if t[0] not in seen:
                seen.append(t[0])
        return interleave(seen)

    y = 0.0
    chans = []   # each: {"nets_lo": [...], "y_lo": base, "nets_hi": [...], "y_hi": base}
    for i, r in enumerate(rows):
        below = rows[i - 1]["up"] if i > 0 else []
        lo, hi = order(below), order(r["down"])
        ch = {"lo": lo, "hi": hi, "y_lo": y + 0.6}
        y = ch["y_lo"] + len(lo) * TRACK + 0.4
        ch["y_hi"] = y
        y += len(hi) * TRACK + 0.6
        chans.append(ch)
        r["y"] = y + 0.8           # gate contact pads reach 0.57 below the row
        y = r["y"] + r["h"] + 0.5
    last = {"lo": order(rows[-1]["up"]), "hi": [], "y_lo": y + 0.6}
    last["y_hi"] = last["y_lo"] + len(last["lo"]) * TRACK + 0.4
    chans.append(last)
    height = last["y_hi"] + 0.6

    def track_y(ch, half, net):
        return ch["y_" + half] + ch[half].index(net) * TRACK + TRACK / 2

    # ---- pass 3: devices ----
    for r in rows:
        y0 = r["y"]
        for it in r["items"]:
            x0, k = it["x"], it["kind"]
            if k in ("nmos", "pmos"):
                d.pcell(k, {"w": um(it["w"]), "l": um(it["l"]), "ng": "1"}, x0, y0)
                gx = x0 + 0.34 + it["l"] / 2
                pw = max(it["l"], 0.30)                 # Cnt.d: 0.07 of poly around the contact
                d.box("GatPoly", x0 + 0.34, y0 - 0.18, x0 + 0.34 + it["l"], y0 - 0.3)
                d.box("GatPoly", gx - pw / 2, y0 + GATE_Y - 0.15, gx + pw / 2, y0 - 0.27)
                d.box("Cont", gx - 0.08, y0 + GATE_Y - 0.08, gx + 0.08, y0 + GATE_Y + 0.08)
                d.box("Metal1", gx - PAD / 2, y0 + GATE_Y - PAD / 2, gx + PAD / 2, y0 + GATE_Y + PAD / 2)
            elif k == "ptap":
                d.pcell("ptap1", {}, x0, y0)
            elif k == "ntap":
                d.pcell("ntap1", {"w": "1u", "l": "1u"}, x0, y0)
            elif k == "rppd":
                # R90 maps the body (0..0.5, 0..l) to (-l..0, 0..0.5) and its pSD to -l-0.61 .. 0.61:
                # shifted so that the pSD starts 0.2 um right of x0
                d.pcell("rppd", {"w": um(it["w"]), "l": um(it["l"]), "b": "0"}, x0 + it["l"] + 0.81, y0, rot=1)
        for net, x0w, x1w in r["wells"]:
            d.box("NWell", x0w, y0 - 1.0, x1w, y0 + r["h"] + 0.35)

    # ---- pass 4: verticals, tracks, trunks ----
    spans = {}      # (channel, half, net) -> [xs]

    for i, r in enumerate(rows):
        y0 = r["y"]
        for net, x, yt in r["up"]:
            ty = track_y(chans[i + 1], "lo", net)
            d.via("Via1", "Metal1", "Metal2", x, y0 + yt, whi=WM2)
            d.box("Metal2", x - WM2 / 2, y0 + yt - PAD / 2, x + WM2 / 2, ty + PAD / 2)
            d.via("Via2", "Metal2", "Metal3", x, ty, wlo=WM2)
            spans.setdefault((i + 1, "lo", net), []).append(x)
        for net, x, yt in r["down"]:
            ty = track_y(chans[i], "hi", net)
            d.via("Via1", "Metal1", "Metal2", x, y0 + yt, whi=WM2)
            d.box("Metal2", x - WM2 / 2, ty - PAD / 2, x + WM2 / 2, y0 + yt + PAD / 2)
            d.via("Via2", "Metal2", "Metal3", x, ty, wlo=WM2)
            spans.setdefault((i, "hi", net), []).append(x)

    # which nets need a trunk: more than one track, a MIM plate, a port or a probe label
    count = {}
    for (_, _, net) in spans:
        count[net] = count.get(net, 0) + 1
    mim_nets = {m[2] for m in MIMS} | {m[3] for m in MIMS}
    trunk_nets = interleave([net for net in sorted(count) if count[net] > 1 or net in mim_nets
                             or net in PORTS or net in PROBED])
    x_rows = max(r["width"] for r in rows) + 1.0
    trunk_x = {net: x_rows + k * TRUNK for k, net in enumerate(trunk_nets)}
    trunk_y = {net: [] for net in trunk_nets}

    for (ci, half, net), xs in spans.items():
        ty = track_y(chans[ci], half, net)
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            d.via("Via3", "Metal3", "Metal4", trunk_x[net], ty)
            trunk_y[net].append(ty)
        d.box("Metal3", min(xs) - PAD / 2, ty - WM3 / 2, max(xs) + PAD / 2, ty + WM3 / 2)

    # ---- pass 5: MIM column ----
    x_mim = x_rows + len(trunk_nets) * TRUNK + 6.0
    ym = 2.0
    for name, side, top_net, bot_net in MIMS:
        d.pcell("cmim", {"w": um(side), "l": um(side)}, x_mim, ym)
        # bottom plate: Metal5 stub from the plate's margin to the trunk, near the plate's bottom
        yb = ym + 1.0
        xt = trunk_x[bot_net]
        d.box("Metal5", xt - PAD / 2, yb - 0.25, x_mim - 0.6, yb + 0.25)
        d.via("Via4", "Metal4", "Metal5", xt, yb)
        trunk_y[bot_net].append(yb)
        # top plate: TopMetal1 widened to 0.8 um past the MIM (MIM.e: no TopMetal1 edge within 0.6 um
        # of the MIM outside it), a tab to the left along its top edge, TopVia1 onto a Metal5 island
        # 2.6 um from the bottom plate, and a Metal5 stub to the trunk
        d.box("TopMetal1", x_mim - 0.8, ym - 0.8, x_mim + side + 0.8, ym + side + 0.8)
        yt = ym + side + 0.8 - 0.82
        d.box("TopMetal1", x_mim - 4.6, yt - 0.82, x_mim - 0.8, yt + 0.82)
        xv = x_mim - 3.6
        d.box("TopVia1", xv - 0.21, yt - 0.21, xv + 0.21, yt + 0.21)
        d.box("Metal5", xv - 0.35, yt - 0.35, xv + 0.35, yt + 0.35)
        xt = trunk_x[top_net]
        d.box("Metal5", xt - PAD / 2, yt - 0.25, xv, yt + 0.25)
        d.via("Via4", "Metal4", "Metal5", xt, yt)
        trunk_y[top_net].append(yt)
        ym += side + 4.2              # TopMetal1 2.6 um apart (TM1.b 1.64), Metal5 3.0 (M5.f 0.6)

    for net, ys in trunk_y.items():
        x = trunk_x[net]
        top = max(ys + [min(ys) + 2.0])   # at least 2 um: room for a label (M4.d area)
        d.box("Metal4", x - WM4 / 2, min(ys) - PAD / 2, x + WM4 / 2, top + PAD / 2)
        if net in PORTS:
            d.box("Metal4.pin", x - WM4 / 2, top - 0.5, x + WM4 / 2, top + PAD / 2)
            d.text("Metal4.pin", net, x, top - 0.2)
        elif net in PROBED:
            d.text("Metal4.text", net, x, top - 0.2)

    out = "build/layout/sar_refbuf.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    d.ly.write(out)
    bb = d.top.dbbox()
    print(f"sar_refbuf.py: wrote {out}, {bb.width():.2f} x {bb.height():.2f} um, "
          f"{sum(len(r['items']) for r in rows)} row items, {len(MIMS)} MIMs, {len(trunk_nets)} trunks")
    if png:
        # a picture of the drawn core with the kit's layer colours
        view = pya.LayoutView()
        view.load_layout(out, True)
        lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
        if os.path.exists(lyp):
            view.load_layer_props(lyp)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 900, 860)
        print(f"sar_refbuf.py: wrote {png}")
    return d


build(png=globals().get("png"))
