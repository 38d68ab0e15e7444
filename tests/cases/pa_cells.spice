* pa_driver stand-in with a set switch gate
.subckt pa_driver rfin gsw en vddd vss gate1 lgret
* the coil's return end has a DC path, as CB and RS give the drawn driver one
rlgret lgret vss 1meg
bgsw gsw vss v = v(en)/1.2*(@GSW@)
rrfin rfin vss 50
rvddd vddd vss 2.4k
.ends

* output stage stand-in with a transconductance and a set mid node
.subckt pa_cascode d g vg vss
bswitch d vss i = 2e-3*v(g)
bmid mid vss v = @MID@
.ends

* pa_bias stand-in with a set VG
.subckt pa_bias iref vg en pc3 pc2 pc1 pc0 vddio vss
bvg vg vss v = v(en)/1.2*(@VG@)
riref iref vss 10k
rvddio vddio vss 33k
.ends

* load stand-in with a choke and a bleed resistor
.subckt pa_load d rfout vdd vss
lchoke vdd d 1n
rdamp vdd d 100
rbleed vdd vss 4.8k
cout d rfout 1p
.ends

* gate resonator stand-in, a light load on the set switch gate
.subckt pa_resonator a vss l=1n side=1u
rres a vss 1meg
.ends

* coil stand-in: an ideal inductor
.subckt coil a b l=1n
l1 a b {l}
.ends
