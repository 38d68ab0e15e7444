# pa_cascode: drawn drain capacitance against the estimate

The schematic carried 60 fF of estimated wiring on the drain and 30 fF on `mid`. The drawn
and extracted block (layout/pa_cascode.tcl, Magic capacitance extraction) has about twice
that on the drain and seven times that on `mid`, so the class-E tuning must be redone on the
extracted netlist.

## Extracted wiring

The figures are the coupling capacitors of the extracted netlist that `signoff run
signoff/pa_cascode.toml` wrote on 2026-12-23 (M1 560 um, M2 780 um at 0.45 um, 5 um fingers).

| net | to VSS | to VG | to `mid` | to D | to G | total | schematic estimate |
|---|---|---|---|---|---|---|---|
| D | 47.0 fF | 25.8 fF | 58.1 fF | | 0.0 fF | 130.9 fF | 60 fF |
| `mid` | 117.6 fF | 40.8 fF | | 58.1 fF | 7.8 fF | 224.3 fF | 30 fF |
| VG | 59.7 fF | | 40.8 fF | 25.8 fF | 0.1 fF | 126.4 fF | 20 fF |
| G | 37.8 fF | 0.1 fF | 7.8 fF | 0.0 fF | | 45.7 fF | none |

Most of the drain's wiring is inside the finger array, not on the buses. Each M2 drain strip
runs 5 um beside two source strips and two gates, which gives the drain-to-`mid` and
drain-to-VG parts. The drain buses and the strap to the D pin give most of the drain-to-VSS
part. The same holds for `mid` in M1, whose strips are at a 0.56 um pitch.

## Drain capacitance seen at 2.4 GHz

The `ron` bench (benches/pa_cascode_ron.sp) drives D at the supply with the switch off and
VG at 1.9 V, and prints the small-signal capacitance at 2.4 GHz as `d_cap_ff`. Runs of
2026-12-23: `signoff run signoff/pa_cascode.toml` for the extracted column and
`signoff sim signoff/pa_cascode.toml ron --corner CORNER --schematic` for the schematic,
which no longer holds the 60 fF estimate.

| corner | schematic | schematic + 60 fF estimate | extracted |
|---|---|---|---|
| tt | 306.0 fF | 366.0 fF | 441.9 fF |
| ss_hot | 369.9 fF | 429.9 fF | 557.2 fF |
| ss_cold | 304.1 fF | 364.1 fF | 444.6 fF |
| ff_cold | 305.3 fF | 365.3 fF | 431.7 fF |

The extracted block shows 76 fF (21 %) more than the estimated schematic at tt and 127 fF
more at ss_hot. At 125 C the cascode conducts enough with the switch off that part of the
larger `mid` capacitance appears at the drain. Part of the difference is not wiring but the
form of the extracted devices, as the last section shows.

## What the layout does about it

M2's drains rise straight to the drain bus on Metal1, so no drain metal crosses the VG bus,
and only M2's sources (`mid`) are carried on Metal2 over the fingers. The drain buses are
4 um high, joined by one 8 um Metal3 strap. Narrower strips (0.21 um instead of 0.30 um)
took 8 fF off the drain and 32 fF off `mid` in a scratch extraction, but the strips carry up
to about 0.8 mA peak each, so they stay at 0.30 um.

## What remains

The output stage must be retuned on the extracted netlist, because its feed coil and series
branch were tuned on the schematic with the estimate, which gives 366 fF at tt. If the retuned stage needs less drain
capacitance than the drawn block gives, M2 must get narrower, because the wiring cannot fall
much further.

## In the amplifier

With layout keys for both drawn blocks in a copy of signoff/hinge_e.toml, `signoff sim ...
pa --corner CORNER --samples 0` (2026-12-23) needs more than the bench's 10 minutes. With
the limit raised to 40 minutes in the copy, the deck took 13.4 minutes at tt and 12.8
minutes at ss_hot, two runs at once, against about 90 s on the schematic, and each run
folder held 2.4 GB of raw files.

| corner | netlist | output power | PAE | supply power | turn-on |
|---|---|---|---|---|---|
| tt | schematic, no wire loads | 10.45 dBm | 25.5 % | 39.6 mW | 94.8 % |
| tt | drawn core extracted | 12.29 dBm | 33.4 % | 47.7 mW | 92.5 % |
| ss_hot | schematic, no wire loads | 7.90 dBm | 16.8 % | 30.8 mW | 98.3 % |
| ss_hot | drawn core extracted | 9.83 dBm | 24.3 % | 35.4 mW | 97.3 % |

On the extracted core the stress rows hold at both corners (sg13_lv 1.28 V and sg13_hv
2.37 V at tt, `mid` peak 1.29 V at ss_hot). The other rows of the table below are the same
bench at tt on copies of the schematic pa_cascode, run to separate the causes; the last row
repeats the extracted run.

| pa_cascode netlist | output power | PAE | supply power | turn-on |
|---|---|---|---|---|
| schematic, no wire loads | 10.45 dBm | 25.5 % | 39.6 mW | 94.8 % |
| schematic with the extracted wiring as four lumped capacitors | 10.34 dBm | 24.2 % | 40.6 mW | 98.6 % |
| schematic with `pre_layout=0` on M1 and M2 | 10.61 dBm | 27.4 % | 38.3 mW | 93.7 % |
| 112 and 156 single-finger instances, no wiring | 12.27 dBm | 31.6 % | 50.2 mW | 93.2 % |
| drawn core extracted | 12.29 dBm | 33.4 % | 47.7 mW | 92.5 % |

The drawn wiring costs about 0.1 dB and 1.3 points of PAE. The larger change comes from
writing the stage as single-finger devices, as Magic extracts it, instead of two
multi-finger ones. The kit's model gives the same DC on-resistance both ways (2.924 ohm for
M2 at tt in the `ron` bench) but not the same switching, and which form is right has not
been settled. Until it is, figures of the amplifier on the extracted core and on the
schematic can't be compared directly.

A small-signal check at 2.4 GHz (a scratch ngspice deck at tt, both forms with Magic's
junction areas) shows where the two forms part. The single-finger form carries more device
capacitance: M1's gate 1116 fF against 895 fF with M1 on, M1's drain 395 fF against 274 fF
with it off, and M2's drain 383 fF against 256 fF (3 V on the drain, VG at 1.9 V). The
kit's parameter files divide the outer fringe capacitance (`cfrw`) by the finger count. The
gate difference, 221 fF over 560 um or 0.39 fF per um, is close to twice the sg13_lv `cfrw`
of 0.2 fF per um, one fringe on each side of every finger, so the single-finger form keeps
the whole fringe and the multi-finger form keeps one part in 112 of it. Which of the two the
kit intends for a drawn multi-finger device was not settled here.

## Which form is right

The single-finger form is. PSP multiplies each finger's fringe capacitance by the finger count,
while the kit's parameter files divide `cfrw` by `ng`, so a multi-finger schematic device keeps
the fringe of one finger only. The drawn device has a fringe at every gate edge, as the
finger-by-finger netlist has, and that form signs off. The project's merged extraction keeps it,
because it writes `m` copies of one single-finger device (note on the merged extraction), and it
marks each device with `pre_layout=0`, as signoff does for Magic's own netlist.
