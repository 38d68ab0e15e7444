# pa_bias: layout and its first extractions

The block is drawn by layout/pa_bias.tcl as one row of devices over a bank of Metal3
tracks, one track for each net, with the cap_cmim units on Metal5 and TopMetal1 over both.
Every device terminal drops to its track on a Metal4 jumper. The script stops with an error
if two jumpers of different nets would touch.

| group | how it is drawn |
|---|---|
| mirror | 31 units of 2 um by 2 um (MN0 16, ML3 8, ML2 4, ML1 2, ML0 1) in a ruler sequence, symmetric about ML0, with 2 dummies at each end |
| replica MR | 8 fingers of 5 um at 0.45 um, the finger width and length of M2 |
| switches, pull-down, logic | one device each, in the order replica, MPD, MS0 to MS3, MEN, MNC, MXE, MX0 to MX3 |
| PMOS | MP0, MP1 and MPC in one n-well tied to VDDIO |
| rppd | RR (1 um by 42.5 um) between two dummies; RA, RB and RC as straight 0.5 um segments in series (8, 10 and 10 segments) between two dummies |
| cap_cmim | CD as four 61 um units on the VSS track, their top plates joined; CP as one 20 um unit |

The block was 322 um by 88 um at its first sizes. With the mirror lengthened for matching (legs
and reference at L 4 um, the PMOS mirror at L 2 um) and the replica narrowed to one 2 um finger,
it is 461 um by 88 um (40,700 um2, `signoff run signoff/pa_bias.toml` of 2026-12-23). The replica
keeps M2's length but not its finger width, because it runs at a higher current density on
purpose, so that VG rises with temperature (see the note on the replica's temperature). Every size
is a variable at the top of the script, and `make layout` redraws it.

## Failures met while drawing

The runs below are `signoff extract signoff/pa_bias.toml pa_bias` and `signoff run
signoff/pa_bias.toml` of 2026-12-23, on the extracted layout.

- **Dummies kept by LVS.** The mirror dummies first shared the mirror's poly bar, so their
  gates were on IREF and LVS counted them as a 19th sg13_hv_nmos. LVS drops a dummy only when
  all of its terminals are on one net. The dummies now have their own bar, gated to VSS, and
  the bar breaks by 0.4 um where they meet the mirror.
- **rppd with no EXTBlock.** Magic writes no EXTBlock (111/0) over rppd, and without it the
  kit's decks see no resistor. layout/add_extblock.py adds it over every pSD shape that covers
  a rppd body, as the kit's rppd PCell draws it, after Magic has written the GDS.
- **Rppd.c.** The kit's deck wants the resistor contacts exactly 0.20 um from the salicide
  block, which Magic places at the edge of the body. The contact rows are now drawn at exactly
  that distance and exactly as wide as their cuts, so that Magic cannot move the cuts.
- **MIM.g.** One MIM may be at most 5625 um2, so the 122 um square of CD is drawn as four
  61 um units in parallel. LVS merges them into the schematic's single capacitor.
- **Area.** The first floorplan put CD beside the tracks and took 68,100 um2. With the
  capacitors drawn over the tracks and the device row it takes 28,400 um2.

## Extracted against schematic

VG at code 15 is the block's own row (benches/pa_bias_vg.sp, an operating point at codes 15
and 8). The extracted layout gives the schematic's VG to four digits at every corner,
because the bench is a DC one and wiring capacitance does not enter it.

| corner | VG at code 15 | VG at code 8 |
|---|---|---|
| tt | 1.902 V | 1.322 V |
| ss_hot | 2.073 V | 1.422 V |
| ss_cold | 2.029 V | 1.438 V |
| ff_cold | 1.735 V | 1.215 V |

## Crossings

The `vg` bench was run once on the extracted block at the crossings, outside CI, with
`signoff sim` on a copy of signoff/pa_bias.toml that held these corners (2026-12-23).

| crossing | VG at code 15 | VG at code 8 |
|---|---|---|
| ff, 125 C, VDDIO 3.0 V, res bcs | 1.725 V | 1.167 V |
| ff, 125 C, VDDIO 3.6 V, res wcs | 1.988 V | 1.311 V |
| ss, 125 C, VDDIO 3.0 V, res bcs | 1.840 V | 1.293 V |

Slow and cold is the ss_cold corner of the configuration. VG stays within the row's window
at every crossing. The highest VG, and so the highest `mid` plateau, is at ff, 125 C and
res wcs, as the plan expects.
