# pa_driver: spacing errors of the first drawing

The first drawing of pa_driver matched its schematic, but the kit's DRC deck found metal
spacing errors (`signoff run signoff/pa_driver.toml --only drc,lvs`, 2026-12-24).

| rule | where | count |
|---|---|---|
| M2.b and M3.b (0.21 um) | via stacks of the off-rail sources of MN1, MNC1 and MP2 | 3 each |
| M1.b (0.18 um) | drain pad of MNC1 and MNC2 against the source bar | 1 |

## Cause

A source that is not on the row's rail (foot, nand and head) runs to its own Metal1 bar,
which was drawn 0.3 um from the rail. The via stack on that bar has 0.6 um pads, so its
Metal2 and Metal3 pads came within 0.20 um of the rail. The 0.15 um devices of the NAND have
their contacts on 0.30 um pads that stand out of the narrow diffusion, and the drain pad came
within 0.145 um of the source bar.

## Fix

The source bar and its stack moved 0.1 um away from the rail (bar from 0.4 to 0.8 um, stack at
0.6 um), and a narrow device stands 0.2 um further from the rail than the others. The next run
found no DRC error.
