# pa_bias: VG that rises with temperature

M2's on-resistance is highest at ss_hot, while the limit on `mid` binds at tt and ff_cold (see
the note on the stress window). A VG that rises with temperature helps both, so the replica MR
now runs above its zero-temperature-coefficient point. It was narrowed from 40 um (8 fingers)
to 2 um (1 finger), so its 94 uA gives 47 uA/um, and the replica resistor RR was shortened from
42.5 um to 24 um to bring VG at tt from 1.90 V down to 1.81 V.

The figures below are from `signoff sim signoff/hinge_e.toml bias` on 2026-12-23 (schematic,
run folder build/signoff/c2_bias).

| corner | VG at code 15 (V) | VG before (V) | VG at code 8 (V) | settling (ns) | bias power (mW) |
|---|---|---|---|---|---|
| tt | 1.808 | 1.902 | 1.349 | 1037 | 0.39 |
| ss_hot | 2.045 | 2.073 | 1.514 | 1342 | 0.35 |
| ss_cold | 1.844 | 2.029 | 1.394 | 1196 | 0.34 |
| ff_cold | 1.603 | 1.735 | 1.200 | 812 | 0.44 |

VG now sits 0.24 V higher at ss_hot than at tt, against 0.17 V before. Note that the replica no
longer runs at M2's current density, so `mid` no longer settles at I R whatever M2's
threshold, and VG is set from the plateau of `mid` instead. The shorter RR also settles VG
faster, because the settling scales with the decoupling capacitor against RR.
