* pa_bias stand-in with VG following EN and the code through an RC
.subckt pa_bias iref vg en pc3 pc2 pc1 pc0 vddio vss
bcode code vss v = (8*v(pc3) + 4*v(pc2) + 2*v(pc1) + v(pc0))/1.2
btarget target vss v = v(en)/1.2*@ON@*v(code) + (1 - v(en)/1.2)*@OFF@*v(code)
rvg target vg 1k
cvg vg vss @C@
riref iref vss 10k
bleg vddio vss i = @LEG@*v(code)*v(en)/1.2
.ends

* output stage stand-in
.subckt pa_cascode d g vg vss
cvg vg vss 1p
cg g vss 1p
rd d vss 1k
.ends

.subckt coil a b l=1n
lcoil a b {l}
.ends
