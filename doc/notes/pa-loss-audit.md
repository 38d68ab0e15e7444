# Loss split of the pa bench

The `pa` bench prints where the power goes over its last 10 periods, at every corner. The
split below is from `signoff sim signoff/hinge_e.toml pa --corner CORNER --samples 0` of
2026-12-23 on the schematic netlists (first cut), with the figures in mW.

| figure | meaning | tt | ss_hot |
|---|---|---|---|
| `pload_mw` | power into the 50 ohm load at every harmonic | 10.98 | 6.03 |
| `loss_choke_mw` | choke `xlch` | 2.16 | 1.40 |
| `loss_match_mw` | match coil `xlm` | 1.35 | 1.02 |
| `loss_trap_mw` | trap coil `xlt` | 0.44 | 0.33 |
| `loss_stage_mw` | VDD power less the load's coils and the load | 16.05 | 15.08 |
| `loss_m1_mw` | M1 channel current times its drain voltage | 3.06 | 3.77 |
| `loss_m2_mw` | M2 channel current times its drain-source voltage | 9.78 | 8.67 |
| `loss_residue_mw` | `loss_stage_mw` less M1 and M2 | 3.21 | 2.64 |
| `pdriver_mw` | driver rail (VDDD) | 8.39 | 6.60 |
| `loss_input_mw` | input coil `xlg`, fed by the drive | 0.16 | 0.17 |
| `drain_eff_pct` | fundamental output over VDD power, in % | 35.3 | 25.1 |

## How it is measured

Each coil's loss is the mean power of the resistors inside it (`@r.PATH.r1[p]` and
`@r.PATH.r2[p]` of the coil model), so the figure follows the model and needs no element
value. A test drives the real coil model with a known voltage and checks this against the loss
worked out from the model's resistors, within 0.2 %. The stage's loss comes from the VDD
rail's balance, which needs no device of `pa_cascode`, so it holds for an extracted core. M1
and M2 are split from the channel current (`ids`) of every kit device inside `pa_cascode`,
grouped as sg13_lv (M1) and sg13_hv (M2), times its drain-source voltage. The devices are
found by walking the netlist of the run, so renamed or extracted devices are still found,
and where `pa_cascode` holds none the split and the residue are not printed.

## The residue

At tt the balance leaves 3.21 mW that the channel currents don't carry. A scratch copy of the
tt run with 0 V sources in series with the pins of `pa_cascode` and with M2's source (2026-12-23,
schematic, full-power run only) measured the power into each pin over the same window:

| quantity | mW |
|---|---|
| into the D pin | 16.01 |
| into the G pin (from the driver) | 0.27 |
| into the VG pin | -0.01 |
| into M1's terminals | 3.02 |
| into M2's terminals | 13.25 |

M1's terminal power agrees with its channel figure (3.05 mW) within 0.03 mW, and the D pin
agrees with the balance within 0.05 mW (the 55 mohm series resistance of the load's cap_cmim
devices). M2 takes 3.47 mW more at its terminals than through its channel. A hand estimate
puts M2's channel charge at about 1.9 pC (about 4.6 fF/um2 of thick oxide over 780 by
0.45 um, with 1.2 V of gate overdrive while M1 is on). Built and removed once a period as
`mid` swings by 1.35 V, it costs about half of Q times the swing, 1.3 pJ or 3.1 mW at 2.4 GHz,
which the device model dissipates outside its channel current. So M2's whole loss is near
`loss_m2_mw` plus the residue (13.2 mW at tt), and the charge of `mid` is worth as much as M1.
A residue far from this, or a negative one, points at a wrong sign or a missing term.
