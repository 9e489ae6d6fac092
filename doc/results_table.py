#!/usr/bin/env python3
"""Writes the README's table of results from a sign-off report (build/signoff/sar_adc/report.json):
each [[spec]] row of signoff/sar_adc.toml and its included locked file, with its limit, the worst figure
and where it fell, the status and the source of the figure. The text between the README's
'results:begin' and 'results:end' markers is replaced; nothing is measured here.
Run: python3 doc/results_table.py [report.json] (or `make results`)."""
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def spec_rows():
    config = tomllib.loads((ROOT / "signoff/sar_adc.toml").read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text())
    return [(row, True) for row in locked.get("spec", [])] + [(row, False) for row in config.get("spec", [])]


def limit_text(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    lines = [
        f"Sign-off verdict of the run that made this table: SIGNOFF {report['verdict']} "
        "(`signoff run signoff/sar_adc.toml`, its report build/signoff/sar_adc/report.json). Every figure "
        "comes from the schematic (hand-written SPICE with junction areas and estimated wire loads; the "
        "converter rows with the synthesised logic on kit-cell transistors in conv8 at tt with 20 pF and the "
        "RTL in d_cosim behind kit gates in the other converter runs); nothing is extracted and no "
        "model figure exists yet. 'open' rows are on signoff/pending.",
        "",
        "| row | what | limit | worst figure, where | status | source |",
        "|---|---|---|---|---|---|",
    ]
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
                     f"{status} | schematic |")
    return "\n".join(lines)


def main(argv):
    path = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/sar_adc/report.json"
    if not path.is_file():
        sys.exit(f"results_table: no report at {path}: run `signoff run signoff/sar_adc.toml` first")
    report = json.loads(path.read_text())
    if "spec" not in report.get("checks", {}):
        sys.exit(f"results_table: {path} has no spec check")
    readme = ROOT / "README.md"
    text = readme.read_text()
    begin, end = "<!-- results:begin -->", "<!-- results:end -->"
    if begin not in text or end not in text:
        sys.exit("results_table: README.md lacks the results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    readme.write_text(f"{head}{begin}\n{table(report)}\n{end}{tail}")
    print(f"README.md table written from {path}")


if __name__ == "__main__":
    main(sys.argv)
