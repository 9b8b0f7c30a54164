import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import model_fit  # noqa: E402
from model_fit import MeasureError  # noqa: E402

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NGSPICE_TIMEOUT_S = 900
A3_SPAN = 0.2  # V, differential input range of the third-order fit
LIMIT_HD3_DBC = -35.0
# The bias comparator trips with the tails at 75 to 80% of their current (bias cell), and
# the supply current overshoots while the nodes charge, so bias_ok alone times the bias.
OK_FRAC = 0.8


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# DECKS
# A deck is the block bench's body after the kit header, the listed leaves as signoff
# gives them, the fixture and every cell file whose subcircuit the netlist lacks.
def compose(body_path, netlist, header, params):
    lines = body_path.read_text().splitlines()
    title, body = lines[0], lines[1:]
    defined = {name.lower() for name in SUBCKT.findall(pathlib.Path(netlist).read_text())}
    includes = [f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'fixture.sp'}"]
    for cell in sorted((ROOT / "cells").glob("*.sp")):
        names = {name.lower() for name in SUBCKT.findall(cell.read_text())}
        if names and not names & defined:
            includes.append(f".include {cell}")
    text = "\n".join([title, *includes, *body]) + "\n"
    for name, value in params.items():
        text, count = re.subn(rf"^(\.param\b.*\b{name})=\S+", rf"\g<1>={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{body_path.name} has no .param {name}")
    return text


def run_deck(name, text, workdir, names):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice did not finish")
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    # gmin and source stepping warnings are normal on the way to an operating point
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()
              or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit code %d' % result.returncode])[0]}")
    return model_fit.figures(log, names)


