"""Gain and offset of the converter from the nine-level DC bench, and errors against that line.

The converter's transfer is fitted as  code = gain * vin + offset  (least squares over the DC
levels; gain in codes per volt). An error in LSB is  code - (gain * vin + offset): 1 LSB is the
converter's own code step, fitted on the DC bench. `worst` picks the largest magnitude.

Command line:  python3 -m measure.fit FILE.csv   (columns vin_v,code; one row a level)
prints gain, offset and the worst residual as "name = number" lines. A missing file, a
garbled row, fewer than three levels, or a fit that cannot be made exits non-zero.
"""
import csv
import math
import sys


class FitError(ValueError):
    """The input cannot give a fit (missing, garbled, too short or degenerate)."""


def _numbers(seq, name):
    out = []
    for i, v in enumerate(seq):
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise FitError(f"{name}[{i}] = {v!r} is not a number")
        if not math.isfinite(f):
            raise FitError(f"{name}[{i}] = {v!r} is not finite")
        out.append(f)
    return out


def fit_line(vin, code):
    """Least-squares gain (codes/V) and offset (codes) of code against vin."""
    x = _numbers(vin, "vin")
    y = _numbers(code, "code")
    if len(x) != len(y):
        raise FitError(f"{len(x)} inputs but {len(y)} codes")
    if len(x) < 3:
        raise FitError(f"{len(x)} levels: a fit needs at least 3")
    n = len(x)
    mx = sum(x) / n
    my = sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx <= 0.0:
        raise FitError("every level has the same input")
    sxy = sum((a - mx) * (b - my) for a, b in zip(x, y))
    gain = sxy / sxx
    return gain, my - gain * mx


def errors_lsb(vin, code, gain, offset):
    """code - (gain*vin + offset) for each pair, in LSB."""
    x = _numbers(vin, "vin")
    y = _numbers(code, "code")
    if len(x) != len(y) or not x:
        raise FitError("inputs and codes must be non-empty and of equal length")
    return [b - (gain * a + offset) for a, b in zip(x, y)]


def worst(values):
    """The value of largest magnitude (its sign kept)."""
    v = _numbers(values, "value")
    if not v:
        raise FitError("no values")
    return max(v, key=abs)


def read_levels(path):
    """Rows vin_v,code of a CSV file with that header."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise FitError(f"cannot read {path}: {e}")
    if not rows or "vin_v" not in rows[0] or "code" not in rows[0]:
        raise FitError(f"{path}: needs the columns vin_v,code")
    return [r["vin_v"] for r in rows], [r["code"] for r in rows]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.fit FILE.csv", file=sys.stderr)
        return 2
    try:
        vin, code = read_levels(argv[1])
        gain, offset = fit_line(vin, code)
        err = worst(errors_lsb(vin, code, gain, offset))
    except FitError as e:
        print(f"fit: {e}", file=sys.stderr)
        return 1
    print(f"gain_codes_per_v = {gain:.6g}")
    print(f"offset_codes = {offset:.6g}")
    print(f"err_lsb = {abs(err):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
