import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

# Builds a small design in a temporary folder and runs the area estimate on
# it: a drawn integ_a2 of 100 x 50 um holding one 20 um capacitor and a cell
# of three MOS, another integrator with a 40 um capacitor, a bias block of two
# MOS and a 10 um capacitor, and one kit inverter.
MEASURE = pathlib.Path(__file__).resolve().parents[2] / "benches" / "measure" / "area.py"

NETLIST = """* leaf cells as signoff gives them
.subckt integ_a2 a b
X1 a b cap_cmim w=20u l=20u
X2 a b a b sg13_lv_nmos w=1u l=1u
.ends integ_a2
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
        gds = folder / "integ_a2.gds"
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("integ_a2")
        top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 100, 50))
        if name != "missing_gds":
            layout.write(str(gds))
        netlist = NETLIST
        if name == "no_bias":
            netlist = netlist[:netlist.index(".subckt bias")]
        (folder / "leaves.sp").write_text(netlist)
        for file, text in FILES.items():
            (folder / file).write_text(text)
        files = [str(folder / file) for file in FILES]
        result = subprocess.run([sys.executable, str(MEASURE), str(gds),
                                 str(folder / "leaves.sp"), "top", *files])
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
