"""Readers of the reports that flow/run.py turns into figures.

- the detailed router's DRC report (ORFS reports/.../5_route_drc.rpt: one entry a violation, each a
  "violation type:" line followed by indented "srcs:" and "bbox = ... on Layer ..." lines; empty when
  the route is clean) and the route log's last "Number of violations = N";
- the report written by flow/sta.tcl: the block's figures, check_setup's warnings, OpenSTA's
  report_units and report_worst_slack ("worst slack max|min X").

Every reader raises ReportError on a report it cannot read: no line it expects, an unknown line, a
value that is not a finite number. A figure is never read as zero for want of a line.
"""
import math
import re


class ReportError(ValueError):
    """A report is missing a line, holds a line that cannot be read, or contradicts itself."""


_VIOLATION = re.compile(r"^violation type: \S.*$")
_BBOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")
_DETAIL = re.compile(r"^\s+(srcs:|comment:|congestion information:|bbox = )")


def drc_violations(text):
    """Number of violations in the detailed router's DRC report (0 for an empty report)."""
    count = 0
    boxes = 0
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if _VIOLATION.match(line):
            count += 1
        elif _BBOX.match(line):
            boxes += 1
            if boxes > count:
                raise ReportError(f"DRC report line {n}: a bbox before its violation type")
        elif not _DETAIL.match(line):
            raise ReportError(f"DRC report line {n} cannot be read: {line!r}")
    if boxes != count:
        raise ReportError(f"DRC report: {count} violations but {boxes} bbox lines")
    return count


_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_log_violations(text):
    """The detailed router's last violation count in its log (after its last iteration)."""
    found = _ROUTE_COUNT.findall(text)
    if not found:
        raise ReportError("route log: no 'Number of violations = N.' line (DRT-0199)")
    return int(found[-1])


_UNIT = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
_TIME_UNIT = re.compile(r"^\s*time 1(ps|ns|us)\s*$")
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} (nothing was timed)")
    return value


def worst_slack_ns(text, check):
    """Worst slack in ns from a report of report_units and report_worst_slack.

    check is "setup" (the line 'worst slack max X') or "hold" ('worst slack min X'); the report must
    hold exactly one line of that kind and the time unit that OpenSTA printed it in."""
    kind = {"setup": "max", "hold": "min"}.get(check)
    if kind is None:
        raise ValueError(f"check must be setup or hold, not {check!r}")
    scale = None
    values = []
    for line in text.splitlines():
        m = _TIME_UNIT.match(line)
        if m:
            scale = _UNIT[m.group(1)]
            continue
        m = _WORST.match(line)
        if m and m.group(1) == kind:
            values.append(m.group(2))
    if scale is None:
        raise ReportError("timing report: no 'time 1ns' line (report_units)")
    if len(values) != 1:
        raise ReportError(f"timing report: {len(values)} 'worst slack {kind}' lines, not one")
    return _number(values[0], f"worst slack {kind}") * scale


def setup_warnings(text):
    """check_setup's warnings (the text between check_setup_begin and check_setup_end)."""
    lines = text.splitlines()
    try:
        start = lines.index("check_setup_begin")
        end = lines.index("check_setup_end")
    except ValueError:
        raise ReportError("timing report: no check_setup_begin/check_setup_end section") from None
    if end < start:
        raise ReportError("timing report: check_setup_end before check_setup_begin")
    return [line for line in lines[start + 1:end] if line.strip()]


_BLOCK_KEYS = {"unrouted_nets": int, "cells": int, "cell_area_um2": float, "die_area_um2": float}


def block_figures(text):
    """unrouted_nets, cells, cell_area_um2 and die_area_um2 from sta.tcl's setup report."""
    figures = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in _BLOCK_KEYS:
            if parts[0] in figures:
                raise ReportError(f"timing report: {parts[0]} twice")
            try:
                figures[parts[0]] = _BLOCK_KEYS[parts[0]](parts[1])
            except ValueError:
                raise ReportError(f"timing report: {line!r} cannot be read") from None
    missing = [k for k in _BLOCK_KEYS if k not in figures]
    if missing:
        raise ReportError(f"timing report: no line for {', '.join(missing)}")
    return figures
