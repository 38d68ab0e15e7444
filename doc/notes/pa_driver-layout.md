# pa_driver: layout and its first extraction

The block is drawn by layout/pa_driver.tcl between two rails that run its whole width: VSS at
the bottom on Metal1 to Metal3 over a substrate tap, and VDDD at the top over an n-well tap.
The NMOS row stands on the VSS rail and the PMOS row hangs from the VDDD rail, so that every
source on a rail runs straight into it on Metal1. The Metal3 tracks of the inner nets lie
between the two rows, and each gate, drain and off-rail source drops to its track on a Metal4
jumper, as in pa_bias. A track runs only from its first tie to its last.

The columns follow the signal from left to right: the enable chain (MPI/MNI, MPS/MNS,
MPA/MNA, MPB/MNB and the NAND), RSL as ten straight 28 um segments, MPEN/MNEN, RS and RF,
the first inverter, the skewed stage with MPH and MNP, the predriver and the output stage.
MP4 and MN4 are placed last, at the right edge, where their 2 um drain bars meet a 4 um GSW
strap on Metal2 and Metal3. In the macro that edge faces the G bar at the left of pa_cascode,
so GSW stays short. RF and RS sit beside the first inverter, and GATE1, LGRET and RFIN are
tied near them. The capacitors are drawn over the block on Metal5 and TopMetal1: CB over the
enable chain, CSL with CG above it, and CPK next to them. Each top plate reaches its track
through a Metal5 island beside the plate.

| port | where to find it |
|---|---|
| GSW | Metal3 strap at the right edge, between the output stage's drain bars |
| VDDD | top rail, Metal1 to Metal3 (label on Metal3 at the right end) |
| VSS | bottom rail, Metal1 to Metal3 (label on Metal3 at the right end) |
| RFIN, GATE1, LGRET, EN | Metal3 tracks, labelled at their left ends |

The inner nets (out1, out2, out3, foot, footgate, head, park, enb, slow, rel, relb, nand) are
labelled on their tracks too, so that an extracted netlist keeps the schematic's names. The
two 0.15 um devices of the NAND (MNC1 and MNC2) have their contacts on 0.30 um pads, 0.07 um
clear of the gate.

At the present sizes the block is 116.1 um by 59.1 um (6,860 um2). `signoff run
signoff/pa_driver.toml` of 2026-12-24 found no DRC error and an LVS match. MP4 and MN4 carry
about 50 mA peak at 2.4 GHz. The rails are 3 um wide and the GSW strap 4 um, but these widths
were not checked against the kit's current-density limits.

To change a size, edit the column table at the top of the script (total width and fingers,
as in the schematic) and run `make layout pex`. `device_offset` leaves room at the left so
that the capacitors end before the GSW strap, and the script stops with an error if they do
not, or if two jumpers of different nets would touch.

## Wire loads against the extraction

Until this layout, the schematic carried eight estimated wire loads (CW1 to CW8) to VSS. They
are now removed. The table gives each estimate against the extracted capacitance of that net
to every other net, from the project's extraction (`make pex`, layout/extract.tcl,
build/pex/pa_driver.spice, 2026-12-24, with MP3 at 14 um).

| net | estimate | extracted |
|---|---|---|
| GSW | 40 fF | 34.3 fF |
| GATE1 | 10 fF | 42.9 fF |
| out1 | 5 fF | 35.0 fF |
| out2 | 5 fF | 26.6 fF |
| out3 | 15 fF | 20.6 fF |
| footgate | 10 fF | 42.6 fF |
| park | 10 fF | 38.7 fF |
| head | 5 fF | 16.6 fF |

GSW comes in under its estimate, and every other net is 1.4 to 7 times over it. The
excess was not broken down by shape. In the block's own bench (benches/pa_driver_ontime.sp,
the `gsw_on_time` row) the on-time of GSW falls by 1.0 to 1.3 points from the schematic
without wire loads to the extracted block. In the amplifier it fell by 1.5 to 3 points, and MP3
went from 17 to 14 um to win it back (note on the on-time of the extracted driver). With MP3 at
14 um:

| corner | schematic | extracted |
|---|---|---|
| tt | 51.7 % | 50.4 % |
| ss_hot | 51.1 % | 50.0 % |
| ss_cold | 50.4 % | 49.4 % |
| ff_cold | 52.3 % | 51.2 % |

The figures are from `signoff sim signoff/pa_driver.toml ontime` with and without
`--schematic` (2026-12-24), with signoff's own extraction of the drawn block.
