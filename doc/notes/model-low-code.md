# pa_switch: error at a low code

At code 8, where VG is 1.35 V and M2's saturation current (about 54 mA with the drain at
twice the supply) is under the class-E peak current, the lumped switch model read 1.21 dB
high against the transistors. With `mid` moved onto an inner node of the model, the error is
0.38 dB. The `model` bench prints it as `pout_error_low_db` and `pout_signed_error_low_db`,
as a record and not a gate.

| model | code 15 | code 8 |
|---|---|---|
| transistors | 12.390 dBm, 31.80 % PAE | 9.429 dBm, 20.50 % PAE |
| lumped switch, M1 and M2 limits, charge cinf v + cj vc tanh(v/vc) | 12.711 dBm, 34.57 % PAE (+0.321 dB) | 10.643 dBm, 25.48 % PAE (+1.214 dB) |
| inner `mid` node | 12.289 dBm, 28.69 % PAE (-0.101 dB) | 9.812 dBm, 20.27 % PAE (+0.383 dB) |

Each row is a run of `signoff sim signoff/hinge_e.toml model --corner tt --samples 0` of
2026-12-23, with pa_cascode and pa_bias extracted and the driver, load and coils schematic.

## Cause

pa_cascode and the lumped pa_switch were driven alone by the drain and gate waveforms of the
transistor run at code 8 (scratch run of 2026-12-23 at tt, extracted pa_cascode, VG at the
run's 1.333 V). In the on-state the drain of the transistors rises to 0.73 V while M2
saturates, and their current stays at 48 mA. The lumped model's channel current was limited
correctly, but its drain charge still held the share that belongs to `mid` (2 to 3 pF below
1 V), which in the transistors is held at VSS by M1 while the switch is on. As the drain rose
in the on-state, that share drew about 19 mA more through the model without loss, so the
model worked as a better switch than the transistors. The share was also fitted at the VG of
code 15, while at code 8 `mid` rises only to about 0.6 V in the transistors.

## Fix

pa_switch now has an inner node `mid` with M2 from the drain to `mid` and M1 from `mid` to
VSS, each with its own on-conductance and saturation current, and a capacitance `cm` on
`mid` beside the drain's own `cd`. Both come from the drain ramp with the switch off: above
the plateau of `mid` the drain charge is cd v + cm vmid, so a line through the charge and one
through v(mid) between 3.0 and 4.4 V give them. At tt the fit gives cd = 0.229 pF and
cm = 3.48 pF, with a residue of 1.05 fC. The drain peak minus VG at code 15 is now 1.056 V in
the model against 1.057 V in the transistors (1.724 V in the first model).

The model's PAE at code 15 is 3.1 points under the transistors'. Its supply power, read from
the same run's waves by model/model_lib.tcl, is 55.6 mW against 51.4 mW. A likely cause, not
checked by a run, is the large `cm`, which the model empties through M1 at every turn-on.

## Codes 0 and 1

At code 0 VG is pulled to VSS, so the model's switch conducts nothing, and pa_switch has no
capacitance from the gate to the drain. The code record (`make records` of 2026-12-23, tt)
reads -280.8 dBm at code 0, where the transistors pass whatever the gate couples to the
drain, and -21.4 dBm at code 1 (VG 0.77 V). These rows describe the model, not the
amplifier, and no comparison with the transistors was run at codes 0 and 1.
