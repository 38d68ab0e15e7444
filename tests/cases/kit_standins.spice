* kit device stand-ins
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
rchannel d s 1meg
cgate g s 1p
rgate g s 1g
.ends
.subckt rppd 1 2 bn w=1u l=1u m=1 b=0
rbody 1 2 {1000*l/w}
.ends
.subckt cap_cmim 1 2 w=1u l=1u m=1
cplate 1 2 {1.5e-3*w*l}
.ends
