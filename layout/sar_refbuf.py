# sar_refbuf layout: draws the reference buffer core of circuits/sar_refbuf.sp from the kit's own PCells
# (SG13_dev: nmos, pmos, ptap1, ntap1, rppd, cmim) and writes build/layout/sar_refbuf.gds.
# Run from the project's root:  make layout  (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
# klayout -zz -r layout/sar_refbuf.py); -rd png=PATH also writes a picture of the drawn core.
#
# The plan, in the order it is drawn:
# - Five device rows, each a placement table (left to right): R0 the NMOS bias units, R1 the input pair
#   and the refresh switches, R2 M9's replica Mqd and the folding mirror with M9, R3 the PMOS folding
#   sources, cascodes and bias diodes, R4 M10 with its replica Mb3, the PMOS switches, and MR beside
#   MRb in wells of their own. Every MOS is one ng=1 finger with its gate contacted below the active
#   area. Rb stands upright right of the rows, its foot at the mirror row.
# - Between rows a routing channel of horizontal Metal3 tracks, one a net: its lower half takes the
#   drains and sources of the row below (vertical Metal2 going up), its upper half the gates of the
#   row above (vertical Metal2 going down), so no two verticals meet. The track order in each half:
#   the logic lines first, behind a rail, then the loop's sensitive nets each between quiet ones.
# - One vertical Metal4 trunk a net that needs more than one track, a port or a probe label: the logic
#   lines' left of the rows, the others right of Rb; the tracks end on them with a Via3.
# - The four MIMs over the rows in two columns; each plate is brought into the gap between the columns
#   (bottom plate: a Metal5 tab; top plate: TopMetal1, TopVia1, a Metal5 island) and down a Metal4
#   drop to a track of its net in the nearest channel. A Metal4 shield on VSS lies under every bottom
#   plate that is not VSS.
# No router: the placement tables, the track order and straight wires. Each design choice below names
# the kit rule or the failure note (doc/failures.md) behind it.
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
WM3 = 0.31        # Metal3 track width: as wide as a via landing (no 5 nm notches; M3.a 0.2, below M3.e's 0.39)
TRACK = 1.00      # track pitch: 0.70 um space (M3.b 0.21), wide for little coupling
WM4 = 0.31        # Metal4 trunk and drop width, as a via landing
TRUNK = 1.20      # trunk pitch: 0.89 um space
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
M34 = (8.0, 4)
OUTF = (8, 0.3)        # M10 and Mb3 finger

