"""The drawn reference buffer in the reference document's terms, at each locked corner.

Reference: Z. Yan et al., "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM
Frequency Compensation", IEEE TCAS-II, 2015, Sections II-B to III-C (equations in sizing/loop.py).

What is read and what is run:
  - the device list of circuits/sar_refbuf.sp (each element's nodes, model, W, L);
  - an ngspice .op of that buffer in its follower bench (sar_bias, the buffer with INN on OUT,
    the reference string and 20 pF on VREF, VREF_IN = 0.8 V through 100 ohm, RST_N high, TRK low),
    written and run here under build/sizing/op/<corner>/: gm, gmb, gds and the gate, drain and
    junction capacitances of every MOS, the string's current, and the values of test copies of the
    buffer's rppd and cap_cmim elements at that corner (a copy of Rb carrying 1 uA, each MIM copy
    driven at 1 MHz);
  - where make size gives it (sizing/wiring.py), the drawn core's wiring capacitance on each node,
    added to that node's capacitance (node_cap): the schematic has no wiring since the core is drawn.
From them, by the device roles of the circuit's header (M1/M2 input pair, M3/M4 folding sources,
M5/M6 cascodes, M7/M8 folding mirror, M9 output NMOS, M10 output PMOS, Rb, Cb, Cbat), it forms:
  Gm1 = gm(M2)                     input pair, the side that feeds v1 (through M6)
  Gmb = gm(M8)                     the multiplier's mirror
  GmL = gm(M9) + gm(M10) Cbat/(Cbat + C_ng10)    class AB: M10's gate follows v1 through Cbat
  go1 = gds(M8) + gds(M6) (gds(M4) + gds(M2)) / (gm(M6) + gmb(M6))
  goL = gds(M9) + gds(M10) + I_string / V_OUT
  Cp1 = every capacitance on v1 to an AC ground, Cbat in series with the rest of ng10
  Cpb = every capacitance on vb (M8's gate, M7's and M5's drains)
  the folding nodes nf1/nf2 (gm and gds of M5/M6 and of what hangs on them, their capacitance)
and evaluates (2), (3), (4), (10), (11), (13)/(14) and the 20 pF decay rate of the closed loop.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sizing import kit, loop

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AC_GROUND = {"VDD", "VSS", "0"}
MOS_PARAMS = ["ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "cjs", "vth",
              "vdss"]
SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "g": 1e9,
          "meg": 1e6}


class DrawnError(RuntimeError):
    """The netlist lacks a role, or the .op did not give what the evaluation needs."""


def value(text: str) -> float:
    """A SPICE number with its scale suffix (2u, 0.68p, 25k, 1meg)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpfg])?[a-z]*", text.lower())
    if not m:
        raise DrawnError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def joined_lines(path) -> list:
    """A SPICE file's lines with continuations joined and comments ('*' lines, '$' tails) dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s.strip() and not s.lstrip().startswith("*"):
            lines.append(s.strip())
    return lines


def read_netlist(path, subckt: str = "sar_refbuf") -> dict:
    """Elements of one subcircuit: {name: {"nodes": [...], "model": str, "params": {...}}}."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"netlist not found: {path}")
    lines = joined_lines(path)
    out, inside, ports = {}, False, []
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt" and tok[1] == subckt:
            inside, ports = True, tok[2:]
            continue
        if not inside:
            continue
        if tok[0].lower() == ".ends":
            break
        params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", s)}
        words = [t for t in tok if "=" not in t]
        name = words[0]
        if name[0] in "Xx":
            out[name] = {"nodes": words[1:-1], "model": words[-1], "params": params}
        elif name[0] in "Cc":
            out[name] = {"nodes": words[1:3], "model": "C", "params": {"c": words[3]}}
        elif name[0] in "Rr":
            out[name] = {"nodes": words[1:3], "model": "R", "params": {"r": words[3]}}
    if not inside:
        raise DrawnError(f"{path}: no .subckt {subckt}")
    if not out:
        raise DrawnError(f"{path}: .subckt {subckt} has no elements")
    return {"ports": ports, "elements": out}


