import math
import re

NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")


class ReportError(Exception):
    pass


def _section(text, name):
    match = re.search(rf"(?ms)^== {name}\n(.*?)^== ", text)
    if not match:
        raise ReportError(f"no {name} section (did OpenSTA stop early?)")
    return match.group(1)


def sequencer_power(text):
    """Internal, switching, leakage and total power in watts from OpenSTA's report_power,
    once every pin's activity is known to come from the VCD."""
    counts = {}
    for line in _section(text, "annotation").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[1].isdigit():
            counts[fields[0]] = int(fields[1])
    if counts.get("vcd", 0) == 0:
        raise ReportError("no pin activity was read from the VCD")
    if counts.get("unannotated", 1) != 0:
        raise ReportError(f"{counts.get('unannotated', 'an unknown number of')} pins have no activity from the VCD")

    rows = [TOTAL.match(line.strip()) for line in _section(text, "power").splitlines() if line.startswith("Total")]
    if len(rows) != 1 or rows[0] is None:
        raise ReportError("no single readable Total line in report_power")
    internal, switching, leakage, total = (float(value) for value in rows[0].groups())
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise ReportError("report_power gave a negative or infinite power")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ReportError("the parts of the Total line do not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
