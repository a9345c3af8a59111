"""Code-density linearity (DNL, INL, missing codes) of the converter from a triangular input.

A triangle (or ramp) that sweeps the input range evenly gives each code a number of hits in
proportion to its bin width. With h_k the hits of code k, over the inner codes
k = first + 1 .. last - 1 (the codes at and beyond the range's ends, first and last, have open
bins and are left out):

    h_mean = sum(h_k) / (number of inner codes)
    DNL_k  = h_k / h_mean - 1                      (LSB; a missing code has DNL -1)
    INL_k  = DNL_(first+1) + ... + DNL_k           (LSB; the upper edge of code k against the
                                                    line through the inner codes' outer edges)

dnl_lsb and inl_lsb are the largest |DNL_k| and |INL_k|; a missing code is an inner code with
no hit.

Resolution bound: a sampled triangle places each bin's edges to within one sample, so a code's
count is known to +-1 hit, or 1 / h_mean LSB. At least 20 hits a code on average (MIN_HITS)
keeps that at 0.05 LSB, half the 0.1 LSB to be resolved; fewer raises.

Command line:  python3 -m measure.density FILE --first A --last B
FILE holds the run's codes as integers (whitespace or line separated). Prints dnl_lsb,
inl_lsb and missing_codes as "name = number" lines and the missing codes on a "#" line. An
empty, garbled or out-of-range input, or too few hits, exits non-zero.
"""
import argparse
import sys
from dataclasses import dataclass

import numpy as np

CODE_MAX = 255
MIN_HITS = 20


class DensityError(ValueError):
    """The codes cannot give a code-density result (empty, garbled, out of range, too few)."""


@dataclass
class Density:
    codes: np.ndarray      # the inner codes, first + 1 .. last - 1
    hits: np.ndarray       # h_k of each inner code
    dnl: np.ndarray        # LSB, one a code
    inl: np.ndarray        # LSB, one a code
    dnl_lsb: float         # max |DNL|
    inl_lsb: float         # max |INL|
    missing: list          # inner codes with no hit


def _code(v, where):
    """One code as an int, or DensityError: no bools, no fractions, no text but digits."""
    if isinstance(v, (bool, np.bool_)):
        raise DensityError(f"{where} = {v!r} is not a code")
    if isinstance(v, (int, np.integer)):
        c = int(v)
    elif isinstance(v, (float, np.floating)):
        if not np.isfinite(v) or v != int(v):
            raise DensityError(f"{where} = {v!r} is not a whole code")
        c = int(v)
    elif isinstance(v, str):
        t = v.strip()
        if not t.lstrip("-").isdigit():
            raise DensityError(f"{where} = {v!r} is not a code")
        c = int(t)
    else:
        raise DensityError(f"{where} = {v!r} is not a code")
    if c < 0 or c > CODE_MAX:
        raise DensityError(f"{where} = {c} lies outside 0..{CODE_MAX}")
    return c


def code_density(codes, first, last, min_hits=MIN_HITS):
    """DNL, INL and missing codes of a run's codes; first and last are the range's end codes."""
    first = _code(first, "first")
    last = _code(last, "last")
    if last - first < 2:
        raise DensityError(f"first {first} and last {last} leave no inner code")
    try:
        seq = list(codes)
    except TypeError:
        raise DensityError("the codes are not a sequence")
    if not seq:
        raise DensityError("no codes")
    c = np.array([_code(v, f"code[{i}]") for i, v in enumerate(seq)], dtype=int)
    inner = np.arange(first + 1, last)
    hits = np.bincount(c, minlength=CODE_MAX + 1)[inner].astype(float)
    h_mean = hits.sum() / inner.size
    if h_mean < min_hits:
        raise DensityError(f"{h_mean:.1f} hits a code on average, fewer than {min_hits}: "
                           f"one hit would be more than {1 / min_hits:.2f} LSB")
    dnl = hits / h_mean - 1.0
    inl = np.cumsum(dnl)
    return Density(codes=inner, hits=hits, dnl=dnl, inl=inl,
                   dnl_lsb=float(np.max(np.abs(dnl))), inl_lsb=float(np.max(np.abs(inl))),
                   missing=[int(k) for k in inner[hits == 0]])


def read_codes(path):
    """The codes of a file, whitespace or line separated, as strings for code_density."""
    try:
        with open(path) as f:
            return f.read().split()
    except OSError as e:
        raise DensityError(f"cannot read {path}: {e}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="code-density DNL, INL and missing codes")
    ap.add_argument("file")
    ap.add_argument("--first", type=int, required=True, help="the lowest code the input reaches")
    ap.add_argument("--last", type=int, required=True, help="the highest code the input reaches")
    ap.add_argument("--min-hits", type=float, default=MIN_HITS)
    a = ap.parse_args(argv)
    try:
        r = code_density(read_codes(a.file), a.first, a.last, a.min_hits)
    except DensityError as e:
        print(f"density: {e}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {r.dnl_lsb:.4f}")
    print(f"inl_lsb = {r.inl_lsb:.4f}")
    print(f"missing_codes = {len(r.missing)}")
    print("# missing: " + (" ".join(str(k) for k in r.missing) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
