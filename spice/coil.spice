* Lumped coil, Q of 10 at 2.4 GHz
.subckt coil A B l=1n
.param w0 = {2 * 3.141592653589793 * 2.4e9}

* spiral resistance, DC and RF
L1 A mid {l}
R1 mid B {w0 * l / 30}

* substrate and eddy loss
* The factor 901/900 makes the total Q exactly 10 at w0 together with R1.
R2 A B {15 * w0 * l * 901 / 900}
.ends coil
