# Crossings: the overdrive run found no drive parameter

## Failure

The overdrive crossing of `make crossings` (2026-12-24, `signoff sim signoff/hinge_e.toml pa
--corner ff_cold,ss_cold --samples 0 -j 2 --at pin_dbm=3`) stopped before any simulation with
"the deck of bench pa never uses {pin_dbm}, which this row or its corners set", so
doc/crossings.md recorded the run as failed. The same crossing ran on 2026-12-23.

## Cause

signoff sets an `--at` parameter by a `.param` line at the end of the deck, and first checks
that the deck uses the parameter as `{name}`. Since the drive became a B source with an
envelope, the `pa` deck had used pin_dbm only inside a larger expression,
`{0.6325*pow(10, pin_dbm/20)*rf_on}`, which that check does not find.

## Fix

The B source now reads `{0.6325*rf_on} * pow(10, {pin_dbm}/20)`, with pin_dbm in braces of its
own. At 0 dBm the `pa` bench at ff_cold gave the same figures as the sign-off run at commit
e71d3d3 (13.3037 dBm, 41.17 % PAE, 1.4173 V on sg13_lv), and at 3 dBm it gave 13.32 dBm with
1.465 V on sg13_lv (scratch runs of 2026-12-24).
