import pathlib
import re
import subprocess
import sys
import tempfile

# Runs the gate-netlist converter on gates_small.v with gates_small.spef, whose six
# nets have known totals (clk in two pieces, q and state[0] coupled to each other,
# state[0] escaped and name-mapped), and prints the capacitors it writes in fF.
HERE = pathlib.Path(__file__).resolve().parent
CONVERT = HERE.parents[1] / "tools" / "gates_to_spice.py"
CELLS = HERE / "gates_cells.sp"
NETLIST = HERE / "gates_small.v"
SPEF = (HERE / "gates_small.spef").read_text()


def in_femtofarads(text):
    scaled = re.sub(r"(?m)^(\*D_NET \S+|\d+ \S+(?: \S+)?) (0\.\d+)$",
                    lambda match: f"{match[1]} {float(match[2]) * 1000:.4g}", text)
    return scaled.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")


def main():
    case = sys.argv[1]
    if case == "known":
        spef = SPEF
    elif case == "femto":
        spef = in_femtofarads(SPEF)
    elif case == "missing":
        spef = re.sub(r"(?s)\*D_NET rst_n .*?\*END\n", "", SPEF)
    elif case == "garbled":
        spef = SPEF.replace("1 rst_n 0.0025", "1 rst_n 0.00.25")
    elif case == "total":
        spef = SPEF.replace("*D_NET q 0.0015", "*D_NET q 0.0030")
    elif case == "extra":
        spef = SPEF + "\n*D_NET stray 0.0001\n*CAP\n1 stray 0.0001\n*END\n"
    else:
        raise SystemExit(f"unknown case {case}")

    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "small.spef").write_text(spef)
        out = folder / "small.sp"
        result = subprocess.run(
            [sys.executable, str(CONVERT), str(NETLIST), str(CELLS), str(out), "--spef", str(folder / "small.spef")],
            capture_output=True,
            text=True,
        )
        print(result.stderr, end="")
        if result.returncode != 0:
            return result.returncode

        loads = {}
        for line in out.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("cw_"):
                if fields[2] != "vss" or fields[1] in loads:
                    print(f"unexpected capacitor: {line}", file=sys.stderr)
                    return 1
                loads[fields[1]] = float(fields[3]) * 1e15
        print(f"spef_caps = {len(loads)}")
        print(f"spef_total_ff = {sum(loads.values()):.6g}")
        for node in ("clk", "q", "state_0", "n0"):
            print(f"spef_c_{node}_ff = {loads.get(node, float('nan')):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