# WHOLE-FILTER DECKS
# a bench of the whole filter, with its own includes replaced by the ones above
def bench_body(workdir, name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^\s*\.include\b", line, re.IGNORECASE)]
    body = workdir / f"{name}_body.sp"
    body.write_text("\n".join(kept) + "\n")
    return body


# MODEL
def run_model(workdir, params_path, mode, values, trim, extra=()):
    source = [str(ROOT / "model" / "essgmf_model_tb.sv"), str(ROOT / "model" / "essgmf_model.sv")]
    vvp = workdir / "essgmf_model_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *source], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("model does not build: " + (build.stderr.strip().splitlines() or ["?"])[0])
    listing = workdir / f"model_{mode}_in.txt"
    listing.write_text("".join(f"{value:.9e}\n" for value in values))
    output = workdir / f"model_{mode}_out.txt"
    if output.exists():
        output.unlink()
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+params={params_path}", f"+mode={mode}", f"+list={listing}",
         f"+out={output}", f"+trim={trim}", *extra],
        capture_output=True, text=True, cwd=workdir, timeout=NGSPICE_TIMEOUT_S,
    )
    (workdir / f"model_{mode}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or not output.exists():
        raise BenchError(f"model run ({mode}) failed")
    rows = model_fit.columns(output.read_text(), 2 if mode == "ac" else 3)
    if len(rows) != len(values):
        raise BenchError(f"model run ({mode}) gave {len(rows)} of {len(values)} points")
    return rows


def model_f3db(workdir, params_path, trim, guess):
    dc = run_model(workdir, params_path, "ac", [0.0], trim)[0][1]
    coarse = [guess * (0.6 + 0.05 * k) for k in range(17)]
    points = [tuple(row) for row in run_model(workdir, params_path, "ac", coarse, trim)]
    first = model_fit.f3db(points, dc)
    fine = [first * (0.985 + 0.005 * k) for k in range(7)]
    points += [tuple(row) for row in run_model(workdir, params_path, "ac", fine, trim)]
    return model_fit.f3db(points, dc), dc


# HD3 at 200 kHz against the differential input amplitude; returns the input and output
# peak-to-peak swings at which it reaches the limit
def model_hd3(workdir, params_path, trim):
    amplitudes = [0.05 * 1.1 ** k for k in range(25)]
    rows = run_model(workdir, params_path, "hd3", amplitudes, trim)
    points = []
    gains = {}
    for amplitude, first, third in rows:
        if first <= 0 or third <= 0:
            raise BenchError("no tone at the output")
        hd3 = 20 * math.log10(third / first)
        points.append((amplitude, hd3))
        gains[amplitude] = first / amplitude
        print(f"hd3_{2000 * amplitude:.0f}mvpp_dbc = {hd3:.4g}")
    swing = model_fit.swing_at(points, LIMIT_HD3_DBC)
    below = max(amplitude for amplitude in gains if amplitude <= swing)
    return 2 * swing, 2 * swing * gains[below]


# PARAMETERS
def parameters(workdir, netlist, header, trim):
    cell_body = ROOT / "benches" / "model" / "cell.sp"
    names = ["gm_s", "go_s", "drift_v_s", "gm_phase_1m_deg"]
    cell = run_deck("cell", compose(cell_body, netlist, header, {"trim": trim}), workdir, names)
    points = model_fit.columns((workdir / "cell_dc.txt").read_text(), 2)
    c1, a3 = model_fit.third_order(points, A3_SPAN)
    if abs(abs(c1) - cell["gm_s"]) > 0.05 * cell["gm_s"]:
        raise BenchError(f"dc slope {abs(c1):.4g} S and ac Gm {cell['gm_s']:.4g} S disagree")

    # Gm at the ends of the trim range, for the model's trim pins
    low = run_deck("cell_trim0", compose(cell_body, netlist, header, {"trim": 0}), workdir, ["gm_s"])
    high = run_deck("cell_trim7", compose(cell_body, netlist, header, {"trim": 7}), workdir, ["gm_s"])
    gm_trim = (high["gm_s"] - low["gm_s"]) / 7 / cell["gm_s"]

    node_names = ["c_a1", "c_a2", "c_b1", "c_b2"]
    nodes = run_deck("nodes", compose(ROOT / "benches" / "model" / "nodes.sp", netlist, header, {"trim": trim}),
                     workdir, node_names)
    for name in node_names:
        if nodes[name] <= 0:
            raise BenchError(f"{name} is not positive")

    wake_names = ["i_pd", "v_out_pd", "v_cm_pd", "i_on", "v_cm", "v_out", "t_ok", "t_cm90",
                  "step_hi", "step_lo"]
    wake = run_deck("wake", compose(ROOT / "benches" / "model" / "wake.sp", netlist, header, {"trim": trim}),
                    workdir, wake_names)
    tau_bias = model_fit.bias_tau(wake["t_ok"], OK_FRAC)

    return {
        "gm": cell["gm_s"],
        "go": cell["go_s"],
        "a3": a3,
        "gm_trim": gm_trim,
        "trim_meas": float(trim),
        "c_a1": nodes["c_a1"],
        "c_a2": nodes["c_a2"],
        "c_b1": nodes["c_b1"],
        "c_b2": nodes["c_b2"],
        "v_cm": wake["v_cm"],
        "v_out": wake["v_out"],
        "tau_bias": tau_bias,
        "ok_frac": OK_FRAC,
        "tau_cm": model_fit.cm_tau(tau_bias, wake["t_cm90"]),
        "step_rel": model_fit.release_step(wake["step_hi"], wake["step_lo"]),
        "drift": cell["drift_v_s"],
        "i_on": wake["i_on"],
        "i_pd": wake["i_pd"],
        "v_out_pd": wake["v_out_pd"],
        "v_cm_pd": wake["v_cm_pd"],
    }, cell["gm_phase_1m_deg"]


# PRINTED PARAMETERS
SHOWN = [
    ("gm", "model_gm_us", 1e6), ("go", "model_go_us", 1e6), ("a3", "model_a3_per_v2", 1),
    ("gm_trim", "model_gm_trim_pct", 100), ("c_a1", "model_c_a1_pf", 1e12), ("c_a2", "model_c_a2_pf", 1e12),
    ("c_b1", "model_c_b1_pf", 1e12), ("c_b2", "model_c_b2_pf", 1e12), ("v_cm", "model_vcm_v", 1),
    ("v_out", "model_vout_v", 1), ("tau_bias", "model_tau_bias_us", 1e6),
    ("tau_cm", "model_tau_cm_us", 1e6), ("step_rel", "model_step_rel_mv", 1e3),
    ("drift", "model_drift_mv_us", 1e-3), ("i_on", "model_i_on_ua", 1e6), ("i_pd", "model_i_pd_ua", 1e6),
    ("v_out_pd", "model_vout_pd_v", 1), ("v_cm_pd", "model_vcm_pd_v", 1),
]


def main():
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    header = environment("SIGNOFF_HEADER")
    trim = int(float(os.environ.get("SIGNOFF_TRIM", "4")))
    mode = sys.argv[1] if len(sys.argv) > 1 else "f3db"

    params, gm_phase = parameters(workdir, netlist, header, trim)
    params_path = workdir / "essgmf_model.params"
    params_path.write_text("".join(f"{name} {value:.9e}\n" for name, value in params.items()))
    for key, name, scale in SHOWN:
        print(f"{name} = {params[key] * scale:.6g}")
    print(f"gm_phase_1m_deg = {gm_phase:.4g}")

    if mode == "f3db":
        names = ["f3db_mhz", "dc_gain_db"]
        ac = run_deck("ac", compose(bench_body(workdir, "ac"), netlist, header, {"trim": trim}), workdir, names)
        f_model, dc_model = model_f3db(workdir, params_path, trim, ac["f3db_mhz"] * 1e6)
        print(f"model_f3db_mhz = {f_model / 1e6:.6g}")
        print(f"transistor_f3db_mhz = {ac['f3db_mhz']:.6g}")
        print(f"model_dc_gain_db = {20 * math.log10(dc_model):.4g}")
        print(f"transistor_dc_gain_db = {ac['dc_gain_db']:.4g}")
        print(f"f3db_err_pct = {model_fit.error_pct(f_model, ac['f3db_mhz'] * 1e6):.4g}")

    elif mode in ("hd3", "dr"):
        swing, out_swing = model_hd3(workdir, params_path, trim)
        print(f"swing_35dbc_mvpp = {1000 * swing:.4g}")
        print(f"out_swing_35dbc_mvpp = {1000 * out_swing:.4g}")
        if mode == "dr":
            noise = run_deck("noise", compose(bench_body(workdir, "noise"), netlist, header, {"trim": trim}), workdir, ["vn_uvrms"])
            print(f"noise_uvrms = {noise['vn_uvrms']:.4g}")
            print(f"dr_db = {model_fit.dynamic_range_db(out_swing, noise['vn_uvrms'] * 1e-6):.4g}")

    else:
        raise BenchError(f"unknown mode {mode}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
