# model: M2 drawn with half its fingers

The planted circuit fault (tests/faults/pa_cascode_m2_half.patch) gives M2 75 fingers in
place of 149, in the schematic and in the layout script alike. 75 is the finger count of
the upper of M2's two rows, which makes it a plausible slip when the rows are sized apart.
The cascode is then 375 um wide, and its on-resistance about doubles.

## The row that catches it

The model bench prints `m2_ron_ohm`, M2's on-resistance as the fit reads it at 20 mA and
VG = 1.9 V with the switch on. The project row `model_m2_ron` holds it to 6 ohm at tt. The
limit is the design's own budget for M2, the same 6 ohm to which the cascode's block
configuration holds M2's on-resistance at the same current and VG on every corner (the
schematic's worst corner, 4.7 ohm at ss_hot, with 25 % to spare). The locked row
`model_pout` still holds under the fault (0.285 dB), because the model follows the smaller
M2 as well.

## Runs

Both are `signoff sim signoff/hinge_e.toml model --corner tt --samples 0` of 2026-12-23 with
the model that has the inner `mid` node, with pa_cascode and pa_bias extracted. The fault was
applied with `git apply` in a scratch clone of the branch and built with
`make netlists layout model`.

| figure | clean | with the fault |
|---|---|---|
| `m2_ron_ohm` | 3.097 ohm | 6.476 ohm |
| `ron_ohm` (pair, code 15, 1.2 V) | 4.160 ohm | 7.932 ohm |
| `isat_ma` (M2, code 15) | 113.2 mA | 62.1 mA |
| `cdrain_pf` (ramp, at 1.2 V) | 1.140 pF | 0.837 pF |
| `pout_transistors_dbm` | 12.390 dBm | 9.916 dBm |
| `pout_error_db` | 0.101 dB | 0.285 dB |
| `model_pout` | met | met |
| `model_m2_ron` | met | missed |
