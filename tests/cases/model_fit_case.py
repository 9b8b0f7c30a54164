import cmath
import math
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import model_fit  # noqa: E402

# Known answers for the model bench's own figures, each case named by its first argument.


# Fourth-order Butterworth of -3 dB frequency f0, as the product of its two biquads
def butterworth(frequency, f0, gain):
    s = 1j * frequency / f0
    response = gain
    for q in (0.541196, 1.306563):
        response /= s * s + s / q + 1
    return abs(response)


def cubic_points(gm, a3, fifth):
    points = []
    for k in range(-60, 61):
        v = 0.005 * k
        points.append((v, gm * (v - a3 * v ** 3) + fifth * v ** 5))
    return points


def show(name, value):
    print(f"{name} = {value:.6g}")


# CASES
def fit_known():
    gm, a3 = model_fit.third_order(cubic_points(15e-6, 0.6, 2e-6), 0.2)
    show("fit_gm_us", 1e6 * gm)
    show("fit_a3", a3)


def fit_inverted():
    # a cell whose current is taken with the opposite sign and that expands
    gm, a3 = model_fit.third_order(cubic_points(-12e-6, -0.4, 0.0), 0.2)
    show("inv_gm_us", 1e6 * gm)
    show("inv_a3", a3)


def fit_few():
    gm, a3 = model_fit.third_order(cubic_points(15e-6, 0.6, 0.0)[55:60], 0.2)
    show("few_a3", a3)


def bias_known():
    show("bias_tau_us", 1e6 * model_fit.bias_tau(0.2e-6, 0.8))


def bias_fraction():
    show("bad_tau_us", 1e6 * model_fit.bias_tau(0.2e-6, 1.2))


def cm_known():
    tau_bias, tau_cm = 0.1e-6, 0.15e-6
    t90 = 0.0
    while True:
        t90 += 1e-11
        reached = 1 - (tau_bias * math.exp(-t90 / tau_bias) - tau_cm * math.exp(-t90 / tau_cm)) / (tau_bias - tau_cm)
        if reached >= 0.9:
            break
    show("cm_tau_us", 1e6 * model_fit.cm_tau(tau_bias, t90))


def step_order():
    show("step_low_first_mv", 1e3 * model_fit.release_step(2e-3, -9e-3))
    show("step_high_first_mv", 1e3 * model_fit.release_step(9e-3, -2e-3))


def f3db_known():
    points = [(f, butterworth(f, 1.0e6, 0.97)) for f in [0.6e6 + 0.05e6 * k for k in range(17)]]
    show("f3db_mhz", model_fit.f3db(points, 0.97) / 1e6)
    show("f3db_reversed_mhz", model_fit.f3db(list(reversed(points)), 0.97) / 1e6)


def f3db_flat():
    points = [(f, 0.97) for f in [0.6e6 + 0.05e6 * k for k in range(17)]]
    show("flat_mhz", model_fit.f3db(points, 0.97) / 1e6)


def error_order():
    show("err_high_pct", model_fit.error_pct(1.1e6, 1.0e6))
    show("err_low_pct", model_fit.error_pct(1.0e6, 1.1e6))


def swing_known():
    points = [(a, -60 + 40 * math.log10(a / 0.1)) for a in [0.05 * 1.1 ** k for k in range(30)]]
    show("swing_v", model_fit.swing_at(points, -35))
    show("swing_reversed_v", model_fit.swing_at(list(reversed(points)), -35))


def swing_never():
    points = [(a, -60.0) for a in [0.05 * 1.1 ** k for k in range(10)]]
    show("never_v", model_fit.swing_at(points, -35))


def dr_known():
    show("dr_db", model_fit.dynamic_range_db(0.2828427, 10e-6))


def dr_no_noise():
    show("dr_zero_db", model_fit.dynamic_range_db(0.5, 0.0))


def figures_missing():
    found = model_fit.figures("gm_s = 1.5e-05\n", ["gm_s", "go_s"])
    show("missing_gm", found["gm_s"])


def figures_garbled():
    found = model_fit.figures("gm_s = 1.5e-05,0\ngo_s = 1e-7\n", ["gm_s", "go_s"])
    show("garbled_gm", found["gm_s"])


def columns_garbled():
    rows = model_fit.columns("0.1 1e-6\n0.2 nan\n", 2)
    show("columns_rows", len(rows))


# MODEL TESTBENCH
# An ideal Butterworth model (Go = 0, no third-order term): -3 dB at exactly 1 MHz and
# unity gain, so the testbench's correlation and the f3db search have a known answer.
IDEAL = {
    "gm": 2 * math.pi * 1e6 * 2.5e-12,
    "go": 0.0,
    "a3": 0.0,
    "c_a1": 2.5e-12 / 0.541196,
    "c_a2": 2.5e-12 * 0.541196,
    "c_b1": 2.5e-12 / 1.306563,
    "c_b2": 2.5e-12 * 1.306563,
}


def run_tb(folder, params_text, mode, values):
    vvp = folder / "tb.vvp"
    source = [str(ROOT / "model" / "essgmf_model_tb.sv"), str(ROOT / "model" / "essgmf_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *source], check=True)
    params = folder / "ideal.params"
    if params_text is not None:
        params.write_text(params_text)
    listing = folder / "in.txt"
    listing.write_text("".join(f"{value}\n" for value in values))
    out = folder / "out.txt"
    result = subprocess.run(
        ["vvp", "-n", str(vvp), f"+params={params}", f"+mode={mode}", f"+list={listing}", f"+out={out}"],
        capture_output=True, text=True,
    )
    if result.returncode != 0 or "FATAL" in result.stdout or not out.exists():
        raise model_fit.MeasureError("model testbench failed")
    return model_fit.columns(out.read_text(), 2 if mode == "ac" else 3)


def ideal_text():
    return "".join(f"{name} {value:.9e}\n" for name, value in IDEAL.items())


def tb_ideal():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        rows = run_tb(folder, ideal_text(), "ac", [0.0, 0.5e6, 0.9e6, 0.95e6, 1.0e6, 1.05e6, 1.1e6, 1.5e6])
        dc = rows[0][1]
        show("tb_dc_gain", dc)
        show("tb_gain_1m5", rows[-1][1])
        show("tb_f3db_mhz", model_fit.f3db([tuple(row) for row in rows[1:]], dc) / 1e6)


def tb_hd3_linear():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (amplitude, first, third), = run_tb(folder, ideal_text(), "hd3", [0.2])
        show("tb_fund_gain", first / amplitude)
        show("tb_hd3_below_120", 1.0 if 20 * math.log10(max(third, 1e-30) / first) < -120 else 0.0)


def tb_garbled():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        rows = run_tb(folder, "gm 1e-5\nc_a1 four\n", "ac", [0.0])
        show("tb_garbled_gain", rows[0][1])


def tb_unknown():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        rows = run_tb(folder, "gm 1e-5\ncap_a1 4e-12\n", "ac", [0.0])
        show("tb_unknown_gain", rows[0][1])


def tb_missing():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        rows = run_tb(folder, None, "ac", [0.0])
        show("tb_missing_gain", rows[0][1])


if __name__ == "__main__":
    try:
        globals()[sys.argv[1]]()
    except (model_fit.MeasureError, subprocess.CalledProcessError) as failure:
        print(f"model_fit_case: {failure}", file=sys.stderr)
        sys.exit(1)