ROWS = [
    # R0: NMOS units of IBIAS (Mb1 in the middle of the tail's six)
    ("n", [ptap(), nd(*UNIT),
           n("XMb8_1", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb8_2", *UNIT, "ntail", "IBIAS", "VSS"),
           n("XMb8_3", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb1", *UNIT, "IBIAS", "IBIAS", "VSS"),
           n("XMb8_4", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb8_5", *UNIT, "ntail", "IBIAS", "VSS"),
           n("XMb8_6", *UNIT, "ntail", "IBIAS", "VSS"), n("XMb2", *UNIT, "pb3", "IBIAS", "VSS"),
           n("XMb5", *UNIT, "pcas", "IBIAS", "VSS"), ptap(),
           n("XMb7_1", *UNIT, "nb3", "IBIAS", "VSS"), n("XMb7_2", *UNIT, "nb3", "IBIAS", "VSS"),
           n("XMb7_3", *UNIT, "nb3", "IBIAS", "VSS"), n("XMb7_4", *UNIT, "nb3", "IBIAS", "VSS"),
           nd(*UNIT), ptap()]),
    # R1: input pair, common centroid A B B A | B A A B (M1 = A on INN, M2 = B on INP) between dummies,
    # with a substrate tie in the middle (LU.b: no N+ over 20 um from a tie; the centroids stay on it)
    ("n", [ptap(), nd(*PAIR),
           n("XM1_1", *PAIR, "nf1", "INN", "ntail"), n("XM2_1", *PAIR, "nf2", "INP", "ntail"),
           n("XM2_2", *PAIR, "nf2", "INP", "ntail"), n("XM1_2", *PAIR, "nf1", "INN", "ntail"), ptap(),
           n("XM2_3", *PAIR, "nf2", "INP", "ntail"), n("XM1_3", *PAIR, "nf1", "INN", "ntail"),
           n("XM1_4", *PAIR, "nf1", "INN", "ntail"), n("XM2_4", *PAIR, "nf2", "INP", "ntail"),
           nd(*PAIR), ptap(),
           # the refresh switches and the TRK inverter's NMOS
           n("XMti_n", 0.5, 0.13, "trkb", "TRK", "VSS"), n("XMs1n", 1, 0.13, "cft", "TRK", "nb3g"),
           n("XMs3n", 1, 0.13, "cft", "trkb", "ng10"), n("XMs2", 1, 0.13, "cfb", "TRK", "vq"),
           n("XMs4", 1, 0.13, "cfb", "trkb", "v1"),
           ptap()]),
    # R2: M9's diode replica Mqd, then the folding mirror interdigitated with M9 at both ends (M9 C,
    # M7 A, M8 B: C A B A B | B A B A C, a substrate tie in the middle (LU.b); each centroid on it)
    # between dummies. Rb stands upright at the row's right end (RB below).
    ("n", [ptap(), n("XMqd", *MIR, "vq", "vq", "VSS"), ptap(), nd(*MIR),
           n("XM9_1", *MIR, "OUT", "v1", "VSS"),
           n("XM7_1", *MIR, "vb", "g", "VSS"), n("XM8_1", *MIR, "v1", "vb", "VSS"),
           n("XM7_2", *MIR, "vb", "g", "VSS"), n("XM8_2", *MIR, "v1", "vb", "VSS"), ptap(),
           n("XM8_3", *MIR, "v1", "vb", "VSS"), n("XM7_3", *MIR, "vb", "g", "VSS"),
           n("XM8_4", *MIR, "v1", "vb", "VSS"), n("XM7_4", *MIR, "vb", "g", "VSS"),
           n("XM9_2", *MIR, "OUT", "v1", "VSS"), nd(*MIR), ptap()]),
    # R3: PMOS folding sources M3/M4 (A B B A between dummies), cascodes M5/M6 side by side, bias diodes
    ("p", [ntap(), p("XMb4", 1.25, 4, "pb3", "pb3", "VDD"), p("XMb6", 0.5, 4, "pcas", "pcas", "VDD"),
           p("XMq", 2.05, 4, "vq", "pb3", "VDD"), ntap(), pd(*M34),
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
             p("XMswhb", 1, 0.13, "nb3g", "HOLD_N", "nb3"),
             ntap(),
             ("well", "ng10"), p("XMR", 4, 0.3, "nb3", "nb3", "ng10"), ntap("ng10"),
             ("well", "nb3g"), p("XMRb", 4, 0.3, "nb3", "nb3", "nb3g"), ntap("nb3g")]),
]

# Rb: the poly resistor upright just right of the rows, its foot (vb) at the mirror row's bottom and
# its head (g) 25 um above, each taken by Metal2 to the nearest channel: (instance, w, l, foot, head)
RB = ("XRb", 0.5, 21.0, "vb", "g")

# Mh, the hold state's weak path (0.15/30 um, as long as a row is wide), stands upright in the free
# column right of the bias row's end, below the PMOS rows, in a well of its own on nb3 (its source's
# net) with a tie at each end (LU.a: no P+Activ in NWell over 20 um from a tie) joined by a Metal1
# strap: (instance, w, l, top end (drain), gate, bottom end (source, well))
MH = ("XMh", 0.15, 30.0, "ng10", "HOLD_N", "nb3")

# The MIMs lie over the rows, in two columns with a gap between them (MIM_GAP): (instance, side in um,
# top-plate net, bottom-plate net, column, row). Column 0 is right-aligned to the gap, column 1
# left-aligned; row 1 is the upper one, so Cbat lies over the M10 row. Each plate is brought into the
# gap (bottom plate: a Metal5 tab; top plate: a TopMetal1 tab, TopVia1, a Metal5 island) and down a
# Metal4 drop to its net's track in the nearest channel. Under every bottom plate that is not VSS lies
# a Metal4 shield on VSS (shield_strips), so that the plates (v1, cfb, OUT) couple into no track below;
# column 1 reaches over the trunks, where no shield can lie: Cp1's bottom plate is VSS, and Cb's is OUT
# (20 pF and more). Cb sits there rather than over the mirror (doc/failures.md 48).
MIMS = [("XCfly", 36.5, "cft", "cfb", 0, 0), ("XCp1", 14.5, "v1", "VSS", 1, 0),
        ("XCbat", 36.5, "ng10", "v1", 0, 1), ("XCb", 25.5, "g", "OUT", 1, 1)]
MIM_GAP = 10.5     # room for eight drops 0.9 um apart, four from each column

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "RST_N", "TRK", "HOLD_N"]
PROBED = ["nb3", "nb3g", "ng10", "v1", "vb", "g"]   # inner nets the benches read, labelled as text


# The loop's high-impedance nets: their tracks and trunks get a quiet net (a rail first) on each side,
# since coupling between them (v1 to vb above all: M8's gate to its drain) costs phase margin. The
# logic lines that swing rail to rail at every conversion (TRK, trkb, RST_N) go to the other end of the
# channel, behind a rail: coupled into nb3, vq or cft they kick VREF at each TRK edge.
SENSITIVE = ["v1", "vb", "g", "ng10", "nb3g", "cft", "cfb", "nb3", "nf1", "nf2", "vq"]
AGGRESSOR = ["TRK", "trkb", "RST_N", "HOLD_N"]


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
            raise RuntimeError("sar_refbuf.py: the kit's PCell library SG13_dev is not loaded "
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


def place_rows():
    """Pass 1: x positions in each row (the placement tables) and each row's terminals."""
    rows = []
    for kind, devs in ROWS:
        x = 0.0
        items = []
        wells = []          # (net, x_start, x_end); the VDD well starts left of the first device
        cur_well = ["VDD" if kind == "p" else None, -1.2]
        for dev in devs:
            if dev[0] == "well":            # a new NWell on another net starts here
                wells.append((cur_well[0], cur_well[1], x))   # x: 0.7 past the last device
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
        if kind == "p":
            wells.append((cur_well[0], cur_well[1], x - GAP + 0.6))
        hmax = max(it["w"] if it["kind"] in ("nmos", "pmos") else 1.0 for it in items)
        r = {"kind": kind, "items": items, "wells": wells, "h": hmax, "width": x, "up": [], "down": []}
        # terminals: (net, x, y) with y relative to the row's bottom; drains and sources go up to the
        # channel above, gates down to the channel below
        for it in items:
            x0, w, l_ = it["x"], it["w"], it["l"]
            if it["kind"] in ("nmos", "pmos"):
                r["up"].append((it["d"], x0 + 0.15, w - PAD / 2))
                r["up"].append((it["s"], x0 + l_ + 0.53, w - PAD / 2))
                r["down"].append((it["g"], x0 + 0.34 + l_ / 2, GATE_Y))
            elif it["kind"] == "ptap":
                r["up"].append((it["d"], x0 + 0.39, 0.39))
            elif it["kind"] == "ntap":
                r["up"].append((it["d"], x0 + 0.5, 0.5))
        rows.append(r)
    return rows


def first_use(terms):
    seen = []
    for t in terms:
        if t[0] not in seen:
            seen.append(t[0])
    return seen


def stack_channels(rows, extras):
    """Pass 2: the y of every channel half and row. Channel i lies below row i (the last one above the
    top row); its lower half takes the terminals of row i - 1, its upper half the gates of row i, and
    either half the extra terminals given to it (Rb's heads, the MIM drops)."""
    y = 0.0
    chans = []
    for i in range(len(rows) + 1):
        lo = first_use(rows[i - 1]["up"]) if i > 0 else []
        hi = first_use(rows[i]["down"]) if i < len(rows) else []
        for net, *_ in extras.get((i, "lo"), []):
            if net not in lo:
                lo.append(net)
        for net, *_ in extras.get((i, "hi"), []):
            if net not in hi:
                hi.append(net)
        ch = {"lo": interleave(lo), "hi": interleave(hi), "y_lo": y + 0.6}
        y = ch["y_lo"] + len(ch["lo"]) * TRACK + 0.4
        ch["y_hi"] = y
        y += len(ch["hi"]) * TRACK + 0.6
        ch["mid"] = (ch["y_lo"] + y) / 2
        chans.append(ch)
        if i < len(rows):
            rows[i]["y"] = y + 0.8          # gate contact pads reach 0.57 below the row
            y = rows[i]["y"] + rows[i]["h"] + 0.5
    return chans, y


def track_y(ch, half, net):
    return ch["y_" + half] + ch[half].index(net) * TRACK + TRACK / 2


def nearest_channel(chans, y):
    return min(range(len(chans)), key=lambda i: abs(chans[i]["mid"] - y))


def half_for(ch, net):
    return "hi" if net in ch["hi"] or net not in ch["lo"] else "lo"


def shield_strips(x, side, x_t0):
    """The Metal4 shield under a MIM as strips at most 20 um wide, 0.6 um apart (Slt.c.M4: no Metal4
    over 30 um wide without slits), from 0.9 um left of the MIM to 0.9 um right of it or 1.5 um short
    of the first trunk."""
    x0, x1 = x - 0.9, min(x + side + 0.9, x_t0 - 1.5)
    n = max(1, int((x1 - x0 + 0.6) // 20.6) + (1 if (x1 - x0 + 0.6) % 20.6 > 1e-9 else 0))
    w = (x1 - x0 - 0.6 * (n - 1)) / n
    return [(x0 + k * (w + 0.6), x0 + k * (w + 0.6) + w) for k in range(n)]


def mim_bottom(name):
    return [m for m in MIMS if m[0] == name][0][3]


def mim_plan(x_gap, y_top):
    """The MIMs' places and their plates' landing points in the gap: {name: (x_left, y_bottom, side,
    [(net, x_slot, y_landing, plate)])}. Column 0 ends at x_gap, column 1 starts MIM_GAP further right;
    each MIM has a slot for its top plate (nearest its side) and one for its bottom plate."""
    plan = {}
    rows_of = {0: [m for m in MIMS if m[5] == 0], 1: [m for m in MIMS if m[5] == 1]}
    upper_bottom = y_top - max(m[1] for m in rows_of[1])
    lower_top = upper_bottom - 4.4          # TopMetal1 0.8 past each MIM, 1.64 apart (TM1.b); MIM.b
    for name, side, tnet, bnet, col, row in MIMS:
        yb = (y_top - side) if row == 1 else (lower_top - side)
        x = x_gap - side if col == 0 else x_gap + MIM_GAP
        edge = x_gap if col == 0 else x_gap + MIM_GAP          # the MIM's side towards the gap
        sgn = 1 if col == 0 else -1
        k_top, k_bot = (0, 2) if row == 1 else (1, 3)
        slot_top = edge + sgn * (1.8 + 0.9 * k_top)
        slot_bot = edge + sgn * (1.8 + 0.9 * k_bot)
        plan[name] = (x, yb, side, [(tnet, slot_top, yb + side + 0.8 - 0.82, "top"),
                                    (bnet, slot_bot, yb + 1.0, "bottom")])
    return plan


def mh_plan(rows, x_rows):
    """Mh upright: the PCell turned 90 degrees (its channel runs up), its right Activ edge at x; a tie
    (ntap1, 1 x 1 um) below and above it, 1.1 um to its left (pSD of the PCell reaches 0.23 past its
    Activ); the Metal1 strap joins both ties and the bottom contact (nb3). Terminals for the channels:
    the bottom tie (nb3), the gate's contact on a poly stub to the right (HOLD_N) and the top contact
    (ng10) on a Metal1 bar to the right."""
    _, w, l_, top_net, gate_net, bot_net = MH
    x = x_rows - 2.2
    y0 = rows[0]["y"] + rows[0]["h"] + 3.0          # the bottom tie, 3 um above the bias row
    yd = y0 + 1.6                                   # the device's Activ
    y_top_tie = yd + l_ + 0.74 + 0.6
    ym = yd + 0.37 + l_ / 2                         # the gate contact, mid-channel
    y_dc = yd + l_ + 0.59                           # the top contact's centre
    return {"x": x, "y0": y0, "yd": yd, "y_top_tie": y_top_tie, "ym": ym, "y_dc": y_dc, "l": l_,
            "w": w, "terms": {"mh_bot": (bot_net, x - 1.6, y0 + 0.5),
                              "mh_gate": (gate_net, x + 0.75, ym),
                              "mh_top": (top_net, x + 1.6, y_dc)}}


def draw_mh(d, mh):
    x, y0, yd, l_ = mh["x"], mh["y0"], mh["yd"], mh["l"]
    d.pcell("pmos", {"w": um(mh["w"]), "l": um(l_), "ng": "1"}, x, yd, rot=1)
    for yt in (y0, mh["y_top_tie"]):
        d.pcell("ntap1", {"w": "1u", "l": "1u"}, x - 2.1, yt)
    d.box("NWell", x - 2.6, y0 - 0.5, x + 0.5, mh["y_top_tie"] + 1.5)
    # the strap (Metal1) from tie to tie, and the bottom contact onto it
    d.box("Metal1", x - 1.75, y0 + 0.2, x - 1.45, mh["y_top_tie"] + 0.8)
    d.box("Metal1", x - 1.75, yd + 0.15 - PAD / 2, x - 0.02, yd + 0.15 + PAD / 2)
    # the gate: a poly stub right of the channel, its contact and landing pad
    d.box("GatPoly", x + 0.05, mh["ym"] - 0.15, x + 1.0, mh["ym"] + 0.15)
    d.box("Cont", x + 0.67, mh["ym"] - 0.08, x + 0.83, mh["ym"] + 0.08)
    d.box("Metal1", x + 0.75 - PAD / 2, mh["ym"] - PAD / 2, x + 0.75 + PAD / 2, mh["ym"] + PAD / 2)
    # the top contact: a Metal1 bar to the right
    d.box("Metal1", x - 0.28, mh["y_dc"] - PAD / 2, x + 1.6 + PAD / 2, mh["y_dc"] + PAD / 2)


def build(png=None):
    d = Drawer()
    rows = place_rows()
    x_rows = max(r["width"] for r in rows)
    x_rb = x_rows + 1.5                     # Rb's body (0.5 um wide), clear of the wells and taps
    x_gap = 1.0 + 0.8 + max(m[1] for m in MIMS if m[4] == 0)
    x_t0 = x_rb + 0.5 + 1.2                 # the first trunk right of the rows

    # ---- pass 2: channels, twice: first to find where the extra terminals go, then with them ----
    chans, height = stack_channels(rows, {})
    foot_y = rows[2]["y"] - 0.28
    head_y = rows[2]["y"] + RB[2] + 0.28
    extras = {}

    def add_extra(y, net, x, kind, y_src):
        ci = nearest_channel(chans, y)
        key = (ci, half_for(chans[ci], net))
        extras.setdefault(key, []).append((net, x, kind, y_src))

    add_extra(foot_y, RB[3], x_rb + 0.25, "m2", "foot")
    add_extra(head_y, RB[4], x_rb + 0.25, "m2", "head")
    mh = mh_plan(rows, x_rows)
    for key, (net, x, y) in mh["terms"].items():
        add_extra(y, net, x, "m2", key)
    plan = mim_plan(x_gap, height - 1.0)
    for name, (x, yb, side, lands) in plan.items():
        for net, xs, yl, plate in lands:
            add_extra(yl, net, xs, "m4", name + ":" + plate)
        if mim_bottom(name) != "VSS":       # each shield strip's tie: a VSS track under its middle
            for sx0, sx1 in shield_strips(x, side, x_t0):
                add_extra(yb + side / 2, "VSS", sx0 + 0.3, "tie", None)
    chans, height = stack_channels(rows, extras)
    plan = mim_plan(x_gap, height - 1.0)
    for i, r in enumerate(rows):
        print(f"row {i}: x 0-{r['width']:.1f}, y {r['y']:.1f}-{r['y'] + r['h']:.1f} um; channel below "
              f"{chans[i]['y_lo']:.1f}-{chans[i]['y_hi'] + len(chans[i]['hi']) * TRACK:.1f}")
    for name, (x, yb, side, lands) in plan.items():
        print(f"{name}: x {x:.1f}-{x + side:.1f}, y {yb:.1f}-{yb + side:.1f} um")
    land_y = {name + ":" + plate: yl for name, (x, yb, side, lands) in plan.items()
              for net, xs, yl, plate in lands}
    land_y["foot"] = rows[2]["y"] - 0.28
    land_y["head"] = rows[2]["y"] + RB[2] + 0.28
    mh = mh_plan(rows, x_rows)
    land_y.update({key: y for key, (net, x, y) in mh["terms"].items()})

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
        for net, x0w, x1w in r["wells"]:
            d.box("NWell", x0w, y0 - 1.0, x1w, y0 + r["h"] + 0.35)
    draw_mh(d, mh)
    # Rb upright: the PCell's body runs from its origin up l um, Metal1 heads 0.13-0.43 um past each end
    d.pcell("rppd", {"w": um(RB[1]), "l": um(RB[2]), "b": "0"}, x_rb, rows[2]["y"])

    # ---- pass 4: verticals and tracks ----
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
    for (ci, half), lst in extras.items():
        for net, x, kind, src in lst:
            ty = track_y(chans[ci], half, net)
            ys = land_y.get(src)
            if kind == "tie":       # a shield's tie: Via3 from the VSS track up to the shield
                d.via("Via3", "Metal3", "Metal4", x, ty)
            elif kind == "m2":      # Rb's head or an Mh terminal: Via1 on its Metal1, Metal2 to the track
                d.via("Via1", "Metal1", "Metal2", x, ys, whi=WM2)
                d.box("Metal2", x - WM2 / 2, min(ys, ty) - PAD / 2, x + WM2 / 2, max(ys, ty) + PAD / 2)
                d.via("Via2", "Metal2", "Metal3", x, ty, wlo=WM2)
            else:                   # a MIM plate: Via4 under its landing, Metal4 drop to the track
                d.via("Via4", "Metal4", "Metal5", x, ys)
                top = max(ys, ty, min(ys, ty) + 0.4)   # at least 0.4 um long (M4.d: 0.144 um2)
                d.box("Metal4", x - WM4 / 2, min(ys, ty) - PAD / 2, x + WM4 / 2, top + PAD / 2)
                d.via("Via3", "Metal3", "Metal4", x, ty)
            spans.setdefault((ci, half, net), []).append(x)

    # ---- pass 5: the MIMs over the rows, their plates brought into the gap ----
    for name, (x, yb, side, lands) in plan.items():
        d.pcell("cmim", {"w": um(side), "l": um(side)}, x, yb)
        # TopMetal1 widened to 0.8 um past the MIM (MIM.e: no TopMetal1 edge within 0.6 um of the MIM
        # outside it); tabs run along its top edge (top plate) or near its bottom (bottom plate)
        d.box("TopMetal1", x - 0.8, yb - 0.8, x + side + 0.8, yb + side + 0.8)
        for net, xs, yl, plate in lands:
            edge = x + side + 0.8 if xs > x else x - 0.8
            if plate == "top":      # TopMetal1 tab, TopVia1 onto a Metal5 island (2 um from the plate)
                d.box("TopMetal1", edge, yl - 0.82, xs + (0.63 if xs > x else -0.63), yl + 0.82)
                d.box("TopVia1", xs - 0.21, yl - 0.21, xs + 0.21, yl + 0.21)
                d.box("Metal5", xs - 0.35, yl - 0.35, xs + 0.35, yl + 0.35)
            else:                   # Metal5 tab from the bottom plate's margin
                e5 = x + side + 0.6 if xs > x else x - 0.6
                d.box("Metal5", e5, yl - 0.25, xs + (0.25 if xs > x else -0.25), yl + 0.25)

    # ---- the Metal4 shields on VSS under the bottom plates that are not VSS, clear of the gap's drops
    # and of the trunks; each tied by a Via3 to a VSS track below its middle (the "tie" extras) ----
    for name, (x, yb, side, lands) in plan.items():
        if mim_bottom(name) == "VSS":
            continue
        for sx0, sx1 in shield_strips(x, side, x_t0):
            d.box("Metal4", sx0, yb - 0.9, sx1, yb + side + 0.9)

    # ---- pass 6: trunks: every net on more than one track, and the ports and probes ----
    count = {}
    for (_, _, net) in spans:
        count[net] = count.get(net, 0) + 1
    # The logic lines' trunks stand left of the rows, clear of every MIM plate (checked below); the
    # others right of Rb, in the interleaved order
    nets = [net for net in sorted(count) if count[net] > 1 or net in PORTS or net in PROBED]
    left = [net for net in AGGRESSOR if net in nets]
    right = interleave([net for net in nets if net not in left])
    trunk_nets = left + right
    trunk_x = {net: -1.0 - k * TRUNK for k, net in enumerate(left)}
    trunk_x.update({net: x_t0 + k * TRUNK for k, net in enumerate(right)})
    trunk_y = {net: [] for net in trunk_nets}
    for net in AGGRESSOR:
        for name, (x, yb, side, lands) in plan.items():
            if net in trunk_x and mim_bottom(name) != "VSS" and x - 1.0 < trunk_x[net] < x + side + 1.0:
                raise RuntimeError(f"sar_refbuf.py: the {net} trunk lies under {name}'s bottom plate")
    for (ci, half, net), xs in spans.items():
        ty = track_y(chans[ci], half, net)
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            d.via("Via3", "Metal3", "Metal4", trunk_x[net], ty)
            trunk_y[net].append(ty)
        d.box("Metal3", min(xs) - PAD / 2, ty - WM3 / 2, max(xs) + PAD / 2, ty + WM3 / 2)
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
        view.save_image(png, 640, 720)
        print(f"sar_refbuf.py: wrote {png}")
    return d


build(png=globals().get("png"))
