#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off report (build/signoff/sar_adc/report.json):
each [[spec]] row of signoff/sar_adc.toml and its included locked file, with its limit, the worst figure
and where it fell, the status and the source of the figure; then the drawn core's table from
build/signoff/sar_refbuf/report.json (signoff/sar_refbuf.toml). The source of a figure follows its bench:
a deck that holds the reference buffer (it names sar_refbuf, or the top circuits/sar_adc.sp, itself or
in a file of benches/inc/ that it includes) simulates the buffer's extracted layout, since the cell has a
layout key; every other block is a schematic. The text between the README's 'results:begin' and
'results:end' markers is replaced; nothing is measured here.
Run: python3 doc/results_table.py [report.json] (or `make results`)."""
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def spec_rows():
    config = tomllib.loads((ROOT / "signoff/sar_adc.toml").read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    return [(row, True) for row in locked.get("spec", [])] + [(row, False) for row in config.get("spec", [])]


def bench_decks():
    config = tomllib.loads((ROOT / "signoff/sar_adc.toml").read_text())
    return {b["name"]: ROOT / b["deck"] for b in config.get("bench", []) if "deck" in b}


# The command benches' sources (they run no deck of their own that names a block)
COMMAND_SOURCES = {
    "model": "model (model/), block parameters simulated at the corner: extracted buffer, other blocks schematic",
    "logic": "RTL and synthesised kit-cell netlist (Icarus)",
    "flow": "OpenROAD flow: routed sar_ctrl, OpenRCX parasitics",
}


def holds_buffer(deck, seen=None):
    """True if the deck's netlist, its .include files resolved (relative to the file or $ROOT), has an
    instance line whose subcircuit is sar_refbuf."""
    seen = set() if seen is None else seen
    if deck in seen or not deck.is_file():
        return False
    seen.add(deck)
    for line in deck.read_text().splitlines():
        inc = re.match(r"^\.include\s+(\S+)", line, flags=re.I)
        if inc:
            target = inc.group(1).strip("'\"")
            path = ROOT / target[len("$ROOT/"):] if target.startswith("$ROOT/") else deck.parent / target
            if holds_buffer(path.resolve(), seen):
                return True
        elif re.match(r"^X\S*\s", line, flags=re.I) and line.split("$")[0].split()[-1] == "sar_refbuf":
            return True
    return False


def source(row, decks):
    bench = row["figure"].split(".")[0]
    if row["figure"].endswith(".model_err_lsb"):
        return ("model (conv8's post: block runs at the run's corner and load) against transistors "
                "(extracted buffer, other blocks schematic)")
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if bench not in decks:
        return "no bench yet"
    return "extracted buffer, other blocks schematic" if holds_buffer(decks[bench]) else "schematic"


def limit_text(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    lines = [
        f"Sign-off verdict of the run that made this table: SIGNOFF {report['verdict']} "
        "(`signoff run signoff/sar_adc.toml`, its report build/signoff/sar_adc/report.json). A figure of a "
        "bench that holds the reference buffer comes from the buffer's extracted layout (layout/sar_refbuf.py, "
        "extracted by the sign-off: devices and wiring capacitance) with every other block as its schematic "
        "(hand-written SPICE with junction areas and estimated wire loads); the other figures come from "
        "schematics. The converter rows have the synthesised logic on kit-cell transistors in conv8 at tt "
        "with 20 pF and the RTL in d_cosim behind kit gates in the other converter runs. The model rows "
        "come from the Python model (model/) with parameters from block runs at the same corner (the "
        "buffer extracted); model_agree compares its codes with conv8's transistor codes at each run's "
        "corner and load. 'open' rows are on signoff/pending.",
        "",
        "| row | what | limit | worst figure, where | status | source |",
        "|---|---|---|---|---|---|",
    ]
    decks = bench_decks()
    for row, locked in spec_rows():
        name = row["name"]
        if row.get("stretch"):
            text = next((note for note in notes if note.startswith(f"stretch row {name},")), "not printed")
            status, figure = "stretch (gates nothing)", text.split(": ", 1)[-1]
        elif name in items:
            status, figure = items[name]["status"], items[name]["text"]
        else:
            status, figure = "not in the report", ""
        own = "" if locked else " (own row)"
        lines.append(f"| {name}{own} | {row.get('about', '')} | {limit_text(row)} | {figure.replace('|', '/')} | "
                     f"{status} | {source(row, decks)} |")
    return "\n".join(lines)


def core_table(report):
    """The drawn core's configuration (signoff/sar_refbuf.toml): its checks and figures."""
    checks = report["checks"]
    figs = report.get("figures", {})
    lines = ["", f"The drawn buffer core (`signoff run signoff/sar_refbuf.toml`, its report "
             f"build/signoff/sar_refbuf/report.json): SIGNOFF {report['verdict']}.", "",
             "| check or row | result | source |", "|---|---|---|"]
    for name in ("drc", "lvs", "pex", "faults"):
        if name in checks:
            c = checks[name]
            items = c.get("items", [])
            passed = sum(1 for i in items if i.get("status") == "pass")
            lines.append(f"| {name} | {c.get('status', '?')}, {passed} of {len(items)} items passed | layout |")
    for item in checks.get("spec", {}).get("items", []):
        lines.append(f"| {item['name']} | {item['status']}: {item['text'].replace('|', '/')} | extracted core |")
    for key in ("sar_refbuf.area_um2", "sar_refbuf.wiring_fF"):
        if key in figs:
            lines.append(f"| {key} | {figs[key]:.1f} | layout |")
    return "\n".join(lines)