def role(name: str) -> str:
    """XM8_3 -> M8, XMb3_2 -> Mb3, XCbat -> Cbat (the circuit's naming: role, then _finger)."""
    base = name[1:] if name[0] in "Xx" else name
    return base.split("_")[0]


def mos(elements: dict) -> dict:
    return {n: e for n, e in elements.items() if e["model"] in MOS_MODELS}


# The follower bench's node for each port of the buffer (TRK low: the conversion phase, Cfly across
# Cbat; HOLD_N low: the clockless state that buf_loop's AC runs also linearise, M10's gate held by the
# hold path Mh at its replica's, within a few mV of its refreshed value).
PORT_NODES = {"VDD": "vddb", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out", "IBIAS": "ibias",
              "RST_N": "rst", "TRK": "trk", "HOLD_N": "hold_n"}


def op_deck(net_files: dict, corner: str, elements: dict, ports=None) -> str:
    """The follower bench at one corner, printing every MOS's operating point."""
    c = kit.CORNERS[corner]
    models = kit.ngspice_dir() / "models"
    L = [f"* .op of the drawn buffer at {corner} (written by sizing/drawn.py)",
         f".lib {models}/cornerMOSlv.lib {c['lib']}",
         f".lib {models}/cornerRES.lib {c['res']}",
         f".lib {models}/cornerCAP.lib {c['cap']}",
         f".temp {c['temp']}",
         f".param vdd={c['vdd']}",
         ".option gmin=1e-15"]
    for f in net_files.values():
        L.append(f".include {Path(f).resolve()}")
    L += ["Vdd vdd 0 {vdd}",
          "Xbias vdd 0 ibias idet icmp sar_bias",
          "XMBc icmp icmp 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",  # ICMP's load as in the top
          "Vref nref 0 0.8",
          "Rref nref inp 100",
          "Vrst rst 0 {vdd}",
          "Vtrk trk 0 0",
          "Vhold hold_n 0 0",
          "Vddb vdd vddb 0",
          _instance(ports),
          "Vstr out outs 0",
          "Xstr 0 outs vcm vcmt sar_refstring",
          "Cref out 0 20p",
          "* test copies of the buffer's passives at this corner"]
    tests = []
    for n, e in elements.items():
        if e["model"] == "rppd":
            p = e["params"]
            L.append(f"X{n}_t t{n} 0 0 rppd w={p['w']} l={p['l']} b={p.get('b', '0')}")
            L.append(f"I{n}_t 0 t{n} 1u")
            tests.append(("r", n))
        elif e["model"] == "cap_cmim":
            p = e["params"]
            L.append(f"X{n}_t t{n} 0 cap_cmim w={p['w']} l={p['l']}")
            L.append(f"V{n}_t t{n} 0 dc 0 ac 1")
            tests.append(("c", n))
    L += [".control", "op"]
    for n, e in mos(elements).items():
        dev = f"@n.xbuf.{n.lower()}.n{e['model']}"
        for p in MOS_PARAMS:
            L.append(f"print {dev}[{p}]")
    nodes = sorted({x for e in elements.values() for x in e["nodes"]} - AC_GROUND)
    for x in nodes:
        L.append(f"print v(xbuf.{x.lower()})" if x not in PORT_NODES else f"print v({_port(x)})")
    L.append("print i(vstr) v(out) i(vddb)")
    for kind, n in tests:
        if kind == "r":
            L.append(f"print v(t{n})")
    L.append("ac lin 1 1meg 1meg")
    for kind, n in tests:
        if kind == "c":
            L.append(f"print imag(i(v{n}_t))")
    L += ["echo drawn_op_done = 1", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _instance(ports) -> str:
    ports = ports or ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "RST_N", "TRK"]
    unknown = [p for p in ports if p not in PORT_NODES]
    if unknown:
        raise DrawnError(f"sar_refbuf has ports the follower bench does not know: {unknown}")
    return "Xbuf " + " ".join(PORT_NODES[p] for p in ports) + " sar_refbuf"


