# pa_switch: error at a low code

At code 8, where VG is 1.35 V and M2's saturation current (about 54 mA with the drain at
twice the supply) is under the class-E peak current, the model reads about 1.2 dB high
against the transistors. The comparison is printed by the `model` bench as
`pout_error_low_db` and `pout_signed_error_low_db`, and it is a record, not a gate. In the
run of `signoff sim signoff/hinge_e.toml model --corner tt --samples 0` of 2026-12-23
(pa_cascode and pa_bias extracted) the transistors gave 9.429 dBm at 20.50 % PAE and the
model 10.643 dBm at 25.48 % PAE, an error of +1.214 dB.

## Cause

pa_cascode and pa_switch were driven alone by the drain and gate waveforms of the transistor
run at code 8 (scratch run of 2026-12-23 at tt, extracted pa_cascode, VG at the run's
1.333 V). In the on-state the drain of the transistors rises to 0.73 V while M2 saturates,
and their current stays at 48 mA. The model's channel current is limited correctly, but its
drain charge still holds the share that belongs to `mid` (2 to 3 pF below 1 V), which in
the transistors is held at VSS by M1 while the switch is on. As the drain rises in the
on-state, that share draws about 19 mA more through the model, which is not lost, so the
model's stage works as a better switch than the transistors.

The share of `mid` is also fitted at the VG of code 15. At code 8 `mid` rises only to about
0.6 V in the transistors, against about 1.25 V at code 15, so the model holds more charge
below 1 V than the transistors take there.

## What would fix it

The charge that `mid` takes can't be gated by the switch's state inside a two-terminal
charge without creating energy (see the note on the switch model's turn-on). A model with an inner node for
`mid`, charged from the drain through M2 and discharged through M1, would carry it, at the
cost of a second switch inside pa_switch. It was not tried in this first cut.

## Codes 0 and 1

At code 0 VG is pulled to VSS, so the model's switch conducts nothing, and pa_switch has no
capacitance from the gate to the drain. The code record (`make records`, 2026-12-23, tt)
therefore reads -257 dBm at code 0, where the transistors pass whatever the gate couples to
the drain, and -16.3 dBm at code 1 (VG 0.77 V). These two rows describe the model, not the
amplifier, and no comparison with the transistors was run at those codes.