MODEL_FIGS = [("sndr_db", "SNDR, worst part and load (dB)"), ("sndr_20p_db", "SNDR 20 pF (dB)"),
              ("sndr_10n_db", "SNDR 10 nF (dB)"), ("sndr_median_db", "SNDR median part (dB)"),
              ("sfdr_db", "SFDR, worst part (dB)"), ("enob", "ENOB, worst"), ("dnl_lsb", "DNL, largest magnitude (LSB)"),
              ("inl_lsb", "INL end-point, largest magnitude (LSB)"), ("missing_codes", "missing codes"),
              ("model_cmp_noise_mv", "comparator noise (mV rms, .noise estimate)"),
              ("model_cmp_offset_mv", "comparator offset, nominal (mV)"),
              ("model_ref_noise_uv_20p", "VREF noise 20 pF (uV rms, .noise estimate)"),
              ("model_ref_noise_uv_10n", "VREF noise 10 nF (uV rms, .noise estimate)"),
              ("model_vref_run_v_20p", "VREF running, 20 pF (V)"), ("model_cx_ff", "top plate Cx (fF)"),
              ("model_cp_top_ff", "top-plate parasitic (fF)"), ("model_c_unit_ff", "CDAC unit (fF)"),
              ("model_ron_min_ohm", "sampling path Ron min (ohm)"),
              ("model_ron_max_ohm", "sampling path Ron max (ohm)"),
              ("model_rtop_ohm", "top-plate switch, tracking (ohm)"),
              ("model_leak_m45_mv_us", "top-plate drift at VCMT-0.45 V (mV/us)")]
CORNERS = ("tt", "ss_cold", "ff_hot")


