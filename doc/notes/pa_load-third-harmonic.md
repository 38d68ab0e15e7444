# H3 at the load with the trap alone

The first load network had the series Cs-Lm path and the 4.8 GHz trap as the L-match's shunt
arm. With the output stage driven by an ideal 40 ps gate pulse at tt, H2 was -37 dBc but H3
was -26.5 dBc, which misses the -30 dBc limit.

Cause: the trap is series-resonant at 2f0 and therefore inductive at 3f0, so nothing shunts
the third harmonic at the load. A second trap at 3f0 was tried on the same node and gained
only 5 dB, because the coil model's parallel loss is fixed at its 2.4 GHz value and its Q falls
to about 5 at 7.2 GHz. A plain shunt capacitor at the load made H3 worse.

Fix: a cap_cmim across the match coil turns it into a parallel tank at 7.2 GHz. The tank is
inductive at the carrier, with 1.125 times the reactance of the coil alone, so the coil was
made smaller by that factor, and it blocks H3 in series. H3 fell to -36 dBc with no loss of
output power (scratch runs of the output stage with an ideal gate drive).
