# pa_driver: the on-time bench and the cells that are not drawn

The `gsw_on_time` row of signoff/pa_driver.toml drives the drawn driver through the input
coil into the gate resonator and a copy of M1's gate, as at the top level.

## Failure

The first configuration listed `coil` and `pa_resonator` as cells of the library next to
pa_driver, so that the bench could instantiate them by name. The row then failed in `signoff
run signoff/pa_driver.toml` (2026-12-24) with "coil, pa_resonator has no layout yet; met on
the schematic", although its figures were within the window at every corner. An analog
configuration holds every library cell that a bench uses to its layout, and marking the two
cells with `layout = ""` or leaving `layout` out did not change that.

## Cause

Neither cell belongs to the drawn block. The coil sits off the core at the top level, and
the resonator is a top-level element between GSW and VSS, so they will never have a layout in
this configuration.

## Fix

The library holds pa_driver alone. The bench includes spice/coil.spice and writes out the gate
resonator as cells/pa_resonator.sch draws it (a 4.2 nH coil in series with a 57.6 um
cap_cmim), in the same way as the copy of M1's gate. If the resonator changes, the bench must
follow. The row then passed.
