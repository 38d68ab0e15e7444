# pa_driver: out1 above VDDD while the footer ramps

With the slow footer and MPEN still on EN, a supply ramp of 100 ns with EN low and the drive
on, then EN rising, put 1.435 V on MN2's gate-source and MP2's gate-drain at ff_cold, 32 ns
after EN rose (scratch copy of the `standby` deck, 2026-12-24, extracted core). That is over
the 1.4 V budget.

## Cause

The drive swings gate1 from 0.8 to 1.8 V around VDDD in standby, and the gate-drain
capacitance of MP1 and MN1 couples that swing into out1. MP1 conducts on the low half of each
cycle and holds out1's lower edge near VDDD, so the upper edge sits above it (1.23 to 1.38 V
with MPEN on at VDDD of 1.3 V). When EN rose, MPEN turned off at once while the footer was
still too weak for MN1 to pull out1 down, and out1 went to 1.435 V within 2.5 ns.

## Fix

MPEN's gate now comes from `footgate`, so MPEN stays on until the footer conducts and turns
off slowly as it does. The same case gave 1.30 V at tt and left the peak at ff_cold to the
switch gate, 1.401 V (scratch, same day). MPEN keeps its 0.5 um, because 1 um gave no lower peak at ff_cold (1.41 V, again on the switch gate).
