import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

# Builds a small design in a temporary folder and runs the area estimate on
# it: a drawn integ_a2 of 100 x 50 um holding one 20 um capacitor and a cell
# of three devices, a drawn integ_b of 80 x 60 um with the same cell and a
# 40 um capacitor, a bias block of two MOS and a 10 um capacitor, and one kit
# inverter.
MEASURE = pathlib.Path(__file__).resolve().parents[2] / "benches" / "measure" / "area.py"

NETLIST = """* leaf cells as signoff gives them
.subckt integ_a2 a b
X1 a b cap_cmim w=20u l=20u
X2 a b a b sg13_lv_nmos w=1u l=1u
.ends integ_a2
.subckt integ_b a b
X1 a b cap_cmim w=40u l=40u
.ends integ_b
.subckt cell a b
xm1 a b a b sg13_lv_nmos w=1u l=1u
xm2 a b a b sg13_lv_pmos w=1u l=1u
xr1 a b b rppd w=0.5u l=10u
.ends cell
.subckt bias a b
xm1 a b a b sg13_lv_nmos w=1u l=1u
xm2 a b a b sg13_lv_pmos w=2u
+ l=1u
xc a b cap_cmim w=10u l=10u
.ends bias
"""
FILES = {
    "top.sp": """.subckt top a b
xi1 a b integ_a2
xi2 a b integ_b
xb a b bias
xd a b a b sg13g2_inv_1
xw a b cparasitic c=10f
.ends top
""",
    "integ_a2.sp": """.subckt integ_a2 a b
xg a b cell
xc a b cap_cmim w=20u l=20u
.ends integ_a2
""",
    "integ_b.sp": """.subckt integ_b a b
xg a b cell
xc a b cap_cmim w=40u l=40u
.ends integ_b
""",
}


def main():
    name = sys.argv[1]
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        gds_files = []
        for cell, (width, height) in {"integ_a2": (100, 50), "integ_b": (80, 60)}.items():
            gds = folder / f"{cell}.gds"
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell(cell)
            top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
            if name != "missing_gds" or cell != "integ_b":
                layout.write(str(gds))
            gds_files.append(str(gds))
        if name == "reversed":
            gds_files.reverse()
        if name == "same_twice":
            gds_files = [gds_files[0], gds_files[0]]
        netlist = NETLIST
        if name == "no_bias":
            netlist = netlist[:netlist.index(".subckt bias")]
        (folder / "leaves.sp").write_text(netlist)
        for file, text in FILES.items():
            (folder / file).write_text(text)
        files = [str(folder / file) for file in FILES]
        options = [word for gds in gds_files for word in ("--gds", gds)]
        result = subprocess.run([sys.executable, str(MEASURE), *options,
                                 str(folder / "leaves.sp"), "top", *files])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
