#!/usr/bin/env python3
"""Flow bench: liftick_ctrl through the stock OpenROAD flow (flow/run), with the figures read from
the flow's own reports.

The slack is each corner's worst after routing, with the derate, from the final report's
6_corners.rpt, and must agree with the worst of both corners in the flow's metrics. Power is
report_power with ref4 and fb4 at 78.1 MHz and pclk at 50 MHz, vectorless, at typical in a
session of its own (power_mw) and at the fast corner in the flow's final report (power_fast_mw).
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
STAGE = Path("ihp-sg13g2") / "liftick_ctrl" / "base"
# the corners' report rounds to 0.1 ps
SLACK_AGREEMENT_NS = 1e-3
# no constrained path leaves OpenSTA's infinite slack
SLACK_LIMIT_NS = 1e6
# the minimal deck holds about 60 rules; fewer categories mean that it did not run whole
LEAST_DRC_RULES = 40


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"no report {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def corner_slacks(text):
    """{corner: (setup, hold)} in ns from the corners' report, every corner exactly once."""
    found = {}
    corner = None
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = re.fullmatch(r"corner (\S+)", line)
        slack = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise ReportError(f"line {count}: corner {corner} twice")
            found[corner] = {}
        elif slack and corner is not None:
            side = slack.group(1)
            if side in found[corner]:
                raise ReportError(f"line {count}: worst slack {side} twice at {corner}")
            value = number(slack.group(2), f"line {count}")
            if abs(value) >= SLACK_LIMIT_NS:
                raise ReportError(f"line {count}: no constrained path at {corner} ({value:g})")
            found[corner][side] = value
        else:
            raise ReportError(f"line {count}: unparsed: {line!r}")
    if set(found) != set(CORNERS):
        raise ReportError(f"corners {sorted(found)} where {sorted(CORNERS)} are expected")
    for corner, sides in found.items():
        if set(sides) != {"max", "min"}:
            raise ReportError(f"corner {corner} lacks a worst slack ({sorted(sides)} found)")
    return {corner: (sides["max"], sides["min"]) for corner, sides in found.items()}


def worst(slacks):
    """The worst setup and hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def metrics(text, name):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON: {error}") from None
    if not isinstance(values, dict):
        raise ReportError(f"{name}: not a table of metrics")
    return values


def metric(values, key, name):
    if key not in values:
        raise ReportError(f"{name}: no metric {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{name}: metric {key} is {value!r}")
    return value


def agree(slacks, values):
    """The corners' worst against the flow's own metrics, which take both corners at once."""
    setup, hold = worst(slacks)
    for label, mine, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        theirs = metric(values, key, "6_report.json")
        if abs(mine - theirs) > SLACK_AGREEMENT_NS:
            raise ReportError(f"{label} slack {mine:.4f} ns over the corners, {theirs:.4f} ns in the metrics")


def route_violations(log, values):
    """The detailed router's count after its last iteration, from its log and its metrics."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("5_2_route.log: no violation count")
    counted = int(counts[-1])
    recorded = metric(values, "detailedroute__route__drc_errors", "5_2_route.json")
    if recorded != counted:
        raise ReportError(f"route violations: {counted} in the log, {recorded} in the metrics")
    return counted


def drc_violations(database, log, least_rules=LEAST_DRC_RULES):
    """Markers in KLayout's report database of the final GDS, against the deck's own total."""
    try:
        tree = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise ReportError(f"6_drc.lyrdb: {error}") from None
    if tree.tag != "report-database":
        raise ReportError(f"6_drc.lyrdb: {tree.tag} is no report database")
    rules = tree.findall("./categories/category")
    if len(rules) < least_rules:
        raise ReportError(f"6_drc.lyrdb: {len(rules)} rules, under the deck's {least_rules}")
    items = tree.find("./items")
    if items is None:
        raise ReportError("6_drc.lyrdb: no items section")
    markers = len(items.findall("item"))
    totals = re.findall(r"^Number of DRC errors: (\d+)$", log, re.MULTILINE)
    if len(totals) != 1:
        raise ReportError(f"6_drc.log: {len(totals)} totals where one is expected")
    if int(totals[0]) != markers:
        raise ReportError(f"DRC: {totals[0]} errors in the log, {markers} markers in the database")
    return markers


def power_mw(text, corner, name="6_power.rpt"):
    """Total power in mW from report_power, with the corner named on the report's first line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"{name}: does not begin with 'corner {corner}'")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{name}: {len(totals)} Total lines where one is expected")
    fields = totals[0].split()
    if len(fields) != 6 or fields[5] != "100.0%":
        raise ReportError(f"{name}: unparsed: {totals[0]!r}")
    internal, switching, leakage, total = (number(field, name) for field in fields[1:5])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"{name}: the parts do not add up to the total: {totals[0]!r}")
    return total * 1e3


def figures(work):
    """Every figure of a finished run in the folder work."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    final = metrics(read(logs / "6_report.json"), "6_report.json")
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    agree(slacks, final)
    setup, hold = worst(slacks)
    values = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"], values[f"hold_slack_{corner}_ns"] = slacks[corner]
    values["route_violations"] = route_violations(read(logs / "5_2_route.log"),
                                                  metrics(read(logs / "5_2_route.json"), "5_2_route.json"))
    values["drc_violations"] = drc_violations(read(reports / "6_drc.lyrdb"), read(logs / "6_drc.log"))
    area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    if area <= 0 or cells <= 0 or cells != int(cells):
        raise ReportError(f"6_report.json: {cells} cells of {area} um2")
    values["cell_area_um2"] = area
    values["cells"] = int(cells)
    values["power_mw"] = power_mw(read(reports / "6_power_typical.rpt"), "typical", "6_power_typical.rpt")
    values["power_fast_mw"] = power_mw(read(reports / "6_power.rpt"), POWER_CORNER)
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run([ROOT / "flow" / "run", work], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run exited with status {result.returncode}, see {log_path}", file=sys.stderr)
        return 1
    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns", *(f"{side}_slack_{corner}_ns" for corner in CORNERS
                                                      for side in ("setup", "hold"))):
        print(f"{name} = {values[name]:.4f}")
    print(f"route_violations = {values['route_violations']:d}")
    print(f"drc_violations = {values['drc_violations']:d}")
    print(f"cell_area_um2 = {values['cell_area_um2']:.1f}")
    print(f"cells = {values['cells']:d}")
    print(f"power_mw = {values['power_mw']:.3f}")
    print(f"power_fast_mw = {values['power_fast_mw']:.3f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
