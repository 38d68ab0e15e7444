# pa_driver: switch-gate overshoot when the park lifts

With the park lifted at once, the first GSW pulses after EN rose with the drive on reached
1.4265 V on M1's gate and the output stage at ff_cold (`signoff sim signoff/hinge_e.toml
standby`, 2026-12-24, extracted core), over the 1.4 V budget.

## Cause

While GSW is parked, the gate resonator's blocking capacitor sits at 0 V instead of GSW's
running average. Full-width pulses from the first cycle ring the 4.2 nH coil against it, and
the capacitor's average overshoots its running level, which lifts GSW over VDDD.

## Fix

The NAND that drives `park` pulls down through two 0.15 um devices into a 0.15 pF cap_cmim
(CPK), so the header and the out2 pull-down hand over in about 10 ns and the pulses widen over
several cycles. A scratch copy of the deck at ff_cold gave 1.399 V. Stronger pull-downs with
the same capacitor gave 1.433 V, and a 0.38 pF capacitor 1.398 V. EN falling still raises
`park` through the 1 um PMOS of the NAND within a few nanoseconds.
