import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_slack_ns\s+(\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not a finite number: {text!r}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def corner_report(text, where="6_corners.rpt"):
    """Setup and hold slack in ns and total power in W of each corner."""
    corners = {}
    section = None
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        place = f"{where}:{index}"
        if not line:
            continue
        words = line.split()
        if words[0] in ("corner", "power") and len(words) == 2:
            section = (words[0], words[1])
            corners.setdefault(words[1], {})
            continue
        if section is None:
            raise ReportError(f"{place}: line before the first section: {line!r}")
        kind, corner = section
        match = SLACK.match(line)
        if kind == "corner" and match:
            key = match.group(1)
            if key in corners[corner]:
                raise ReportError(f"{place}: {key} slack of {corner} given twice")
            corners[corner][key] = number(match.group(2), place)
            continue
        if kind == "corner":
            raise ReportError(f"{place}: unexpected line in corner {corner}: {line!r}")
        match = POWER_TOTAL.match(line)
        if match:
            if "power" in corners[corner]:
                raise ReportError(f"{place}: power of {corner} given twice")
            corners[corner]["power"] = number(match.group(4), place)
    for corner in CORNERS:
        for key in ("setup", "hold", "power"):
            if key not in corners.get(corner, {}):
                raise ReportError(f"{where}: no {key} figure for corner {corner}")
    return corners


def route_violations(drc_text, metrics, where="5_route_drc.rpt"):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type"))
    if "detailedroute__route__drc_errors" not in metrics:
        raise ReportError("route metrics: no detailedroute__route__drc_errors")
    counted = metrics["detailedroute__route__drc_errors"]
    if not isinstance(counted, int) or counted < 0:
        raise ReportError(f"route metrics: drc_errors is not a count: {counted!r}")
    if listed != counted:
        raise ReportError(f"{where}: {listed} violations listed against {counted} in the route metrics")
    return counted


def metric(metrics, name, where):
    if name not in metrics:
        raise ReportError(f"{where}: no {name}")
    return number(str(metrics[name]), f"{where}: {name}")


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    corners = corner_report(read(reports / "6_corners.rpt"), str(reports / "6_corners.rpt"))
    try:
        route = json.loads(read(logs / "5_2_route.json"))
        final = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"flow metrics: {error}") from None
    violations = route_violations(read(reports / "5_route_drc.rpt"), route, str(reports / "5_route_drc.rpt"))

    setup = min(corners[corner]["setup"] for corner in CORNERS)
    hold = min(corners[corner]["hold"] for corner in CORNERS)

    # the flow's own worst slack is taken over both corners together, so it must equal the worse one
    where = str(logs / "6_report.json")
    for name, worst in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        value = metric(final, name, where)
        if abs(value - worst) > 1e-3:
            raise ReportError(f"{where}: {name} is {value}, the corners' worst is {worst}")

    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
        result[f"power_{corner}_uw"] = 1e6 * corners[corner]["power"]
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell", where))
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", where)
    result["core_area_um2"] = metric(final, "finish__design__core__area", where)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    strict = "--check" in argv
    argv = [arg for arg in argv if arg != "--check"]
    if len(argv) != 2:
        print("usage: python3 -m lansi.flow [--check] REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if strict and (result["setup_slack_ns"] < 0 or result["hold_slack_ns"] < 0 or result["route_violations"]):
        print("flow: negative slack or routing violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
