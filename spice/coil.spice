* Lumped coil, Q of 10 at 2.4 GHz
.subckt coil A B l=1n
.param w0 = {2 * 3.141592653589793 * 2.4e9}

* spiral and substrate loss
* R1 and R2 are the roots that give a DC resistance of exactly w0 L / 30 between the
* terminals (R1 in parallel with R2) and a Q of exactly 10 at w0.
L1 A mid {l}
R1 mid B {0.0334074069 * w0 * l}
R2 A B {15.0334445 * w0 * l}
.ends coil
