import math
import re

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# FIGURES
def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} = {match.group(2)} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return found


def columns(text, count):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"unreadable line: {line.strip()}")
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"expected {count} numbers: {line.strip()}")
        rows.append(values)
    return rows


# THIRD-ORDER TERM
# Least squares of i = c1 v + c3 v^3 + c5 v^5 over |v| <= span; a3 = -c3/c1, so that
# i = Gm (v - a3 v^3) near the origin. The fifth-order term keeps the swing's ends out of c3.
def third_order(points, span):
    used = [(v, i) for v, i in points if abs(v) <= span * (1 + 1e-9)]
    if len(used) < 7:
        raise MeasureError("too few points for the third-order fit")
    powers = (1, 3, 5)
    matrix = [[sum(v ** (p + q) for v, _ in used) for q in powers] for p in powers]
    vector = [sum(i * v ** p for v, i in used) for p in powers]
    c1, c3, _ = solve(matrix, vector)
    if c1 == 0:
        raise MeasureError("no linear term")
    return c1, -c3 / c1


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if rows[pivot][col] == 0:
            raise MeasureError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


# BIAS START-UP
# first order from enable, so bias_ok at the fraction ok_frac of the final current
# gives tau = t_ok / ln(1 / (1 - ok_frac))
def bias_tau(t_ok, ok_frac):
    if t_ok <= 0:
        raise MeasureError("bias_ok time must be positive")
    if not 0 < ok_frac < 1:
        raise MeasureError("bias_ok fraction must lie between 0 and 1")
    return t_ok / math.log(1 / (1 - ok_frac))


# The output common mode follows the bias through a first-order loop of its own:
# c(t) = 1 - (tb e^(-t/tb) - tc e^(-t/tc)) / (tb - tc). Returns tc for c(t90) = 0.9.
def cm_tau(tau_bias, t90):
    def reached(tc):
        if abs(tc - tau_bias) < 1e-6 * tau_bias:
            tc = tau_bias * (1 + 1e-6)
        return 1 - (tau_bias * math.exp(-t90 / tau_bias) - tc * math.exp(-t90 / tc)) / (tau_bias - tc)

    if t90 <= 0:
        raise MeasureError("settling time must be positive")
    low, high = 1e-12, t90
    if reached(low) <= 0.9:
        return low
    for _ in range(200):
        middle = math.sqrt(low * high)
        if reached(middle) > 0.9:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# RELEASE STEP
# the larger excursion of the two, with its sign
def release_step(high, low):
    return high if abs(high) >= abs(low) else low


# RESPONSE
# -3 dB frequency from (f, gain) pairs against the gain at dc, interpolated in dB
# over log f between the last point above and the first below
def f3db(points, dc_gain):
    if dc_gain <= 0:
        raise MeasureError("dc gain must be positive")
    ordered = sorted(points)
    target = 20 * math.log10(dc_gain) - 3
    previous = None
    for frequency, gain in ordered:
        if frequency <= 0 or gain <= 0:
            raise MeasureError("frequency and gain must be positive")
        level = 20 * math.log10(gain)
        if level < target:
            if previous is None:
                raise MeasureError("response starts below -3 dB")
            f0, l0 = previous
            fraction = (l0 - target) / (l0 - level)
            return math.exp(math.log(f0) + fraction * (math.log(frequency) - math.log(f0)))
        previous = (frequency, level)
    raise MeasureError("response never falls 3 dB")


def error_pct(model, reference):
    if reference <= 0 or model <= 0:
        raise MeasureError("frequencies must be positive")
    return 100 * abs(model - reference) / reference


# HD3 AGAINST AMPLITUDE
# largest amplitude at which hd3 is still at or below the limit, interpolated in dB
# between the two points around the first crossing
def swing_at(points, limit_db):
    ordered = sorted(points)
    if not ordered or ordered[0][1] > limit_db:
        raise MeasureError("hd3 above the limit at the smallest amplitude")
    for (a0, h0), (a1, h1) in zip(ordered, ordered[1:]):
        if h1 > limit_db:
            fraction = (limit_db - h0) / (h1 - h0)
            return math.exp(math.log(a0) + fraction * (math.log(a1) - math.log(a0)))
    raise MeasureError("hd3 never reaches the limit")


# DYNAMIC RANGE
# largest sine (peak-to-peak) against the integrated rms noise
def dynamic_range_db(swing_pp, noise_rms):
    if swing_pp <= 0 or noise_rms <= 0:
        raise MeasureError("swing and noise must be positive")
    return 20 * math.log10(swing_pp / (2 * math.sqrt(2)) / noise_rms)
