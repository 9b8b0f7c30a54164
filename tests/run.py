#!/usr/bin/env python3

import pathlib
import re
import subprocess
import sys
import tomllib

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
TIMEOUT_S = 300


# A case runs an ngspice deck, or a script with its arguments (script, args),
# for which a non-zero exit counts as the error.
def run_deck(case):
    if "script" in case:
        command = [sys.executable, case["script"], *case.get("args", [])]
    else:
        command = ["ngspice", "-b", case["deck"]]
    result = subprocess.run(
        command,
        cwd=CASES,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_S,
    )
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if "script" in case and result.returncode != 0:
        errors.append(f"exit code {result.returncode}")
    return result.returncode, figures, errors


def label(case):
    if "script" in case:
        return " ".join([case["script"], *case.get("args", [])])
    return case["deck"]


# A failing case passes only on an ngspice error with none of its figures printed.
def judge(case):
    try:
        code, figures, errors = run_deck(case)
    except (subprocess.TimeoutExpired, FileNotFoundError) as failure:
        return [f"could not run: {failure}"]

    problems = []
    if case.get("fails"):
        if not errors:
            problems.append("no error was reported")
        for name in case.get("figures", []):
            if name in figures:
                problems.append(f"{name} was printed ({figures[name][0]})")
        return problems

    if errors:
        problems.append(f"ngspice error: {errors[0]}")
    if code != 0:
        problems.append(f"ngspice exit code {code}")
    for name, (value, tolerance) in case["expect"].items():
        printed = figures.get(name, [])
        if len(printed) != 1:
            problems.append(f"{name} printed {len(printed)} times")
            continue
        try:
            seen = float(printed[0])
        except ValueError:
            problems.append(f"{name} = {printed[0]} is not a number")
            continue
        if not abs(seen - value) <= tolerance:
            problems.append(f"{name} = {seen:.6g}, expected {value} +/- {tolerance}")
    return problems


def main():
    cases = tomllib.loads((CASES / "cases.toml").read_text())["case"]
    passed = failed = missed = 0
    for case in cases:
        problems = judge(case)
        if not problems:
            passed += 1
            print(f"pass  {label(case)}")
        elif "miss" in case:
            missed += 1
            print(f"miss  {label(case)}: {'; '.join(problems)} (listed: {case['miss']})")
        else:
            failed += 1
            print(f"FAIL  {label(case)}: {'; '.join(problems)}")
    print(f"{passed} passed, {failed} failed, {missed} listed misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
