"""SNDR of a sampled sine within a band (codes or volts), with SFDR and THD as extra figures.

With X_k the DFT of the N samples (after the window w, if any) and one-sided bin powers
P_k = 2 |X_k|^2 (P_0 and P_(N/2) once), bins k at f_k = k fs / N:

    signal  S = sum of P_k over the fundamental's bins
    noise   D = sum of P_k over every other bin from the first bin above DC to the band edge
                (f_k <= band)
    SNDR    = 10 log10(S / D)                                  dB
    SFDR    = 10 log10(S / largest other spur in the band)     dB
    THD     = 10 log10(harmonics 2..9 that land in the band, aliases included / S)   dB

Coherent record (the project's default: fin N / fs a whole number of cycles, odd or coprime
with N, e.g. 24.8 kHz at 2 MS/s is 31 cycles in 2500 samples): no window; the fundamental is
its one bin, DC is bin 0.
Non-coherent record: a 4-term Blackman-Harris window (sidelobes below -92 dB); its main lobe is
4 bins each side, so the fundamental is the 9 bins about the nearest bin, a spur or harmonic the
9 bins about its own, and DC leaks into bins 0 to 3 (the first bin above DC is 4). The noise that
falls in the fundamental's and DC's lobes is counted as the mean of the other band bins (it
would otherwise be lost from D: 12 bins of 312 at 2500 samples, 0.2 dB).

The ideal N-bit quantiser's full-scale sine gives 6.02 N + 1.76 dB over fs / 2; in a band B the
white part of its error gives 10 log10(fs / (2 B)) more (6.02 dB for 250 kHz at 2 MS/s).

Command line:  python3 -m measure.sndr FILE --fin HZ [--fs 2e6] [--band 250e3]
FILE holds one sample a line. Prints sndr_db, sfdr_db and thd_db as "name = number" lines. A
garbled or too short record, a band above fs / 2, or no fundamental at fin exits non-zero.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

FS = 2.0e6
BAND = 250.0e3
LOBE = 4              # Blackman-Harris main lobe half width, bins
MIN_NOISE_BINS = 64   # one sigma of a noise estimate from M bins is about 4.34 / sqrt(M) dB
HARMONICS = range(2, 10)


class SndrError(ValueError):
    """The record cannot give an SNDR (garbled, too short, no fundamental, band past fs / 2)."""


@dataclass
class Sndr:
    sndr_db: float
    sfdr_db: float
    thd_db: float
    coherent: bool
    cycles: float          # fin N / fs
    signal_bins: list      # the fundamental's bins
    noise_bins: int        # bins counted in D


def blackman_harris(n):
    """4-term Blackman-Harris window (periodic)."""
    k = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def _samples(x):
    try:
        a = np.asarray(list(x), dtype=float)
    except (TypeError, ValueError):
        raise SndrError("the samples are not all numbers")
    if a.ndim != 1:
        raise SndrError("the samples are not one record")
    if a.size == 0:
        raise SndrError("no samples")
    if not np.all(np.isfinite(a)):
        raise SndrError("a sample is not finite")
    return a


def sndr(x, fin, fs=FS, band=BAND):
    """SNDR, SFDR and THD (dB) of the samples x of a sine at fin, within 0 < f <= band."""
    a = _samples(x)
    n = a.size
    if not (fs > 0 and math.isfinite(fs)):
        raise SndrError(f"fs = {fs} is not a sample rate")
    if not (0 < band <= fs / 2):
        raise SndrError(f"band {band:g} Hz is not within 0 .. fs / 2 = {fs / 2:g} Hz")
    if not (0 < fin <= band):
        raise SndrError(f"fin {fin:g} Hz lies outside the band 0 .. {band:g} Hz")
    cycles = fin * n / fs
    coherent = abs(cycles - round(cycles)) < 1e-6
    lobe = 0 if coherent else LOBE
    kb = int(math.floor(band * n / fs + 1e-9))          # last bin in the band
    k0 = int(round(cycles))                             # the fundamental's bin
    dc = {0} if coherent else set(range(LOBE))          # DC and its leakage (bins 0 .. 3)
    sig = [k for k in range(k0 - lobe, k0 + lobe + 1)]
    if min(sig) <= max(dc) or max(sig) > kb:
        raise SndrError(f"fin sits {cycles:.2f} bins from DC in a band of {kb} bins: "
                        "the record is too short for it")
    band_bins = [k for k in range(1, kb + 1) if k not in dc]
    noise = [k for k in band_bins if k not in sig]
    if len(noise) < MIN_NOISE_BINS:
        raise SndrError(f"{len(noise)} noise bins in the band, fewer than {MIN_NOISE_BINS}: "
                        "the record is too short")

    w = np.ones(n) if coherent else blackman_harris(n)
    X = np.fft.rfft((a - a.mean()) * w)
    p = 2.0 * np.abs(X) ** 2
    p[0] /= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0

    # the fundamental must be the band's largest line, at fin
    inband = np.array(band_bins)
    kpk = int(inband[np.argmax(p[inband])])
    if abs(kpk - cycles) > lobe + 0.5:
        raise SndrError(f"the band's largest line is at {kpk * fs / n:g} Hz, "
                        f"not at fin = {fin:g} Hz")

    s = float(p[sig].sum())
    d = float(p[noise].sum())
    if not coherent:
        d *= len(band_bins) / len(noise)
    if s <= 0 or d <= 0:
        raise SndrError("no signal or no noise power: the record is degenerate")

    # spurs: the largest bin (or lobe) among the noise bins
    kspur = int(max(noise, key=lambda k: p[k]))
    spur = float(sum(p[k] for k in range(kspur - lobe, kspur + lobe + 1)
                     if k in noise)) if lobe else float(p[kspur])

    # harmonics h fin, folded about fs / 2, that land in the band
    harm = 0.0
    seen = set()
    for h in HARMONICS:
        fh = (h * fin) % fs
        if fh > fs / 2:
            fh = fs - fh
        kh = int(round(fh * n / fs))
        if kh in seen or kh not in noise:
            continue
        seen.add(kh)
        harm += float(sum(p[k] for k in range(kh - lobe, kh + lobe + 1) if k in noise))
    thd = 10 * math.log10(harm / s) if harm > 0 else -math.inf
    return Sndr(sndr_db=10 * math.log10(s / d), sfdr_db=10 * math.log10(s / spur),
                thd_db=thd, coherent=coherent, cycles=cycles, signal_bins=sig,
                noise_bins=len(noise))


def read_samples(path):
    try:
        with open(path) as f:
            return [t for t in f.read().split()]
    except OSError as e:
        raise SndrError(f"cannot read {path}: {e}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR, SFDR and THD of a sampled sine in a band")
    ap.add_argument("file")
    ap.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    ap.add_argument("--fs", type=float, default=FS, help="sample rate, Hz (2e6)")
    ap.add_argument("--band", type=float, default=BAND, help="band edge, Hz (250e3)")
    a = ap.parse_args(argv)
    try:
        r = sndr(read_samples(a.file), a.fin, a.fs, a.band)
    except SndrError as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    print(f"sndr_db = {r.sndr_db:.3f}")
    print(f"sfdr_db = {r.sfdr_db:.3f}")
    print(f"thd_db = {r.thd_db:.3f}")
    print(f"# {'coherent' if r.coherent else 'Blackman-Harris window'}, {r.cycles:.3f} cycles, "
          f"{r.noise_bins} noise bins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
