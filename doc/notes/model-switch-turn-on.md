# pa_switch: turn-on without M1's current limit

The first pa_switch was a resistive switch whose conductance rose with the gate as soon as G
passed M1's fitted turn-on voltage, limited only by M2's saturation current. It read 0.56 dB
high at code 15 and 1.20 dB high at code 8 against the transistors.

| run | code | transistors | model | error |
|---|---|---|---|---|
| first model | 15 | 12.390 dBm, 31.80 % PAE | 12.945 dBm, 31.56 % PAE | +0.555 dB |
| first model | 8 | 9.429 dBm, 20.50 % PAE | 10.625 dBm, 22.30 % PAE | +1.197 dB |
| with M1's limit | 15 | 12.390 dBm, 31.80 % PAE | 12.711 dBm, 34.57 % PAE | +0.321 dB |
| with M1's limit | 8 | 9.429 dBm, 20.50 % PAE | 10.643 dBm, 25.48 % PAE | +1.214 dB |

The first two rows come from `tclsh model/model_bench.tcl` run by hand at tt on 2026-12-23,
the last two from `signoff sim signoff/hinge_e.toml model --corner tt --samples 0` of the same
day, both with pa_cascode and pa_bias extracted and the driver, load and coils schematic. The
transistor runs gave the same figures in both.

## Cause

The drain waveform of the model peaked at 3.53 V at code 15, against 2.84 V with the
transistors. To find why, pa_cascode and pa_switch were driven alone by the drain and gate
waveforms of the transistor run, as ideal sources with VG at the run's 1.781 V. At the
sample where the switch gate had reached 0.63 V, with the drain still at 2.17 V, the model
sank 107 mA while pa_cascode sank 2 mA. M1 at that gate voltage is in saturation, and it must
first empty `mid` before M2 passes any drain current. The model discharged the drain from the
first moment of the gate edge, so it switched harder and took the drain lower before the
switch was fully on.

## Fix

The model now limits its current by M1's saturation current as well as M2's, combined as
isat1 isat2 / sqrt(isat1^2 + isat2^2). M1's limit is fitted against the gate from 0.5 to 1.3 V
with M2's gate at 3.0 V, so that M2 does not limit it, and with the drain at twice the supply.
At tt the fit gives 261 mA at a gate of 1.2 V.

## Rejected change

To stop the share of the drain charge that belongs to `mid` from acting while M1 holds `mid`
at VSS, that share was tried scaled by the switch's off-state, a tanh of G. The charge stored
at turn-off, with the drain low, was then released at turn-on, with the drain high, which
creates energy. The scratch run gave 13.43 dBm at 50.8 % PAE and a drain peak of 8.7 V at
code 15, so the change was taken out again.

## Inner mid node

The charge that `mid` takes now sits on an inner node of pa_switch, charged from the drain
through M2 and emptied through M1, as in the transistors. The turn-on delay while M1 empties
`mid`, the plateau of `mid` near VG - vt2 and its dependence on VG then follow from the
model's own equations. The note on the low-code error gives the fit and the figures.
