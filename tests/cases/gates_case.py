import pathlib
import subprocess
import sys
import tempfile

# Runs the gate-netlist converter on gates_small.v (four kit cells, an escaped
# bus bit, an open pin, a tie cell and an assigned output port) against the
# port lines of gates_cells.sp, and compares its subcircuit with gates_small.sp.
# The clock tree's dummy load (an inverter with no output) is kept, a fill cell
# is dropped, and the ports can be put in another order, but not lose one.
HERE = pathlib.Path(__file__).resolve().parent
CONVERT = HERE.parents[1] / "tools" / "gates_to_spice.py"
CELLS = HERE / "gates_cells.sp"
NETLIST = (HERE / "gates_small.v").read_text()


def main():
    case = sys.argv[1]
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        netlist = folder / "small.v"
        out = folder / "small.sp"
        extra = []
        if case == "known":
            netlist.write_text(NETLIST)
        elif case == "garbled":
            netlist.write_text(NETLIST[: NETLIST.index("sg13g2_tiehi")])
        elif case in ("dummy_load", "fill"):
            added = {"dummy_load": "  sg13g2_inv_1 clkload0 (.A(clk));\n",
                     "fill": "  sg13g2_fill_1 FILLER_0_0 ();\n"}[case]
            netlist.write_text(NETLIST.replace("endmodule", added + "endmodule"))
        elif case in ("ports", "ports_short"):
            netlist.write_text(NETLIST)
            extra = ["--ports", "q_hi,q,rst_n,clk" if case == "ports" else "q,rst_n,clk"]
        elif case == "missing_pin":
            netlist.write_text(NETLIST.replace(",\n    .RESET_B(rst_n)", ""))
        elif case == "unlisted":
            netlist.write_text(NETLIST)
            config = folder / "listed.toml"
            config.write_text('[library]\ncells = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]\n')
            extra = ["--listed", str(config)]
        elif case != "missing":
            raise SystemExit(f"unknown case {case}")

        result = subprocess.run(
            [sys.executable, str(CONVERT), str(netlist), str(CELLS), str(out), *extra],
            capture_output=True,
            text=True,
        )
        print(result.stderr, end="")
        if result.returncode != 0:
            return result.returncode

        written = [line for line in out.read_text().splitlines() if not line.startswith("*")]
        expected = (HERE / "gates_small.sp").read_text().splitlines()
        differ = sum(a != b for a, b in zip(written, expected)) + abs(len(written) - len(expected))
        print(f"gates_lines_differ = {differ}")
        print(f"gates_instances = {sum(line.startswith('x') for line in written)}")
        print(f"gates_q_hi_port = {written[0].split()[2:].index('q_hi')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
