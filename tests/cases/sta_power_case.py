import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import sta_power  # noqa: E402

# A report in the form that the power bench's OpenSTA script writes: activity
# annotation, then report_power with 6 digits.
REPORT = """Annotated 611 pin activities.
== annotation
vcd           611
unannotated     0
== power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.187685e-05 5.592537e-08 1.176948e-08 2.194454e-05  67.9%
Combinational        2.033448e-06 1.340353e-06 3.772897e-08 3.411529e-06  10.6%
Clock                3.575459e-06 3.380402e-06 2.141964e-09 6.958003e-06  21.5%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.748575e-05 4.776678e-06 5.164042e-08 3.231407e-05 100.0%
                            85.1%        14.8%         0.2%
== end
"""

CASES = {
    "known": REPORT,
    "unannotated": REPORT.replace("unannotated     0", "unannotated    12"),
    "missing": REPORT.replace("Total                2.7", "Tot al               2.7"),
    "garbled": REPORT.replace("4.776678e-06 5.164042e-08 3.231407e-05", "4.776678e-06 5.1640x2e-08 3.231407e-05"),
    "stopped": REPORT[: REPORT.index("== power")],
    "parts": REPORT.replace("2.748575e-05 4.776678e-06", "5.497150e-05 4.776678e-06"),
}


def main():
    try:
        power = sta_power.sequencer_power(CASES[sys.argv[1]])
    except sta_power.ReportError as failure:
        print(f"Error: {failure}")
        return 1
    print(f"sta_total_uw = {power['total'] * 1e6:.6g}")
    print(f"sta_internal_uw = {power['internal'] * 1e6:.6g}")
    print(f"sta_switching_uw = {power['switching'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
