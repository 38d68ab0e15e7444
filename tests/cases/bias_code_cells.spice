* pa_bias stand-in with VG set by the reference, EN and the code
* IREF into 10 kohm gives 0.1 V per code step at 10 uA and 3.3 V on VDDIO.
.subckt pa_bias iref vg en pc3 pc2 pc1 pc0 vddio vss
riref iref vss 10k
rvddio vddio vss 33k
bvg vg vss v = v(iref)*v(en)/1.2*(8*v(pc3) + 4*v(pc2) + 2*v(pc1) + v(pc0))/1.2*v(vddio)/3.3
.ends
