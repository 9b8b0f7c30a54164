import os
import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

# Builds one known-answer layout in a temporary folder and runs the kit-rule
# measurement on it. Shapes are (layer, datatype, x1, y1, x2, y2) in um.
MEASURE = pathlib.Path(__file__).resolve().parents[2] / "benches" / "measure" / "kit_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def tie(x1, y1, x2, y2):
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return [(*ACTIV, x1, y1, x2, y2), (*PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            (*CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)]


def nplus(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2)]


# Latch-up: a tie at x = 0..1; N+ areas whose far corners lie 12.0 and 5.0 um
# from it, one inside a well 30 um away (not counted) and a p+ area without a
# contact (no tie).
NEAR = nplus(2.0, 0.0, 6.0, 1.0)
FAR = nplus(9.0, 0.0, 13.0, 1.0)
WELL = [(*NWELL, 28.0, -2.0, 36.0, 4.0)] + nplus(30.0, 0.0, 31.0, 1.0)
NO_TIE = [(*ACTIV, 20.0, 0.0, 21.0, 1.0), (*PSD, 19.9, -0.1, 21.1, 1.1)]
TIE = tie(0.0, 0.0, 1.0, 1.0)

# Wide lines: Metal2 lines 0.5 wide with neighbours 0.30 and 0.80 away over a
# 5 um run, a narrow pair 0.21 apart, a wide line whose neighbour is 0.25 away
# over 0.5 um only; Metal1 0.4 wide with a neighbour 0.25 away; a Metal3 plate
# 12 um square 0.7 um from a 12 um long line; TopMetal2 6 um wide and 60 um
# long, 5.5 um from another.
M2_CLOSE = [(*M2, 0, 10, 5, 10.5), (*M2, 0, 10.8, 5, 11.0)]
M2_OPEN = [(*M2, 0, 20, 5, 20.5), (*M2, 0, 21.3, 5, 21.5)]
M2_NARROW = [(*M2, 10, 10, 15, 10.2), (*M2, 10, 10.41, 15, 10.61)]
M2_SHORT_RUN = [(*M2, 10, 20, 15, 20.5), (*M2, 14.5, 20.75, 16.0, 20.95)]
M1_WIDE = [(*M1, 0, 30, 5, 30.4), (*M1, 0, 30.65, 5, 30.85)]
M3_PLATE = [(*M3, 30, 10, 42, 22), (*M3, 42.7, 10, 43.0, 22)]
TM2_PAIR = [(*TM2, 60, 0, 66, 60), (*TM2, 71.5, 0, 73.5, 60)]
LINES = M2_NARROW + M2_SHORT_RUN + M1_WIDE + M3_PLATE + TM2_PAIR

CASES = {
    "near_first": TIE + NEAR + FAR + WELL + NO_TIE + LINES + M2_CLOSE + M2_OPEN,
    "far_first": FAR + NEAR + TIE + NO_TIE + WELL + M2_OPEN + M2_CLOSE + LINES,
    "no_tie": NEAR + FAR + NO_TIE,
}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, datatype, x1, y1, x2, y2 in shapes:
        layer = layout.layer(number, datatype)
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def main():
    name = sys.argv[1]
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    with tempfile.TemporaryDirectory() as folder:
        gds = pathlib.Path(folder) / f"{name}.gds"
        if name == "other_netlist":
            write(gds, CASES["near_first"])
            netlist = pathlib.Path(folder) / "other.spice"
            netlist.write_text(".subckt other a b\n.ends other\n")
            environment["SIGNOFF_NETLIST"] = str(netlist)
        elif name == "missing":
            pass
        elif name == "garbled":
            gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
        else:
            write(gds, CASES[name])
        result = subprocess.run([sys.executable, str(MEASURE), str(gds)], env=environment)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
