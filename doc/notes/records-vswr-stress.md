# Oxide stress into a 2:1 VSWR

The amplifier was run at full power into a 2:1 VSWR at its eight phases, at tt and ff_cold,
with pa_cascode and pa_bias extracted and the driver, load and coils as schematics. The run
of 2026-12-23 was
`signoff sim records/hinge_e_records.toml pa_record --corner tt,ff_cold --samples 0 -j 3 --at load_ohm=100 --at phase_step=0,1,2,3,4,5,6,7 --out build/records/vswr`,
the command that `make vswr-stress` runs, and `tclsh doc/records.tcl collect vswr` wrote the
record from it. Every figure below is from that run, and the whole record is in `doc/records.md`.

No stress figure exceeds its oxide rating at any phase. The highest of each are:

| figure | peak | rating | corner | phase_step (reflection angle) | device | time |
|---|---|---|---|---|---|---|
| vgs_hv, vgd_hv | 2.773 V | 3.3 V | ff_cold | 6 (-270 degrees) | M2 fingers `xdut.xcas.x0` and `xdut.xcas.x5`, gate to drain | 2.06 ns |
| vgd_lv | 1.331 V | 1.5 V | ff_cold | 5 (-225 degrees) | driver output PMOS `xdut.xdrv.xmp4` | 2.11 ns |
| vgs_lv | 1.330 V | 1.5 V | ff_cold | 4 (-180 degrees) | driver output NMOS `xdut.xdrv.xmn4` | 86.7 ns |

Magic gives each finger of M2 with its drain on either side, so the gate-to-drain of M2
appears as vgs of one finger and vgd of the next. The vgs_hv and vgd_hv figures are therefore
equal, and both are the cascode's gate-to-drain voltage.

## Cascode gate-to-drain

The VSWR phase sets the drain swing, and the drain peak minus VG follows it. At phase_step 6
the amplifier sees 40 + j30 ohms, and the drain peaks at 4.33 V over a VG of 1.58 V at
ff_cold, so M2's gate-to-drain reaches 2.750 V in the last window and 2.773 V during the first
periods of the run. That leaves 0.53 V to the 3.3 V rating. Into 50 ohms the sign-off run of
2026-12-23 gave 2.589 V at ff_cold over every mode of the `pa` bench, so the mismatch adds
about 0.18 V.

At tt the drain peak minus VG stays between 0.50 V (phase_step 3) and 1.68 V (phase_step 6),
because VG is 1.79 V and the drain peaks lower. The hv figures at tt (1.807 V at most) are set
by devices of pa_bias (`xdut.xbias.x145` and `xdut.xbias.x65`), not by M2.

## Switch and driver

At tt the lv figures (1.23 V at every phase) are the switch gate's own drive on M1, reached in
the first 2 ns of the run, so M1's gate-to-drain (`mid` against the switch gate) stays below
them even with the larger drain swing. At ff_cold the lv figures (1.329 to 1.331 V) are set by
the switch gate and the driver's output stage (`xdut.xdrv.xmn4`, `xdut.xdrv.xmp4`), and they
hardly change with the phase.

## Output power

The output power runs from 11.25 dBm (phase_step 0, 100 ohms) to 12.32 dBm (phase_step 4,
25 ohms) at tt, and from 12.29 to 13.55 dBm at ff_cold. PAE is lowest at phase_step 2 at tt
(25.1 %).

## What was not run

Only the full-power transient of the record deck was scanned, from t = 0 to 100 ns, with
0 dBm of drive and no mismatch. The other modes of the `pa` bench (EN steps, standby, the
lower codes, IREF or VDDIO absent), ss_hot, ss_cold and overdrive were not run into the
mismatched load.

## After the band retune

With the capacitor at `mid` removed and the load's tanks moved for the band, `make
vswr-stress` of 2026-12-24 at commit 6623f9b (driver, cascode and bias extracted) gave M2's
gate-to-drain voltage 2.756 V at ff_cold and phase_step 6 (-270 degrees), and the drain peak
minus VG 2.76 V in the last window, against 2.58 V before. The sg13_lv devices reach 1.398 V.
Every rating still holds at every phase, and M2 stays inside its 3.1 V budget.