def command_figures(log):
    """The 'name = number' lines of a bench's log (a command's or a deck's run.log)."""
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = re.match(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def model_table(spec_dir):
    """The model bench's figures at each corner (its command.log in the sign-off's run folder)."""
    figs = {}
    for c in CORNERS:
        log = spec_dir / "model" / c / "command.log"
        if not log.is_file():
            sys.exit(f"results_table: no model run at {log}")
        figs[c] = command_figures(log)
    lines = ["Model bench `model` in the same sign-off run (model/bench.py: 16 parts with CDAC mismatch, kT/C, "
             "comparator and reference noise, fixed seeds; a 4096-point coherent sine at -0.5 dBFS near "
             "Nyquist and a 16-hit ramp; parameters from block runs at the corner):", "",
             "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, what in MODEL_FIGS:
        vals = [figs[c].get(key) for c in CORNERS]
        if any(v is None for v in vals):
            sys.exit(f"results_table: the model run lacks {key}")
        fmt = "{:.5f}" if key.startswith("model_vref_run") else "{:.4g}"
        lines.append(f"| {what} | " + " | ".join(fmt.format(v) for v in vals) + " |")
    return "\n".join(lines)


def case_figures(spec_dir, bench, case):
    """The 'name = number' lines of one run of a deck bench (its run.log in the sign-off's run folder)."""
    log = spec_dir / bench / case / "run.log"
    if not log.is_file():
        sys.exit(f"results_table: no {bench} run at {log}")
    return command_figures(log)


def power_table(spec_dir):
    """The power row's split: the converter's supplies (conv8 at tt, 20 pF, the logic on kit-cell
    transistors) and the reference side's standing current by block (power_split at tt)."""
    conv = case_figures(spec_dir, "conv8", "tt_cref_20p")
    split = case_figures(spec_dir, "power_split", "tt")
    need = [("power_uw", conv), ("p_ref_uw", conv), ("p_ana_uw", conv), ("p_dig_uw", conv)] + \
        [(k, split) for k in ("p_bias_uw", "p_det_uw", "p_buf_uw", "p_cmbuf_uw", "p_ref_uw",
                              "i_buf_ua", "i_vref_ua")]
    for key, figs in need:
        if key not in figs:
            sys.exit(f"results_table: the power runs lack {key}")
    rows = [("converter, all supplies (conv8: power row)", conv["power_uw"]),
            ("VDDR: reference side, converting (conv8)", conv["p_ref_uw"]),
            ("VDDA: comparator, sampler drivers, test routes (conv8)", conv["p_ana_uw"]),
            ("VDDD: clock buffer, phases, CDAC drivers, SAR control (conv8)", conv["p_dig_uw"]),
            ("VDDR standing, by block (power_split): sar_refbuf, the string's current through VREF "
             f"({split['i_vref_ua']:.2f} uA) included", split["p_buf_uw"]),
            ("VDDR standing: sar_bias (its IDET branch feeds the detector)", split["p_bias_uw"]),
            ("VDDR standing: sar_cmbuf (VCM and VCMT followers)", split["p_cmbuf_uw"]),
            ("VDDR standing: sar_clkdet", split["p_det_uw"]),
            ("VDDR standing, sum", split["p_ref_uw"])]
    lines = ["Power at tt, 500 kS/s, in the same sign-off run: the converter's supplies from conv8 (20 pF, "
             "the SAR control on kit-cell transistors), and the reference side's standing power by block "
             "from power_split (TRK running; the CDAC's reference charge, which conv8's VDDR figure "
             "holds, left out):", "", "| part | uW |", "|---|---|"]
    lines += [f"| {what} | {v:.1f} |" for what, v in rows]
    return "\n".join(lines)


def stop_table(spec_dir):
    """The clock stopped and restarted (conv_stop) and the detector's times (clkdet), each corner."""
    lines = ["The clock stopped for 12 us and restarted, in the same sign-off run (conv_stop: DC input, "
             "20 pF; clkdet: the detector on its bias):", "",
             "| corner | stop while tracking: conversions lost | stop in the bit cycles: conversions "
             "lost | hold after TRK's last edge, high / low (us) | released after (TRK edges) | TRK at "
             "the release (of VDD) |",
             "|---|---|---|---|---|---|"]
    for c in CORNERS:
        det = case_figures(spec_dir, "clkdet", c)
        for key in ("t_hold_hi_us", "t_hold_lo_us", "n_release", "trk_at_release_min"):
            if key not in det:
                sys.exit(f"results_table: the {c} clkdet run lacks {key}")
        if (spec_dir / "conv_stop" / c / "run.log").is_file():
            st = case_figures(spec_dir, "conv_stop", c)
            for key in ("n_rec_trk", "n_rec_bit"):
                if key not in st:
                    sys.exit(f"results_table: the {c} conv_stop run lacks {key}")
            trk, bit = f"{st['n_rec_trk']:.0f}", f"{st['n_rec_bit']:.0f}"
        elif c == "tt":
            sys.exit("results_table: no conv_stop run at tt")
        else:
            trk = bit = "not in the sign-off (signoff/pending: conv_stop_corners)"
        lines.append(f"| {c} | {trk} | {bit} | {det['t_hold_hi_us']:.2f} / "
                     f"{det['t_hold_lo_us']:.2f} | {det['n_release']:.0f} | "
                     f"{det['trk_at_release_min']:.2f} |")
    return "\n".join(lines)


def replace_block(path, name, body):
    text = path.read_text()
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    if begin not in text or end not in text:
        sys.exit(f"results_table: {path.name} lacks the {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def main(argv):
    path = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/sar_adc/report.json"
    if not path.is_file():
        sys.exit(f"results_table: no report at {path}: run `signoff run signoff/sar_adc.toml` first")
    report = json.loads(path.read_text())
    if "spec" not in report.get("checks", {}):
        sys.exit(f"results_table: {path} has no spec check")
    body = table(report)
    core = ROOT / "build/signoff/sar_refbuf/report.json"
    if not core.is_file():
        sys.exit(f"results_table: no report at {core}: run `signoff run signoff/sar_refbuf.toml` first")
    body += "\n" + core_table(json.loads(core.read_text()))
    mtab = model_table(path.parent / "spec")
    ptab = power_table(path.parent / "spec")
    stab = stop_table(path.parent / "spec")
    for doc in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
        replace_block(doc, "results", body)
        replace_block(doc, "model", mtab)
        replace_block(doc, "power", ptab)
        replace_block(doc, "stop", stab)
        print(f"{doc.relative_to(ROOT)}: tables written from {path}")


if __name__ == "__main__":
    main(sys.argv)
