# ---------------------------------------------------------------------------
# flow_report.py    Sequencer figures from the stock flow's reports
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SUPPLY_V = 1.2

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SLACK = re.compile(rf"^\s*({_NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
_CORNER = re.compile(r"^\s*Corner:\s*(\S+)\s*$")
_POWER_TOTAL = re.compile(rf"^\s*Total\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})(?:\s+{_NUMBER}%)?\s*$")
_COUNT = re.compile(r"^\s*(signal nets|unrouted nets):\s*(\d+)\s*$")
_DRC_DETAIL = ("srcs:", "bbox", "congestion information:", "comment:")
_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
_ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def slack_ns(text, corner, name="report"):
    """Worst slack in ns of one report_checks report taken at one corner."""
    slacks = []
    for line in text.splitlines():
        if corner_match := _CORNER.match(line):
            if corner_match[1] != corner:
                raise ReportError(f"{name}: a path at corner {corner_match[1]}, not {corner}")
        if "slack" not in line.lower():
            continue
        match = _SLACK.match(line)
        if not match:
            raise ReportError(f"{name}: unparsed slack line {line.strip()!r}")
        value = float(match[1])
        if (match[2] == "MET" and value < 0) or (match[2] == "VIOLATED" and value > 0):
            raise ReportError(f"{name}: slack {value} marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no timed path")
    return min(slacks)


def worst_slack_ns(reports):
    """The least slack over {corner: report text}, which must hold every corner."""
    if missing := [corner for corner in CORNERS if corner not in reports]:
        raise ReportError(f"no report at corner {', '.join(missing)}")
    return min(slack_ns(reports[corner], corner, f"{corner} report") for corner in CORNERS)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def drc_violations(text, name="DRC report"):
    """Number of violations in a detailed-routing DRC report."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(_DRC_DETAIL) or count == 0:
            raise ReportError(f"{name}: unparsed line {stripped!r}")
    return count


def route_log_violations(text, name="route log"):
    """Violations left by the last detailed-routing pass, from its log."""
    if _ROUTE_DONE not in text:
        raise ReportError(f"{name}: detailed routing did not complete")
    counts = [int(match[1]) for line in text.splitlines() if (match := _ROUTE_COUNT.search(line))]
    if not counts:
        raise ReportError(f"{name}: no violation count")
    return counts[-1]


def routing_violations(report, log):
    """DRC violations after detailed routing, which the report and log must agree on."""
    listed, logged = drc_violations(report), route_log_violations(log)
    if listed != logged:
        raise ReportError(f"the DRC report lists {listed} violations and the route log {logged}")
    return listed


def unrouted_nets(text, name="unrouted net report"):
    """Open signal nets, from the count written by the timing session."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _COUNT.match(line)
        if not match or match[1] in found:
            raise ReportError(f"{name}: unparsed line {line.strip()!r}")
        found[match[1]] = int(match[2])
    if len(found) != 2:
        raise ReportError(f"{name}: needs both the signal and the unrouted net count")
    if found["signal nets"] == 0 or found["unrouted nets"] > found["signal nets"]:
        raise ReportError(f"{name}: {found['unrouted nets']} unrouted of {found['signal nets']} nets")
    return found["unrouted nets"]


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def total_power_w(text, name="power report"):
    """Total power in W from OpenSTA's report_power."""
    if "(Watts)" not in text:
        raise ReportError(f"{name}: no power table in watts")
    totals = [match for line in text.splitlines() if (match := _POWER_TOTAL.match(line))]
    if len(totals) != 1:
        raise ReportError(f"{name}: expected one Total row, found {len(totals)}")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ReportError(f"{name}: total {total} W is not a positive sum of positive parts")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise ReportError(f"{name}: the parts do not add up to the total {total} W")
    return total


def current_ua(power_w, supply_v=SUPPLY_V):
    return power_w / supply_v * 1e6


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def figures(measure_dir, drc_report, route_log):
    measure_dir = Path(measure_dir)
    setup = {corner: read(measure_dir / f"setup_{corner}.rpt") for corner in CORNERS}
    hold = {corner: read(measure_dir / f"hold_{corner}.rpt") for corner in CORNERS}
    violations = routing_violations(read(drc_report), read(route_log))
    violations += unrouted_nets(read(measure_dir / "unrouted.rpt"))
    return {
        "setup_slack_ns": worst_slack_ns(setup),
        "hold_slack_ns": worst_slack_ns(hold),
        "violations": violations,
        "current_ua": current_ua(total_power_w(read(measure_dir / "power_typ.rpt"))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer's flow figures.")
    parser.add_argument("--measure", required=True, help="folder of the timing and power reports")
    parser.add_argument("--drc", required=True, help="DRC report of detailed routing")
    parser.add_argument("--route-log", required=True, help="log of detailed routing")
    args = parser.parse_args(argv)
    try:
        found = figures(args.measure, args.drc, args.route_log)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    print(f"current_ua = {found['current_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
