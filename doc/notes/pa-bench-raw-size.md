# Size of a pa run folder

A `pa` run wrote about 318 MB at tt (ten raw files of 302 MB and a 15.6 MB text wave), and a
sign-off makes 14 such runs. The stress scan needs only the terminals of the kit devices, but the deck
wrote every vector after each transient: 286 to 292 vectors, most of them inner nodes of the
kit's device and capacitor models and branch currents. The full-power run alone held 289
vectors at 76,339 time points (177 MB).

## Fix

The deck now saves only what its measurements read. Before the first transient it runs
`benches/pa_probes.tcl`, which walks the netlist of the run with the same code as
`benches/pa_post.tcl` (`benches/netlist.tcl`) and writes the list of device terminal nets and
loss probes to `pa_probes.cir`. The deck sources that list, saves it with the rails, and
writes only the terminal nets into each `stress_*.raw`. Because the list comes from the netlist
that was simulated, a renamed, added or extracted device keeps its terminals in every stress
file, and the scan still fails on any terminal that a file lacks. `pa_wave.txt` now holds the
last 21 periods on the grid of the whole run, so the figures taken from it are unchanged.

| quantity | before | after |
|---|---|---|
| vectors in each stress file | 286 to 292 | 29 nets and time |
| raw files at tt (10 files) | 302 MB | 31.5 MB |
| `pa_wave.txt` | 15.6 MB, 12 columns, 150 ns | 1.9 MB, 25 columns, last 21 periods |
| run folder at tt | 318 MB | 33.4 MB |

The figures come from `signoff sim signoff/hinge_e.toml pa --corner tt --samples 0` of
2026-12-22 (before) and of 2026-12-23 (after), on the schematic netlists. The stress figures
and every figure of the wave agree with the run before, except PAE, which moved from 25.0055 %
to 25.0053 % because the input power is now measured from the source (1.00005 mW) in place of
an assumed 1 mW. The ss_hot run of the same day wrote 30.0 MB of raw files.
