# pa_cascode: layout and its first extraction

The block is drawn by layout/pa_cascode.tcl as two mirrored halves about a VSS bus. Each
half holds a row of M1 (5 um fingers at a 0.56 um pitch) under a row of M2 (5 um fingers at
0.88 um), with the `mid` band between them. M1's gate bus faces the VSS bus, M2's gate bus
faces `mid`, and M2's drains rise on Metal1 into the drain bus. A substrate ring surrounds
both halves and ties to the VSS bus at each end.

| net | where to find it |
|---|---|
| D | Metal3 strap at the right, joining both drain buses |
| G | Metal1 bar at the left, joining both M1 gate buses |
| VG | Metal3 strap at the left, joining both M2 gate buses |
| VSS | Metal2 and Metal3 bus on the centre line, and the ring |
| `mid` | Metal1 and Metal2 bands, joined by three Metal4 straps (label on the first) |

The drain carries about 60 mA peak and 25 mA on average at 2.4 GHz. Each 0.30 um finger
strip carries at most about 0.8 mA peak, the drain buses (Metal2 and Metal3, 4 um high) and
the 8 um Metal3 strap carry the whole current, and the VSS bus is 6 um high. The widths were
not checked against the kit's current-density limits, which are in a PDF that could not be
read on this machine.

To redraw the block at other sizes, change the variables at the top of the script
(`m1_fingers`, `m2_fingers`, `m2_length`, and `mid_cap_side` for a cap_cmim from `mid` to
VSS) and run `make layout`. An odd finger count puts the extra finger in the upper half.
At the current sizes (M1 152 and M2 149 fingers, a 22.31 um cap_cmim from `mid` to VSS at the
right of the drain strap) the block is 112 um by 47 um, and `signoff run
signoff/pa_cascode.toml` of 2026-12-23 found no DRC error and an LVS match.

## Failure: two `mid` nets

The first extraction did not match the schematic: 2 M1 and 2 M2 in the layout against one
of each, and 6 nets against 5. The two `mid` bands, one in each half, had been drawn with
nothing between them, so each half formed its own `mid`. Three Metal4 straps now cross the
VSS bus and join the bands. The run after the fix (`signoff run
signoff/pa_cascode.toml`, 2026-12-23, extracted) passes LVS and DRC.

## Crossings

The `ron` bench was run once on the extracted block at the crossings, outside CI, with
`signoff sim` on a copy of signoff/pa_cascode.toml that held these corners (2026-12-23).

| crossing | M2 on-resistance | M1 on-resistance | drain capacitance |
|---|---|---|---|
| ff, 125 C, 1.1 V, res bcs | 3.87 ohm | 1.52 ohm | 1415 fF |
| ff, 125 C, 1.3 V, res wcs | 3.85 ohm | 1.27 ohm | 449 fF |
| ss, 125 C, 1.1 V, res bcs | 4.70 ohm | 1.66 ohm | 557 fF |

Slow and cold is the ss_cold corner of the configuration. M2's on-resistance stays under
its limit at every crossing. At ff, 125 C and 1.1 V the switch leaks enough to hold `mid`
low with the drain at the supply, so M2 conducts and the whole of `mid` appears at the drain
in this small-signal figure.
