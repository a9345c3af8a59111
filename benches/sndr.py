"""sndr: the real-number model's SNDR in a 250 kHz band, 24.8 kHz at -2 dBFS, 2 MS/s.

Block runs first, at this corner on the netlist signoff gives (the core extracted, the DAC and
its drivers as schematics): char's sessions on the core (each path's offset against common
mode, V_SW, the trim searched at 1.2 V, 27 C and held, each path's decision time) and the DAC's
run with the core (benches/blocks.py). Then the model (model/) converts a sine of 24.8 kHz at
-2 dBFS (full scale 0.1 V to VDD - 0.1 V, centred at VDD / 2) with lean = 1; after the two
conversions without history, N conversions are a coherent record (measure/sndr.py): 2500
samples hold exactly 31 cycles. `--full` (make sndr-full) takes 12500 samples (155 cycles,
whose common factor 5 with N folds harmonics onto five-fold multiples of the fundamental's bin
only; no window is needed since the record is still whole).
"""
import argparse
import sys

import blocks
import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import sndr  # noqa: E402

FIN = 24.8e3
FS = 2.0e6
DBFS = -2.0
RECORD = {False: (2500, 31), True: (12500, 155)}   # samples, cycles of FIN


def main():
    ap = argparse.ArgumentParser(description="sndr: the model's SNDR")
    ap.add_argument("--full", action="store_true", help="a 12500-sample record (make sndr-full)")
    args = ap.parse_args()
    e = sb.env()
    _, trim, prm, noise = blocks.converter_params(e, noise=True)
    print(f"noise_nand_mv = {noise[0]:.4g}")
    print(f"noise_nor_mv = {noise[1]:.4g}")
    n, cycles = RECORD[args.full]
    if abs(cycles * FS / n - FIN) > 1e-6:
        raise sb.BenchError(f"{n} samples do not hold {cycles} cycles of {FIN} Hz")
    vdd = e["vdd"]
    amp = (vdd - 0.2) / 2 * 10 ** (DBFS / 20)
    warm = 2
    got = blocks.run_model(e, prm, {"kind": "sine", "offset": vdd / 2, "amp": amp,
                                    "freq_hz": FIN, "phase_deg": 0.0, "n": n + warm},
                           "model_sine")
    rec = got[warm:warm + n]
    if len(rec) != n or not all(v for _, _, v, _ in rec):
        raise sb.BenchError(f"the model's record: {len(rec)} conversions, not all valid")
    try:
        s = sndr.sndr([c for _, c, _, _ in rec], FIN, fs=FS)
    except sndr.SndrError as err:
        raise sb.BenchError(f"sndr: {err}")
    print(f"# trim {trim}; model parameters: model_sine/model.params in the run folder")
    print(f"# record {n} samples, {cycles} cycles, coherent {s.coherent}")
    print(f"sfdr_db = {s.sfdr_db:.4g}")
    print(f"thd_db = {s.thd_db:.4g}")
    print(f"enob = {(s.sndr_db - 1.76) / 6.02:.4g}")
    print(f"sndr_db = {s.sndr_db:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"sndr: {err}", file=sys.stderr)
        sys.exit(1)
