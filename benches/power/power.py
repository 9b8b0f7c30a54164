import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import model_fit  # noqa: E402
import sta_power  # noqa: E402
from model_fit import MeasureError  # noqa: E402
from sta_power import ReportError  # noqa: E402

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", re.IGNORECASE)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+\.vvp)(")')
NGSPICE_TIMEOUT_S = 600
ROUTED = ROOT / "build" / "seq_flow" / "results" / "ihp-sg13g2" / "essgmf_seq" / "base"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# DECKS
# A bench file with its includes read in, relative to the file that names them. A
# file of cells whose subcircuits the netlist already holds is left out, so that
# the cells simulated are the ones that signoff gives, extracted where drawn.
def flatten(path, defined, parents=()):
    if path in parents:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise BenchError(f"{path.name}: {match.group(1)} not found")
        names = {name.lower() for name in SUBCKT.findall(target.read_text())}
        if names and names <= defined:
            lines.append(f"* {match.group(1)}: given by the netlist")
            continue
        lines += [f"* {match.group(1)}", *flatten(target, defined, (*parents, path))]
    return lines


def compose(name, workdir, netlist, header):
    path = ROOT / "benches" / name
    defined = {cell.lower() for cell in SUBCKT.findall(pathlib.Path(netlist).read_text())}
    title, *body = flatten(path, defined)
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"
    text = text.replace("$ROOT", str(ROOT))

    # ngspice lowers the case of a path in sim_args, so the model is linked here
    def link(match):
        model = pathlib.Path(match.group(2))
        if not model.is_file():
            raise BenchError(f"{model} is missing (make rtl)")
        place = workdir / f"cosim_{model.name}"
        place.unlink(missing_ok=True)
        place.symlink_to(model)
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return COSIM.sub(link, text)


def run_deck(name, text, workdir, names):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish in {NGSPICE_TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()
              or "aborted" in line.lower() or "failed!" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit code %d' % result.returncode])[0]}")
    return model_fit.figures(log, names)


# SEQUENCER POWER FROM OPENSTA
# The routed netlist in the kit's cell models under Icarus gives the activity of
# every net over the window, and OpenSTA weighs it with the typical Liberty and
# the extracted wire loads.
def run(command, workdir, log, what, extra=None):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600,
                                env={**os.environ, **(extra or {})})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} did not finish")
    text = result.stdout + result.stderr
    (workdir / log).write_text(text)
    if result.returncode != 0 or re.search(r"(?m)^Error", text):
        raise BenchError(f"{what} failed, see {log}")
    return text


def sequencer_sta(workdir, t_bias_ok_us):
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (ROUTED / name).is_file():
            raise BenchError(f"{ROUTED / name} is missing (make routed)")
    vvp = workdir / "seq_power_tb.vvp"
    vvp.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", "seq_power_tb", "-o", str(vvp), str(ROOT / "benches" / "power" / "seq_power_tb.sv"),
         str(ROUTED / "6_final.v"), str(KIT / "verilog" / "sg13g2_stdcell.v"), str(KIT / "verilog" / "sg13g2_udp.v")],
        workdir, "seq_power_build.log", "the sequencer's testbench build")
    (workdir / "seq_power.vcd").unlink(missing_ok=True)
    log = run(["vvp", "-n", str(vvp), f"+t_bias_ok={1000 * t_bias_ok_us:.3f}"], workdir, "seq_power_tb.log",
              "the sequencer's activity run")
    found = model_fit.figures(log, ["t_seq_ready_us", "window_us"])
    report = run(["sta", "-no_init", "-exit", str(ROOT / "benches" / "power" / "seq_power.tcl")], workdir,
                 "seq_power_sta.log", "OpenSTA's report_power", {"SEQ_ROUTED": str(ROUTED), "SEQ_LIBERTY": str(LIBERTY)})
    power = sta_power.sequencer_power(report)
    return {"t_seq_ready_us": found["t_seq_ready_us"], "window_us": found["window_us"],
            "p_seq_uw": power["total"] * 1e6, "p_seq_internal_uw": power["internal"] * 1e6,
            "p_seq_switching_uw": power["switching"] * 1e6, "p_seq_leakage_uw": power["leakage"] * 1e6}


def main():
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    header = environment("SIGNOFF_HEADER")

    # WHOLE FILTER
    names = ["t_bias_ok_us", "t_ready_us", "idd_ua", "iref_ua", "p_filter_uw", "drift_pct"]
    filter_part = run_deck("power", compose("power.sp", workdir, netlist, header), workdir, names)
    for name in names:
        print(f"{name} = {filter_part[name]:.6g}")

    # SEQUENCER
    seq_part = sequencer_sta(workdir, filter_part["t_bias_ok_us"])
    for name, value in seq_part.items():
        print(f"{name} = {value:.6g}")

    print(f"p_uw = {filter_part['p_filter_uw'] + seq_part['p_seq_uw']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ReportError, OSError, subprocess.SubprocessError) as failure:
        print(f"power: {failure}", file=sys.stderr)
        sys.exit(1)
