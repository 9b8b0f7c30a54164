import pathlib
import subprocess
import sys
import tempfile

# Writes the flow's reports for one case into a temporary folder, in the
# formats of OpenROAD's report_checks, the detailed router's DRC report and
# its log, and runs the flow's figure script on them.
FIGURES = pathlib.Path(__file__).resolve().parents[2] / "flow" / "figures.py"


def path(kind, start, end, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.7000    0.7000   clock network delay (propagated)
   0.2900    0.9900 ^ {start}/Q (sg13g2_dfrbpq_1)
             0.9900   data arrival time
-------------------------------------------------------------
{slack:17.4f}   slack ({state})

"""


def timing(derate, setup, hold, sections=("derate", "setup", "hold", "end")):
    text = "OpenROAD 26Q2\n[INFO ORD-0030] Using 2 thread(s).\n"
    for name in sections:
        text += f"== {name}\n"
        if name == "derate":
            text += "".join(f"{line}\n" for line in derate)
        elif name == "setup":
            text += "".join(path("max", f"count[{k}]", "released", s) for k, s in enumerate(setup))
        elif name == "hold":
            text += "".join(path("min", f"step[{k}]", "level[0]", s) for k, s in enumerate(hold))
    return text


# worst setup first, worst hold last and negative, derate 10% late and 4% early
WORST_FIRST = timing(["late level[1]/RESET_B 2.200000 2.000000", "early released/RESET_B 0.960000 1.000000"],
                     [3.25, 10.0, 48.0], [0.9, 1.2, -0.05])
# worst setup last, worst hold first, derate 4.5% late and 6% early
WORST_LAST = timing(["late qfg_rst 1.045000 1.000000", "early ready 0.470000 0.500000"],
                    [20.0, 7.5, 1.125], [0.3, 0.8])
PLAIN_DERATE = ["late qfg_rst 1.050000 1.000000", "early ready 0.475000 0.500000"]

ENTRY = "violation type: Short\n\tsrcs: net{0} net{1}\n\tbbox = ( 10.{0}, 20.1 ) - ( 10.{1}, 20.4 ) on Layer Metal2\n"
TWO_ENTRIES = ENTRY.format(1, 2) + ENTRY.format(3, 4)
LOG = "[INFO DRT-0195] Start detailed routing.\n[INFO DRT-0199]   Number of violations = {0}.\n"

# case: DRC report, route log, slow and fast timing (None leaves the file out)
CASES = {
    "known": (TWO_ENTRIES, LOG.format(7) + LOG.format(2), WORST_FIRST, WORST_LAST),
    "swapped": (TWO_ENTRIES, LOG.format(2), WORST_LAST, WORST_FIRST),
    "clean": ("", LOG.format(0), WORST_LAST, WORST_LAST),
    "missing_timing": ("", LOG.format(0), WORST_FIRST, None),
    "missing_drc": (None, LOG.format(0), WORST_FIRST, WORST_LAST),
    "garbled_slack": ("", LOG.format(0), WORST_FIRST,
                      WORST_LAST.replace("  20.0000   slack (MET)", "  ******   slack (MET)")),
    "no_hold": ("", LOG.format(0), WORST_FIRST, timing(PLAIN_DERATE, [20.0], [0.3], ("derate", "setup", "end"))),
    "no_paths": ("", LOG.format(0), WORST_FIRST, timing(PLAIN_DERATE, [20.0], [])),
    "no_early": ("", LOG.format(0), WORST_FIRST, timing(PLAIN_DERATE[:1], [20.0], [0.3])),
    "count_differs": (TWO_ENTRIES, LOG.format(3), WORST_FIRST, WORST_LAST),
    "no_box": (ENTRY.format(1, 2) + "violation type: Short\n\tsrcs: net5 net6\n", LOG.format(2),
               WORST_FIRST, WORST_LAST),
    "no_count": ("", "[INFO DRT-0195] Start detailed routing.\n", WORST_FIRST, WORST_LAST),
}


def main():
    texts = CASES[sys.argv[1]]
    with tempfile.TemporaryDirectory() as folder:
        names = ["5_route_drc.rpt", "5_2_route.log", "timing_slow.rpt", "timing_fast.rpt"]
        paths = [pathlib.Path(folder) / name for name in names]
        for file, text in zip(paths, texts):
            if text is not None:
                file.write_text(text)
        result = subprocess.run([sys.executable, str(FIGURES), *map(str, paths)])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
