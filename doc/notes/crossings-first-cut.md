# Crossing runs of the first cut

`make crossings` was run once on the first cut (schematic netlists, 2026-12-23), and its record
is `doc/crossings.md`. The driver's loop, its start-up and the cascode-gate bias hold their
rows at every crossing. The whole amplifier misses output power or PAE at four of the five
crossings, and one stress figure comes within 17 mV of its limit.

| crossing | output power | PAE | driver | stage loss | M1, M2 | turn-on |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.1 V, res bcs | 8.37 dBm | 19.4 % | 7.48 mW | 13.18 mW | 2.54, 8.21 mW | 92 % |
| ff, 125 C, 1.3 V, res wcs | 10.68 dBm | 23.0 % | 10.91 mW | 19.35 mW | 3.55, 11.61 mW | 89 % |
| ss, 125 C, 1.1 V, res bcs | 7.62 dBm | 18.2 % | 6.48 mW | 11.75 mW | 2.49, 7.30 mW | 95 % |
| ff_cold, 3 dBm drive | 11.67 dBm | 27.5 % | 10.37 mW | 16.16 mW | 2.64, 9.96 mW | 96 % |
| ss_cold, 3 dBm drive | 9.59 dBm | 20.7 % | 6.74 mW | 14.18 mW | 3.60, 7.36 mW | 100 % |

## Output power at 1.1 V and 125 C

The fast process doesn't rescue the hot, low-supply case: it gives 8.37 dBm, only 0.6 dB above
ss_hot's 7.78 dBm, and the slow process with res bcs gives 7.62 dBm, the lowest figure of any
run so far. The supply sets the swing, and with res bcs the replica bias puts VG at
1.725 V (ff) and 1.84 V (ss) against 1.90 V at tt, which raises M2's on-resistance. The
locked corners therefore don't bound output power. The redesign of the output stage has to
reach 9 dBm with VDD at 1.1 V, 125 C and VG at its lowest, whatever the process.

## `mid` at ff, 125 C and res wcs

As the review of the plan expected, this crossing gives the highest `mid`: 1.463 V, and M1's
gate-drain peak of 1.483 V against the 1.5 V limit (1.40 V budget), with VG at 1.988 V.

## Overdrive

With 3 dBm available at ff_cold the first inverter's devices stay well inside their rating.
A per-device scan of that run's stress files (a scratch script that reads them with the
procedures of `benches/pa_post.tcl`) gave a peak |Vgs| of 1.36 V for `xmn1` (with VDDIO
absent) and 1.34 V for `xmp1` (full power), and a peak |Vgd| of 1.33 V for both. The highest
sg13_lv |Vgs|, 1.42 V, is the second stage's `xmn2` in standby with drive. No row changed
its verdict against the 0 dBm run at ff_cold. At ss_cold PAE fell from 23.3 % to 20.7 %,
because the extra 1 mW of drive counts against it and the output rose by only 0.12 dB.

## Fix

None in the bench: these are rows of the design. The crossings are rerun on the redesigned
amplifier by `make crossings`, and each crossing that still misses a row is to be kept as a
row or listed in `signoff/pending`.
