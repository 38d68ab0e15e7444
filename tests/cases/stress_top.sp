stress known-answer circuit
.include cells.spice
.param gate_first=@GATE_FIRST@ gate_last=@GATE_LAST@ drain_hv=5.1
.param lv_scale=1 hv_scale=0.5

* rails and drives
vdd vdd 0 1.2
vio vio 0 {3.0 + 0.3 * hv_scale}
vga ga 0 pwl(0 0 1n 0 2n {gate_first * lv_scale} 3n 0 4n 0)
vgb gb 0 pwl(0 0 1n 0 2n 0 3n {gate_last * lv_scale} 4n 0)
vhg hg 0 2.0
vhd hd 0 pwl(0 0 2n 0 3n {drain_hv * hv_scale} 4n 0)
vda da 0 0.3

* one device at the top, the rest two levels down
xa da ga gnd 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdut gb hg hd vdd vio 0 stage
xload hd rout vdd 0 pa_load
rout rout 0 50

.tran 10p 4n
.control
set num_threads=1
run
write stress_@FIRST_MODE@.raw
alterparam lv_scale=0.5
alterparam hv_scale=1
reset
run
write stress_@SECOND_MODE@.raw
write partial.raw v(ga) v(gb) v(hd) v(vdd) v(vio) v(da)
.endc
.end
