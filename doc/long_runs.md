# SNORAD: the long runs outside CI

Records of the make targets that CI does not run, with their runs, failures too. Every model
figure here comes from the real-number model (model/) on parameters from block runs in the same
bench, at its corner, on the extracted comparator core and the DAC and its drivers as
schematics (benches/blocks.py).

## make sndr-full: the model's SNDR on a long record

`signoff sim signoff/snorad.toml sndr_full --corner tt,slow,fast` on the work tree at commit
9875eb8 (the benches it runs have not changed since): 24.8 kHz at -2 dBFS, 12500 samples at 2 MS/s (155 cycles: the record is whole, so no
window; its common factor 5 with the sample count repeats the sample phases five times), 250
kHz band, lean = 1, each path's noise estimated by .noise (doc/failures.md 50).

| corner | SNDR | THD | SFDR | ENOB | the 2500-sample record (bench sndr, CI run of 4d733bd) |
|---|---|---|---|---|---|
| tt | 45.15 dB | -47.64 dB | 47.73 dB | 7.21 | 45.86 dB |
| slow | 45.12 dB | -47.54 dB | 47.62 dB | 7.20 | 45.98 dB |
| fast | 47.41 dB | -52.76 dB | 53.78 dB | 7.58 | 48.75 dB |

Missed at tt and slow against the row's 46 dB (the row judges the 2500-sample record of the
bench sndr; signoff/pending, model_sndr): the harmonics of the NOR3 path's offset against
common mode set it (doc/failures.md 54). The long record reads 0.7 to 1.3 dB lower than the
short one with the same THD; the part of its noise and distortion that is not harmonic is
larger, and why was not traced.

## make ramp-phases: the lean policy's worst case over 100 start phases (review R5)

`signoff sim signoff/snorad.toml ramp_phases --corner tt` at commit 031f512 (the model without
the detector's late window, which came at commit 9875eb8): a rising and a falling ramp at the
peak slope of a 24.8 kHz sine at -2 dBFS, each from reset, the start moved by k / 100 of a
conversion (k = 0 .. 99); the first ten valid codes of each run judged against the line of the
model's own nine DC levels at the input of their last decision.

| ramp | worst | phases over 1.4 LSB | phases over 2.5 LSB |
|---|---|---|---|
| rising | 1.36 LSB | 40 of 200 in all | 0 |
| falling | 1.74 LSB | | 0 |

No phase reaches the ramp row's 2.5 LSB. 40 of the 200 runs pass the lean policy's 1.4 LSB
bound by construction: the model's transfer bows by about 1 LSB (the NOR3 path's offset against
common mode, doc/failures.md 54), which the judged codes carry on top of the policy's error.
Not run again with the detector's late window.

## make mc200: 200 mismatch samples through char and the model

Not run in this stage: about 75 CPU-seconds a sample on the machine of the README's CI
section, 750 CPU-minutes for the three corners, more than this stage's session could give
beside its CI runs (signoff/pending, mc200_sndr_full).
