import pathlib
import subprocess
import sys
import tempfile

# A small extracted netlist: two end dummies with every terminal on one net, a
# QFG-style dummy whose gate is on another net, one device with a continuation
# line, and a capacitor. Only the two shorted dummies may go.
DROP = pathlib.Path(__file__).resolve().parents[2] / "layout" / "drop_shorted.py"

NETLIST = """* extracted
.subckt cell vdd vss a b q rst
X0 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=0.1n ps=0.9m w=8u l=2u
X1 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=4u l=1u
X2 q rst q vdd sg13_lv_pmos w=0.15u l=0.13u
X3 a b vss vss sg13_lv_nmos
+ w=1u l=1u
C0 a vss 1f
.ends cell
"""


def main():
    case = sys.argv[1]
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        source = folder / "cell.spice"
        target = folder / "cell.sim.spice"
        netlist = NETLIST
        if case == "garbled":
            netlist = netlist.replace("X2 q rst q vdd", "X2 q rst q")
        if case == "no_subckt":
            netlist = "".join(line + "\n" for line in netlist.splitlines() if "subckt" not in line and ".ends" not in line)
        if case != "missing":
            source.write_text(netlist)
        result = subprocess.run([sys.executable, str(DROP), str(source), str(target)])
        if result.returncode == 0:
            kept = target.read_text()
            print(f"kept_x2 = {int('X2 q rst q vdd' in kept)}")
            print(f"kept_x3_width = {int('+ w=1u l=1u' in kept)}")
            print(f"kept_c0 = {int('C0 a vss 1f' in kept)}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
