"""Block simulations for the model: runs a deck in ngspice against the sign-off's header (the corner's
kit models, temperature, supply) and netlist (the cells, the buffer extracted), and reads the figures
that the deck prints as `name = number`.

A deck is either one of the project's benches (benches/*.sp, written for signoff, which supplies models
and cells) or a model deck (model/decks/*.sp). Both get the header and the netlist included after their
title line, and $ROOT replaced by the project's root, as signoff does for its own runs. Any ngspice
error, a missing figure or a non-finite value raises SpiceError: a block run that fails gives no
parameter."""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ERRORS = re.compile(r"(^Error|error:|Simulation interrupted|doAnalyses|Timestep too small|"
                    r"no such vector|unknown subckt|could not find)", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def corner_env():
    """The corner's header and netlist as signoff hands them to a command bench, and the run folder."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        raise SpiceError(f"{e.args[0]} is not set: run this under signoff (a command bench or a post)")
    return header, netlist, rundir


def header_of(rundir, header):
    """A post script gets SIGNOFF_HEADER too, but the deck bench's run folder holds its header inline
    in run.sp (the lines before `.include cells.spice`): take it from there when the file is absent."""
    if header.exists():
        return header
    run_sp = rundir / "run.sp"
    if not run_sp.exists():
        raise SpiceError(f"no header: neither {header} nor {run_sp} exists")
    lines = run_sp.read_text().splitlines()
    try:
        end = next(i for i, l in enumerate(lines) if l.strip().lower().startswith(".include cells.spice"))
    except StopIteration:
        raise SpiceError(f"{run_sp} has no '.include cells.spice' line: its header cannot be told apart")
    out = rundir / "model_header.spice"
    out.write_text("\n".join(lines[1:end]) + "\n")
    return out


def run_deck(deck, workdir, header, netlist, params=None, timeout=1800):
    """Runs one deck in workdir (created) and returns its figures as a dict of floats.
    params: .param overrides placed after the deck's own lines (ngspice takes the last definition)."""
    deck = Path(deck)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    extra = [f".param {k}={v}" for k, v in (params or {}).items()]
    # .param overrides go before the first .control so that .csparam and the netlist see them
    try:
        ctl = next(i for i, l in enumerate(body) if l.strip().lower().startswith(".control"))
    except StopIteration:
        ctl = len(body)
    src = [title, f".include {header}", f".include {netlist}"] + body[:ctl] + extra + body[ctl:]
    run_sp = workdir / (deck.stem + ".sp")
    run_sp.write_text("\n".join(src) + "\n")
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as fh:
        try:
            proc = subprocess.run(["ngspice", "-b", run_sp.name], cwd=workdir, stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck.name}: ngspice ran past {timeout} s (see {log})")
    out = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited {proc.returncode} (see {log})")
    bad = ERRORS.search(out)
    if bad:
        raise SpiceError(f"{deck.name}: ngspice reported '{bad.group(0)}' (see {log})")
    figs = {}
    for line in out.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return figs


def need(figs, names, deck):
    """The named figures, each finite; a missing one raises."""
    out = {}
    for n in names:
        if n not in figs:
            raise SpiceError(f"{deck}: printed no '{n} = number'")
        if not math.isfinite(figs[n]):
            raise SpiceError(f"{deck}: '{n}' is {figs[n]}")
        out[n] = figs[n]
    return out


def read_columns(path, ncols):
    """A wrdata file: rows of floats; each vector takes two columns (its scale, its value)."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != ncols:
            raise SpiceError(f"{path}: a row of {len(parts)} columns, expected {ncols}: {line[:80]}")
        rows.append([float(p) for p in parts])
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two rows")
    return rows


def run_main(main, label):
    """Runs a bench's main(); a block run that fails or a missing input ends it with exit status 1 and
    one line naming what failed (signoff then reports the run as failed)."""
    import sys
    try:
        main()
    except (SpiceError, ValueError, OSError) as e:
        print(f"{label}: {e}", file=sys.stderr)
        sys.exit(1)
