# pa_bias: VG that rises with temperature, and its matching

M2's on-resistance is highest at ss_hot, while the limit on `mid` binds at tt and ff_cold (see
the note on the stress window). A VG that rises with temperature helps both, so the replica MR
now runs above its zero-temperature-coefficient point. It was narrowed from 40 um (8 fingers)
to 2 um (1 finger), so its 94 uA gives 47 uA/um, and the replica resistor RR was shortened from
42.5 um to 23.5 um to bring VG at tt from 1.90 V down to 1.81 V.

The figures below are from `signoff sim signoff/hinge_e.toml bias` on 2026-12-23 (schematic,
run folder build/signoff/c3_bias).

| corner | VG at code 15 (V) | VG before (V) | VG at code 8 (V) | settling (ns) | bias power (mW) |
|---|---|---|---|---|---|
| tt | 1.809 | 1.902 | 1.350 | 1066 | 0.40 |
| ss_hot | 2.053 | 2.073 | 1.517 | 1366 | 0.35 |
| ss_cold | 1.868 | 2.029 | 1.407 | 1209 | 0.35 |
| ff_cold | 1.598 | 1.735 | 1.197 | 840 | 0.44 |

VG now sits 0.24 V higher at ss_hot than at tt, against 0.17 V before. Note that the replica no
longer runs at M2's current density, so `mid` no longer settles at I R whatever M2's
threshold, and VG is set from the plateau of `mid` instead.

## Matching

With the first sizing of the mirror, VG spread from 1.761 V to 1.851 V over the ten samples of
the `bias` bench at tt, and the sample of the `pa` bench with the lowest VG (1.735 V) had PAE of
25.11 %. Widening the replica again did not help (1.771 V to 1.855 V with MR at 4 um and
0.9 um), because most of the spread comes from the mirrors. The PMOS mirror MP0 and MP1 is now
16 um and 160 um at L 2 um (was 8 and 80 um at 1 um), and the reference diode MN0 and the legs
ML0 to ML3 have twice the width at L 4 um (was 2 um). The ratios are unchanged. VG now spreads
from 1.782 V to 1.827 V (sigma 13 mV, build/signoff/c3_biass), and the ten samples of the `pa`
bench give PAE of 25.64 % to 26.42 % (build/signoff/c3s).
