hinge-e power amplifier at its drive level and in every mode
.include spice/hinge_e.spice

* drive available from 50 ohms, and mode switches
.param pin_dbm=0
.param rf_on=1 en_lo=1 en_hi=1 en_delay=100n en_width=2.5u
.param pc3_on=1 pc2_on=1 pc1_on=1 pc0_on=1 iref_on=1 vdd_on=1 vddio_on=1

* rails
vvdd vdd 0 {vdd*vdd_on}
vvddd vddd 0 {vdd*vdd_on}
vvddio vddio 0 {vddio*vddio_on}
vvref vref 0 {vddio*vddio_on}
iiref vref iref {10u*iref_on}

* drive applied at t = 0
vrf rfsource 0 dc 0 sin(0 {0.6325*pow(10, pin_dbm/20)*rf_on} 2.4g 0 0)
rrf rfsource rfin 50

* logic inputs through 1 kohm with 50 ps edges
ven ensource 0 pulse({en_lo*vdd} {en_hi*vdd} {en_delay} 50p 50p {en_width} 10u)
ren ensource en 1k
vpc3 pc3source 0 {pc3_on*vdd}
rpc3 pc3source pc3 1k
vpc2 pc2source 0 {pc2_on*vdd}
rpc2 pc2source pc2 1k
vpc1 pc1source 0 {pc1_on*vdd}
rpc1 pc1source pc1 1k
vpc0 pc0source 0 {pc0_on*vdd}
rpc0 pc0source pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save device terminals and loss probes only
* The list comes from the netlist of this run, so a renamed or extracted device
* keeps its terminals in every stress file.
shell tclsh $ROOT/benches/pa_probes.tcl
source pa_probes.cir
save $stress_nets $loss_vectors rfsource rfout vdd vddd vddio vref xdut.d xdut.gsw xdut.vg xdut.xcas.mid
+ i(vvdd) i(vvddd) i(vvddio) i(vvref)

* run full power from the operating point
tran 2.0833p 100n 0 2.0833p
meas tran vg_ripple pp v(xdut.vg) from=95.8333n to=100n
meas tran mid_peak_v max v(xdut.xcas.mid) from=95.8333n to=100n
let vg_ripple_mv = vg_ripple*1000
print vg_ripple_mv
write stress_full.raw $stress_nets

* keep the last 21 periods, on the grid of the run
let lin-tstart = 2.0833p*floor((100n - 21/2.4g)/2.0833p)
linearize v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio)
+ v(vref) i(vvref) $loss_vectors
wrdata pa_wave.txt v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio)
+ i(vvddio) v(vref) i(vvref) $loss_vectors
destroy all

* step EN without drive
alterparam rf_on=0
alterparam en_lo=0
reset
tran 100p 3u 0 1n
meas tran idle_vdd_a avg i(vvdd) from=2.3u to=2.6u
meas tran idle_vddd_a avg i(vvddd) from=2.3u to=2.6u
meas tran gsw_idle_v max v(xdut.gsw) from=2.3u to=2.6u
meas tran vg_v find v(xdut.vg) at=2.6u
let idle_vdd_ua = -idle_vdd_a*1e6
let idle_vddd_ua = -idle_vddd_a*1e6
print idle_vdd_ua idle_vddd_ua
write stress_en_steps.raw $stress_nets
destroy all

* hold standby with drive
alterparam rf_on=1
alterparam en_hi=0
reset
tran 2.0833p 10n 0 2.0833p
write stress_standby.raw $stress_nets
destroy all

* drive at codes 0, 4, 8 and 12
alterparam en_lo=1
alterparam en_hi=1
alterparam pc3_on=0
alterparam pc2_on=0
alterparam pc1_on=0
alterparam pc0_on=0
reset
tran 2.0833p 10n 0 2.0833p
write stress_code0.raw $stress_nets
destroy all
alterparam pc2_on=1
reset
tran 2.0833p 20n 0 2.0833p
write stress_code4.raw $stress_nets
destroy all
alterparam pc2_on=0
alterparam pc3_on=1
reset
tran 2.0833p 20n 0 2.0833p
write stress_code8.raw $stress_nets
destroy all
alterparam pc2_on=1
reset
tran 2.0833p 20n 0 2.0833p
write stress_code12.raw $stress_nets
destroy all

* drive with IREF absent
alterparam pc1_on=1
alterparam pc0_on=1
alterparam iref_on=0
reset
tran 2.0833p 10n 0 2.0833p
write stress_no_iref.raw $stress_nets
destroy all

* drive with VDDIO absent, then VDDIO alone
alterparam iref_on=1
alterparam vddio_on=0
reset
tran 2.0833p 10n 0 2.0833p
write stress_vdd_only.raw $stress_nets
destroy all
alterparam vddio_on=1
alterparam vdd_on=0
alterparam rf_on=0
reset
tran 10p 200n 0 1n
write stress_vddio_only.raw $stress_nets
.endc
.end
