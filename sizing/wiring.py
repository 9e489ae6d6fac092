"""The drawn core's wiring capacitance on the buffer's loop nodes, from the extraction of its layout.

make size extracts build/layout/sar_refbuf.gds itself, with signoff's own extraction (the one every
bench that holds the buffer simulates: Magic, capacitance only, nets named as in the schematic),
into a folder it empties first (build/sizing/extracted/), and reads the flat netlist written there:
  signoff extract signoff/sar_refbuf.toml sar_refbuf --out build/sizing/extracted/log
                                                      --to build/sizing/extracted
In that netlist the devices are the kit's subcircuits (X lines: MOS, rppd, cap_cmim, which the
schematic's .op already counts), and every plain capacitor (C lines) is wiring: a net to VSS, to VDD
or to another net. The wiring of a net, summed as to AC ground, is every C line that touches it, each
counted once at its full value; its parts to VSS, to VDD and to each other net are kept apart.

Nets tied to a loop node through a switch that is on in the state of make size's .op (TRK low: the
flying capacitor Cfly across Cbat) carry their wiring onto that node: cfb (Cfly's bottom plate,
through Ms4) onto v1, cft (its top plate, through Ms3n/Ms3p) onto ng10. Their switch resistance
(a few kohm) puts the pole of that wiring near 100 MHz, above the loop's crossover, so it counts as
on the node. A capacitor between two nets of the same group is then inside the group and drops out.
"""
import shutil
import subprocess
from pathlib import Path

from sizing import drawn
from sizing.drawn import DrawnError, value

# The loop nodes of the nodal model (sizing/loop.py) whose wiring make size adds, with the nets
# that TRK low ties to them through the refresh's switches (sizing/drawn.py figures: Cfly across Cbat).
LOOP_NODES = ("v1", "vb", "g", "ng10")
TRK_LOW_TIES = {"v1": ("cfb",), "ng10": ("cft",)}
SUPPLIES = {"VSS": "vss", "0": "vss", "VDD": "vdd"}


class WiringError(RuntimeError):
    """The extraction could not be made or read, or lacks a net that the prediction needs."""


def extract(layout="build/layout/sar_refbuf.gds", config="signoff/sar_refbuf.toml",
            out_dir="build/sizing/extracted", cell="sar_refbuf") -> Path:
    """Run signoff's extraction of the drawn core into out_dir (emptied first); the netlist's path.
    Fails when the layout is missing, the extraction exits non-zero or writes no netlist."""
    layout, out_dir = Path(layout), Path(out_dir)
    if not layout.is_file():
        raise WiringError(f"no drawn core at {layout} (run `make layout`): the wiring of the loop "
                          "nodes cannot be read, so make size cannot predict the drawn buffer")
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    cmd = ["signoff", "extract", str(config), cell, "--out", str(out_dir / "log"),
           "--to", str(out_dir)]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise WiringError(f"{' '.join(cmd)} could not run: {e}") from None
    (out_dir / "extract.log").write_text(proc.stdout + proc.stderr)
    net = out_dir / f"{cell}.spice"
    if proc.returncode != 0 or not net.is_file():
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-8:])
        raise WiringError(f"{' '.join(cmd)} failed (exit {proc.returncode}, "
                          f"{'no ' if not net.is_file() else ''}{net}):\n{tail}")
    return net


def _lines(path: Path, subckt: str) -> list:
    """The element lines of one .subckt, continuations joined, comments dropped."""
    lines = drawn.joined_lines(path)
    out, inside = [], False
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            inside = tok[1] == subckt
            if inside:
                out.append(tok)
            continue
        if inside and tok[0].lower() == ".ends":
            return out
        if inside:
            out.append(tok)
    if not out:
        raise WiringError(f"{path}: no .subckt {subckt}")
    return out


def read(path, nodes=LOOP_NODES, ties=None, subckt="sar_refbuf") -> dict:
    """Wiring capacitance of each node (F): {node: {"total", "vss", "vdd", "nets", "to": {net: F},
    "group": [nets], "own": F, "tied": {net: F}}}. total = vss + vdd + nets, summed as to AC ground.
    ties maps a node to nets joined with it (TRK_LOW_TIES); their wiring counts on the node.
    A node missing from the netlist, or one with no wiring at all, fails."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist not found: {path}")
    ties = TRK_LOW_TIES if ties is None else ties
    toks = _lines(path, subckt)
    seen, caps = set(toks[0][2:]), []
    for tok in toks[1:]:
        name = tok[0]
        words = [t for t in tok if "=" not in t]
        if name[0] in "Cc":
            if len(words) < 4:
                raise WiringError(f"{path}: capacitor line too short: {' '.join(tok)}")
            try:
                c = value(words[3])
            except DrawnError as e:
                raise WiringError(f"{path}: {e}") from None
            caps.append((words[1], words[2], c))
            seen.update(words[1:3])
        elif name[0] in "XxMmRr":
            seen.update(words[1:-1] if name[0] in "Xx" else words[1:3])
    out = {}
    for node in nodes:
        group = [node] + [n for n in ties.get(node, ()) if n in seen]
        if node not in seen:
            raise WiringError(f"{path}: net {node} is not in the extracted netlist (renamed or "
                              "not drawn?): its wiring cannot be read")
        r = {"vss": 0.0, "vdd": 0.0, "nets": 0.0, "to": {}, "group": group,
             "tied": {n: 0.0 for n in group[1:]}, "own": 0.0}
        for a, b, c in caps:
            ina, inb = a in group, b in group
            if ina == inb:              # not on the node, or inside its group
                continue
            mine, other = (a, b) if ina else (b, a)
            kind = SUPPLIES.get(other)
            if kind:
                r[kind] += c
            else:
                r["nets"] += c
            r["to"][other] = r["to"].get(other, 0.0) + c
            if mine == node:
                r["own"] += c
            else:
                r["tied"][mine] += c
        r["total"] = r["vss"] + r["vdd"] + r["nets"]
        if r["own"] <= 0:
            raise WiringError(f"{path}: net {node} carries no wiring capacitance: an extraction "
                              "without capacitance cannot stand in for the drawn core")
        out[node] = r
    return out
