* pa_driver stand-in with a known loop gain
.subckt pa_driver rfin gsw en vddd vss gate1 lgret

* two lag stages
g1 vss n1 gate1 vss @G1@
r1a n1 vss @R1A@
r1b n1 m1 @R1B@
c1 m1 vss @C1@
g2 vss n2 n1 vss @G2@
r2a n2 vss @R2A@
r2b n2 m2 @R2B@
c2 m2 vss @C2@

* resonant low-pass stage
e3 p3 vss n2 vss 1
r3 p3 q3 @R3@
l3 q3 n3 @L3@
c3 n3 vss @C3@

* notch stage
e4 p4 vss n3 vss 1
r4 p4 n4 @R4@
r4z n4 q4 @R4Z@
l4 q4 s4 @L4@
c4 s4 vss @C4@

* inverting output, feedback resistor and gate capacitance
gout out1 vss n4 vss @GO@
ro out1 vss @RO@
rf out1 gate1 @RF@
cg gate1 vss @CG@

* hold the switch gate and the unused pins
rgsw gsw vss 1k
rrfin rfin vss 1meg
ren en vss 1meg
.ends

* coil stand-in: an ideal inductor
.subckt coil a b l=1n
l1 a b {l}
.ends
