# Merged extraction of the drawn core

The benches simulate pa_cascode and pa_bias from the project's own extraction, which
`layout/extract.tcl` makes from the drawn GDS (`make pex`, into `build/pex/`). Magic extracts
devices and capacitance, no resistance, and `ext2spice merge aggressive` writes the parallel
fingers of one device as one instance with `m`. M1 becomes one sg13_lv instance with m = 152
and M2 one sg13_hv instance with m = 149, where Magic's plain netlist has 301 devices. signoff
takes the file through `extracted =` in `signoff/hinge_e.toml`, checks that it matches the
schematic and that it holds at least half of Magic's wiring capacitance, and simulates it.

## Two corrections the script makes

Every MOS instance gets `pre_layout=0`. The kit's parameter files add an allowance for overlap
(`lov`) and poly length (`dlq`) to a schematic device, and take it out with `pre_layout=0`,
because the extracted wiring stands in for it. signoff's own Magic netlist sets this flag on
every device, and Magic's `ext2spice` does not. Without it the merged core read 12.245 dBm and
29.37 % PAE at tt against 12.398 dBm and 31.85 % on Magic's netlist, with 1.27 mW more in the
driver and a 28 % larger charge swing at M1's gate (scratch runs of the `pa` bench of the day,
before the flag was added). Small-signal capacitance and DC on-resistance agreed between the two
forms in both cases, so only a transient of the whole amplifier showed the difference.

Magic also leaves one island of poly at one head of every rppd when it reads the GDS back (33
in pa_bias), which only capacitors reach. The script ties each such island to VSS through
1e15 ohm, as signoff does for its own netlist, so that the operating point can be solved.

## Figures of both forms

`signoff sim signoff/hinge_e.toml pa --corner tt` of 2026-12-23 with the 100 ns deck of that
day, before the driver and the gate resonator were changed:

| netlists of pa_cascode and pa_bias | output power | PAE | driver | turn-on | run time, one core |
|---|---|---|---|---|---|
| Magic's, one device a finger | 12.3977 dBm | 31.847 % | 8.256 mW | 76.70 % | 14.6 min |
| project's, merged and marked as drawn | 12.3984 dBm | 31.861 % | 8.256 mW | 76.60 % | 1.8 min |

The present `pa` deck, which also runs the stops, the restart and the VG settling run, took
2 min 45 s at tt on one core on the merged netlists.

## Mismatch

A merged instance keeps the whole device's mismatch. The kit scales the spread of `delvto` and
`factuo` by 1 / sqrt(m w l), so one instance with m = 152 draws the threshold and gain spread of
the whole 760 um switch, as 152 independent fingers would on average. Only `dl` and `dw`, 2 to
3 nm, are shared by its copies, where separate fingers would draw them apart. The reference and
leg units of pa_bias's mirror are merged in the same way, each leg into one instance.
