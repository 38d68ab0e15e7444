hinge-e power amplifier through EN rising and code steps with the drive on
.include spice/hinge_e.spice

* drive available from 50 ohms, and mode switches
.param pin_dbm=0
.param en_lo=0 en_delay=50n
.param pc3_on=1 pc2_on=1 pc1_on=1 pc0_on=1 pc_step_at=1
.param pc3_after=1 pc2_after=1 pc1_after=1 pc0_after=1
.param vg_preset=0

* rails
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* drive applied at t = 0
vrf rfsource 0 dc 0 sin(0 {0.6325*pow(10, pin_dbm/20)} 2.4g 0 0)
rrf rfsource rfin 50

* EN and the code's bits through 1 kohm with 50 ps edges
ven ensource 0 pulse({en_lo*vdd} {vdd} {en_delay} 50p 50p 10u 20u)
ren ensource en 1k
vpc3 pc3source 0 pwl(0 {pc3_on*vdd} {pc_step_at} {pc3_on*vdd} {pc_step_at + 50p} {pc3_after*vdd})
rpc3 pc3source pc3 1k
vpc2 pc2source 0 pwl(0 {pc2_on*vdd} {pc_step_at} {pc2_on*vdd} {pc_step_at + 50p} {pc2_after*vdd})
rpc2 pc2source pc2 1k
vpc1 pc1source 0 pwl(0 {pc1_on*vdd} {pc_step_at} {pc1_on*vdd} {pc_step_at + 50p} {pc1_after*vdd})
rpc1 pc1source pc1 1k
vpc0 pc0source 0 pwl(0 {pc0_on*vdd} {pc_step_at} {pc0_on*vdd} {pc_step_at + 50p} {pc0_after*vdd})
rpc0 pc0source pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

* VG at its own operating value at the start of each run
.ic v(xdut.vg)={vg_preset}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save device terminals and loss probes only
shell tclsh $ROOT/benches/pa_probes.tcl
source pa_probes.cir
set pa_saves = ( $stress_nets $loss_vectors rfsource rfout vdd vddd vddio vref xdut.d xdut.gsw xdut.vg xdut.xcas.mid
+ i(vvdd) i(vvddd) i(vvddio) i(vvref) )

* raise EN at code 15 with the drive on
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 1.6u 0 2.0833p
meas tran mid_en_rise_v max v(xdut.xcas.mid)
meas tran vg_en_rise_v avg v(xdut.vg) from=1.5958u to=1.6u
write stress_en_rise.raw $stress_nets

* keep the last 21 periods, at code 15 after EN rose
let lin-tstart = 2.0833p*floor((1.6u - 21/2.4g)/2.0833p)
linearize v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio)
+ v(vref) i(vvref) $loss_vectors
wrdata pa_wave.txt v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio)
+ i(vvddio) v(vref) i(vvref) $loss_vectors
destroy all

* step the code from 15 to 8 with the drive on
alterparam en_lo = 1
alterparam pc_step_at = 100n
alterparam pc2_after = 0
alterparam pc1_after = 0
alterparam pc0_after = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 1.6u 0 2.0833p
meas tran mid_code_down_v max v(xdut.xcas.mid)
meas tran vg_code_down_v avg v(xdut.vg) from=1.5958u to=1.6u
write stress_code_down.raw $stress_nets
destroy all

* step the code from 8 to 15 with the drive on
alterparam pc2_on = 0
alterparam pc1_on = 0
alterparam pc0_on = 0
alterparam pc2_after = 1
alterparam pc1_after = 1
alterparam pc0_after = 1
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 1.6u 0 2.0833p
meas tran mid_code_up_v max v(xdut.xcas.mid)
meas tran vg_code_up_v avg v(xdut.vg) from=1.5958u to=1.6u
write stress_code_up.raw $stress_nets
.endc
.end
