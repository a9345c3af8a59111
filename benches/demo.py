"""demo: SNORAD converting at the typical corner: five DC inputs and a slow ramp, codes
against the input. Transistors (the schematic), controller in the loop. `make demo` runs it
through `signoff sim ... demo --corner tt`; it prints one line a conversion and the figures
demo_err_lsb (worst |code - ideal code|, with the ideal line VDD/256 a code) and codes."""
import sys

import snorad_bench as sb


def main():
    e = sb.env()
    vdd = e["vdd"]
    levels = [0.1, 0.35, 0.6, 0.85, 1.1]
    got, _ = sb.dc_run(e, "demo", levels)
    worst = 0.0
    print(f"# {'vin (V)':>8} {'code':>5} {'vin*256/VDD':>12}")
    for v, c in got:
        ideal = v * 256 / vdd - 0.5
        worst = max(worst, abs(c - ideal))
        print(f"# {v:8.4f} {c:5d} {ideal + 0.5:12.2f}")
    print(f"codes = {len(got)}")
    print(f"demo_err_lsb = {worst:.3g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"demo: {err}", file=sys.stderr)
        sys.exit(1)