def _port(x: str) -> str:
    return PORT_NODES[x]


def run_op(corner: str, out_dir, net_files: dict, elements: dict, ports=None) -> dict:
    folder = Path(out_dir) / "op" / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "op.sp"
    deck.write_text(op_deck(net_files, corner, elements, ports))
    shutil.copy(kit.ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (folder / "op.log").write_text(log)
    if proc.returncode != 0 or "drawn_op_done = 1" not in log:
        tail = "\n".join(log.splitlines()[-12:])
        raise DrawnError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    return parse_prints(log)


def parse_prints(log: str) -> dict:
    """'name = number' lines of ngspice's print, keyed by the printed name in lower case."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise DrawnError(f"unparsed value in: {line!r}") from None
    return out


class Point:
    """The operating point of the buffer at one corner, by device and node."""

    def __init__(self, net: dict, prints: dict, corner: str, wiring=None):
        self.net, self.p, self.corner = net, prints, corner
        self.el = net["elements"]
        # the drawn core's wiring per node (sizing/wiring.py read), added by node_cap; None: the
        # schematic alone
        self.wiring = wiring or {}

    def dev(self, name: str, par: str) -> float:
        e = self.el[name]
        key = f"@n.xbuf.{name.lower()}.n{e['model']}[{par}]"
        if key not in self.p:
            raise DrawnError(f"{self.corner}: .op gave no {key}")
        return self.p[key]

    def group(self, r: str) -> list:
        names = [n for n, e in self.el.items() if role(n) == r]
        if not names:
            raise DrawnError(f"circuits/sar_refbuf.sp has no device of role {r}")
        return names

    def sum(self, r: str, par: str) -> float:
        return sum(abs(self.dev(n, par)) for n in self.group(r) if n in mos(self.el))

    def passive(self, r: str) -> float:
        n = self.group(r)[0]
        e = self.el[n]
        if e["model"] == "rppd":
            return self.p[f"v(t{n.lower()})"] / 1e-6
        if e["model"] == "cap_cmim":
            return abs(self.p[f"imag(i(v{n.lower()}_t))"]) / (2 * math.pi * 1e6)
        raise DrawnError(f"{n} is not a kit passive")

    def cap_value(self, name: str) -> float:
        e = self.el[name]
        if e["model"] == "C":
            return value(e["params"]["c"])
        if e["model"] == "cap_cmim":
            key = f"imag(i(v{name.lower()}_t))"
            if key not in self.p:
                raise DrawnError(f"{self.corner}: .op gave no {key}")
            return abs(self.p[key]) / (2 * math.pi * 1e6)
        raise DrawnError(f"{name} is not a capacitor")

    def optional_sum(self, r: str, par: str) -> float:
        """sum() for a role the circuit may not have (the hold path's Mh): 0 without it."""
        if not any(role(n) == r for n in self.el):
            return 0.0
        return self.sum(r, par)

    def node_cap(self, node: str, skip=(), series_through=None) -> float:
        """Capacitance from node to AC ground: MOS gates, drains and sources on it, capacitors to
        VDD/VSS; a capacitor to another inner node counts in series with that node's own
        capacitance (Cbat), except those named in skip (the compensation capacitor Cb); and the
        node's drawn wiring where the Point carries it (summed as to AC ground)."""
        total = self.wiring[node]["total"] if node in self.wiring else 0.0
        for n, e in self.el.items():
            if n in skip or node not in e["nodes"]:
                continue
            if e["model"] in MOS_MODELS:
                d, g, s, _b = e["nodes"]
                if g == node:
                    total += sum(abs(self.dev(n, k)) for k in ("cgg", "cgsol", "cgdol"))
                if d == node and d != g:
                    total += abs(self.dev(n, "cjd")) + abs(self.dev(n, "cgdol")) + \
                        abs(self.dev(n, "cdd"))
                if s == node and s != g:
                    total += abs(self.dev(n, "cjs")) + abs(self.dev(n, "cgsol"))
            elif e["model"] in ("C", "cap_cmim"):
                other = e["nodes"][1] if e["nodes"][0] == node else e["nodes"][0]
                c = self.cap_value(n)
                if other in AC_GROUND:
                    total += c
                elif series_through is not False:
                    rest = self.node_cap(other, skip=tuple(skip) + (n,), series_through=False)
                    total += c * rest / (c + rest)
        return total


def figures(pt: Point) -> dict:
    """The reference document's quantities for the drawn buffer at one corner."""
    gm1 = pt.sum("M2", "gm")
    gmb = pt.sum("M8", "gm")
    rb = pt.passive("Rb")
    cb = pt.passive("Cb")
    cbat = pt.passive("Cbat")
    if any(role(n) == "Cfly" for n in pt.el):
        # the refresh's flying capacitor sits across Cbat while TRK is low, the .op's state
        cbat += pt.passive("Cfly")
    cb_name = pt.group("Cb")[0]
    cng10 = pt.node_cap("ng10", skip=(pt.group("Cbat")[0],))
    share = cbat / (cbat + cng10)
    gm9, gm10 = pt.sum("M9", "gm"), pt.sum("M10", "gm")
    gml = gm9 + gm10 * share
    go1 = pt.sum("M8", "gds") + pt.sum("M6", "gds") * (pt.sum("M4", "gds") + pt.sum("M2", "gds")) \
        / (pt.sum("M6", "gm") + pt.sum("M6", "gmb"))
    i_str = abs(pt.p.get("i(vstr)", float("nan")))
    v_out = pt.p.get("v(out)", float("nan"))
    if not (i_str > 0 and v_out > 0):
        raise DrawnError(f"{pt.corner}: no string current or VREF in the .op")
    gol = pt.sum("M9", "gds") + pt.sum("M10", "gds") + i_str / v_out
    cp1 = pt.node_cap("v1", skip=(cb_name,))
    cpb = pt.node_cap("vb", skip=(cb_name,))
    g = gmb * rb
    p = {"gm1": gm1, "gmb": gmb, "gml": gml, "rb": rb, "cb": cb, "cpb": cpb, "cp1": cp1,
         "go1": go1, "gol": gol}
    a1 = gm1 / go1
    wmu20 = loop.w_mu(gml, g, cb, 20e-12, cp1)
    gbw = loop.gbw(gm1, g, cb)
    out = dict(p, corner=pt.corner, gmbrb=g, a1=a1, cbat=cbat, cng10=cng10, gm9=gm9, gm10=gm10,
               gbw_hz=gbw / (2 * math.pi), wp2_hz=loop.w_p2(gmb, cb) / (2 * math.pi),
               wp3_hz=loop.w_p3(rb, cpb) / (2 * math.pi), wz_hz=loop.w_z(gmb, g, cb) / (2 * math.pi),
               wmu20_hz=wmu20 / (2 * math.pi), wmu20_over_gbw=wmu20 / gbw,
               pm_lfl_20p=loop.pm_lfl(wmu20, loop.w_p2(gmb, cb), loop.w_p3(rb, cpb)),
               cl_min_45=loop.cl_min(45.0, g, gml, rb, cb, cpb, cp1),
               cl_pm_min=loop.cl_pm_min(gml, g, cb, go1),
               pm_min_deg=loop.pm_overall_min(go1, g, cb, gm1, cp1),
               dr11_ratio=loop.dr11_ratio(a1, cp1, g, cb),
               lg={cl: loop.loop_gain_mid(g, gml, cb, go1, cl) for cl in (20e-12, 100e-12, 1e-9,
                                                                          10e-9)},
               bw10n_hz=loop.bw_identity(a1, gml, cp1, g, cb, 10e-9)["bw_hz"],
               bw10n_factors=loop.bw_identity(a1, gml, cp1, g, cb, 10e-9),
               sigma_20p=loop.decay_rate(p, 20e-12),
               i_buf=abs(pt.p.get("i(vddb)", float("nan"))),
               v={k[2:-1]: v for k, v in pt.p.items() if k.startswith("v(xbuf.")})
    out["pm_curve_paper"] = [loop.pm_at_load(p, cl) for cl in SWEEP_LOADS]
    out["nodal"] = nodal_params(pt, p, cbat, cng10, gm9, gm10)
    out["mirror"] = mirror_point(pt)
    out["ties"] = tie_poles(pt)
    out["pm_curve"] = [loop.pm_at_load_nodal(out["nodal"], cl) for cl in SWEEP_LOADS]
    return out


def nodal_params(pt: Point, p: dict, cbat: float, cng10: float, gm9: float, gm10: float) -> dict:
    """The figures of loop.loop_gain_nodal from the same .op: M7's own gm and its drain node's
    conductance (M7's gds and M5's cascoded output), the capacitances of g, of v1 without Cbat and
    of OUT (M9/M10 drains and M1's gates, which the follower ties to OUT), and MR's conductance with
    its reset switch's on ng10 (MR conducts only when ng10 rises above its replica, so it is small).
    cbat is Cbat with the refresh's Cfly beside it (TRK low)."""
    cb_name = pt.group("Cb")[0]
    cbat_name = pt.group("Cbat")[0]
    go_b = pt.sum("M7", "gds") + pt.sum("M5", "gds") * (pt.sum("M3", "gds") + pt.sum("M1", "gds")) \
        / (pt.sum("M5", "gm") + pt.sum("M5", "gmb"))
    # MR, its reset switch and the hold path's weak device Mh (on in the clockless state of the .op)
    g_r = pt.sum("MR", "gm") + pt.sum("MR", "gds") + pt.sum("Msw", "gds") + pt.optional_sum("Mh", "gds")
    cout = pt.node_cap("OUT", skip=(cb_name,)) + sum(
        abs(pt.dev(n, k)) for n in pt.group("M1") for k in ("cgg", "cgsol", "cgdol"))
    casc = {"gm5c": pt.sum("M5", "gm") + pt.sum("M5", "gmb"),
            "g_nf1": pt.sum("M1", "gds") + pt.sum("M3", "gds"), "c_nf1": pt.node_cap("nf1"),
            "gm6c": pt.sum("M6", "gm") + pt.sum("M6", "gmb"),
            "g_nf2": pt.sum("M2", "gds") + pt.sum("M4", "gds"), "c_nf2": pt.node_cap("nf2")}
    q = dict(p, **casc, gm7=pt.sum("M7", "gm"), gm9=gm9, gm10=gm10, go_b=go_b, g_r=g_r,
             cg=pt.node_cap("g", skip=(cb_name,)),
             cp1n=pt.node_cap("v1", skip=(cb_name, cbat_name)),
             cbat=cbat, cng=cng10, cout=cout)
    return {k: q[k] for k in loop.NODAL_KEYS}


def tie_poles(pt: Point) -> dict:
    """For each net whose wiring counts on a loop node through an on switch (sizing/wiring.py
    TRK_LOW_TIES): the switches' conductance at the .op (gds of every MOS between the two nets) and
    the pole of that wiring behind it, rad/s. Empty without wiring."""
    out = {}
    for node, r in pt.wiring.items():
        for net, c in r.get("tied", {}).items():
            g = sum(abs(pt.dev(n, "gds")) for n, e in mos(pt.el).items()
                    if {e["nodes"][0], e["nodes"][2]} == {node, net})
            if g <= 0:
                raise DrawnError(f"{pt.corner}: no switch between {node} and {net} in the circuit")
            out[net] = {"node": node, "g_sw": g, "c": c, "w_pole": g / c if c > 0 else float("inf")}
    return out


def mirror_point(pt: Point) -> dict:
    """What the Gmb search (sizing/gmb.py) scales: M7/M8's geometry and operating point, their gate
    capacitance on g and vb and their gds, and the currents of the branch that feeds them (M3/M4, the
    tail, IBIAS's unit in Mb1)."""
    def geom(r):
        names = pt.group(r)
        w = sum(value(pt.el[n]["params"]["w"]) for n in names)
        ls = {value(pt.el[n]["params"]["l"]) for n in names}
        if len(ls) != 1:
            raise DrawnError(f"{r}'s fingers differ in length: {sorted(ls)}")
        return w, ls.pop(), len(names)
    w8, l8, n8 = geom("M8")
    w7, l7, n7 = geom("M7")
    w5, l5, _ = geom("M5")
    w6, l6, _ = geom("M6")
    gate = ("cgg", "cgsol", "cgdol")
    return {"w8_um": w8 * 1e6, "l8_um": l8 * 1e6, "n8": n8, "w7_um": w7 * 1e6, "l7_um": l7 * 1e6,
            "n7": n7, "i7": pt.sum("M7", "ids"), "i8": pt.sum("M8", "ids"),
            "gm7": pt.sum("M7", "gm"), "gm8": pt.sum("M8", "gm"),
            "gds7": pt.sum("M7", "gds"), "gds8": pt.sum("M8", "gds"),
            "gm5c": pt.sum("M5", "gm") + pt.sum("M5", "gmb"),
            "gm6c": pt.sum("M6", "gm") + pt.sum("M6", "gmb"),
            "cgate8": sum(abs(pt.dev(n, k)) for n in pt.group("M8") for k in gate),
            "cgate7": sum(abs(pt.dev(n, k)) for n in pt.group("M7") for k in gate),
            "i3": pt.sum("M3", "ids"), "i4": pt.sum("M4", "ids"), "n3": len(pt.group("M3")),
            "i_tail": pt.sum("Mb8", "ids"), "i_unit": pt.sum("Mb1", "ids"),
            "mb4_units": len(pt.group("Mb2")),
            "w5_um": w5 * 1e6, "l5_um": l5 * 1e6, "w6_um": w6 * 1e6, "l6_um": l6 * 1e6,
            "i5": pt.sum("M5", "ids"), "i6": pt.sum("M6", "ids"),
            **{f"gds{i}": pt.sum(f"M{i}", "gds") for i in range(1, 7)}}


# Loads of the prediction curve and of the simulated sweep (make buf-sweep): 14 from 20 pF to 15 nF.
SWEEP_LOADS = [20e-12, 33e-12, 47e-12, 68e-12, 100e-12, 220e-12, 470e-12, 1e-9, 2.2e-9, 3.3e-9,
               4.7e-9, 6.8e-9, 10e-9, 15e-9]


def load_label(cl: float) -> str:
    """20e-12 -> '20p', 2.2e-9 -> '2.2n' (the bench parameter's spelling)."""
    for unit, scale in (("n", 1e-9), ("p", 1e-12)):
        if cl >= scale * 0.999:
            return f"{cl / scale:.3g}{unit}"
    raise ValueError(cl)


def evaluate(out_dir="build/sizing", circuits="circuits", wiring=None) -> dict:
    """figures() at each corner. With wiring (sizing/wiring.py read of the drawn core's extraction)
    the node capacitances carry the drawn wiring, and each corner's "schematic" entry keeps the
    nodal prediction without it for comparison."""
    files = {b: Path(circuits) / f"{b}.sp" for b in ("sar_bias", "sar_refbuf", "sar_refstring")}
    net = read_netlist(files["sar_refbuf"])
    res = {}
    for corner in kit.CORNERS:
        prints = run_op(corner, out_dir, files, net["elements"], net["ports"])
        res[corner] = figures(Point(net, prints, corner, wiring))
        if wiring:
            sch = figures(Point(net, prints, corner))
            res[corner]["schematic"] = {k: sch[k] for k in ("cp1", "cpb", "nodal", "pm_curve")}
    return {"netlist": net, "corners": res}
