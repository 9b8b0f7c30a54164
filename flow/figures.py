import pathlib
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^(late|early) (\S+) (-?\d+(?:\.\d+)?) (-?\d+(?:\.\d+)?)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
BBOX = re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+")


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# DRC
# The detailed router's last count in its log must agree with the entries of
# its report, so that a truncated report cannot read as clean.
def drc_violations(report_path, log_path):
    report = read(report_path).splitlines()
    entries = sum(1 for line in report if line.lstrip().startswith("violation type:"))
    boxes = sum(1 for line in report if BBOX.match(line))
    if entries != boxes:
        raise ReportError(f"{report_path}: {entries} violations but {boxes} boxes")
    counts = ROUTE_COUNT.findall(read(log_path))
    if not counts:
        raise ReportError(f"{log_path} gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"{log_path} counts {counts[-1]} violations, {report_path} lists {entries}")
    return entries


# TIMING
def sections(path):
    parts = {}
    name = None
    for line in read(path).splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    for name in ("derate", "setup", "hold", "end"):
        if name not in parts:
            raise ReportError(f"{path} has no {name} section")
    return parts


def worst_slack(path, lines, name):
    slacks = []
    for line in lines:
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{path}: cannot read '{line.strip()}'")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError(f"{path} has no {name} path")
    return min(slacks)


# The derate in percent is the arrival's change on the path that was timed
# with and without it, the late one upwards and the early one downwards.
def derate_pct(path, lines):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: cannot read '{line.strip()}'")
        kind, _, derated, plain = match.groups()
        derated, plain = float(derated), float(plain)
        if plain <= 0:
            raise ReportError(f"{path}: {kind} path has no arrival")
        change = derated / plain - 1 if kind == "late" else 1 - derated / plain
        found[kind] = 100 * change
    if set(found) != {"late", "early"}:
        raise ReportError(f"{path} lacks a late or an early derate")
    return min(found.values())


def main(arguments):
    if len(arguments) != 4:
        raise ReportError("usage: figures.py DRC_REPORT ROUTE_LOG TIMING_SLOW TIMING_FAST")
    drc_report, route_log, *timing = arguments

    figures = {"drc_violations": drc_violations(drc_report, route_log)}
    derates = []
    for corner, path in zip(("slow", "fast"), timing):
        parts = sections(path)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(path, parts["setup"], "setup")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(path, parts["hold"], "hold")
        derates.append(derate_pct(path, parts["derate"]))
    figures["derate_pct"] = min(derates)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
