hinge-e power amplifier at its drive level and in every mode
.include spice/hinge_e.spice

* drive available from 50 ohms, and mode switches
.param pin_dbm=0
.param rf_on=1 en_lo=1 en_hi=1 en_delay=100n en_width=2.5u
.param pc3_on=1 pc2_on=1 pc1_on=1 pc0_on=1 iref_on=1 vdd_on=1 vddio_on=1

* drive envelope: full, falling from stop_at over stop_fall, back at restart_at
.param stop_at=1 stop_fall=1p restart_at=2

* VG at the start of a transient
.param vg_preset=0

* rails
vvdd vdd 0 {vdd*vdd_on}
vvddd vddd 0 {vdd*vdd_on}
vvddio vddio 0 {vddio*vddio_on}
vvref vref 0 {vddio*vddio_on}
iiref vref iref {10u*iref_on}

* drive applied at t = 0 at a rising zero crossing
* pin_dbm stands alone in its braces, because signoff's --at must find it there
venvelope envelope 0 pwl(0 1 {stop_at} 1 {stop_at + stop_fall} 0 {restart_at} 0 {restart_at + 1p} 1)
brf rfsource 0 v = {0.6325*rf_on} * pow(10, {pin_dbm}/20) * v(envelope) * sin(6.283185307179586 * 2.4e9 * time)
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

* VG preset; a run from the operating point presets VG at its own operating value
.ic v(xdut.vg)={vg_preset}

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
set pa_saves = ( $stress_nets $loss_vectors rfsource rfout vdd vddd vddio vref xdut.d xdut.gsw xdut.vg xdut.xcas.mid
+ i(vvdd) i(vvddd) i(vvddio) i(vvref) )

* start the drive from the operating point
op
let vg_dc = v(xdut.vg)
set vg_dc_value = "$&vg_dc"
alterparam vg_preset = $vg_dc_value
reset
save $pa_saves
tran 2.0833p 60n 0 2.0833p
write stress_start.raw $stress_nets
wrdata vg_start.txt v(xdut.vg)

* Preset VG above its operating value by the drop that the drive start gives it,
* taken back to t = 0 from two windows, so that VG starts the measured run settled.
* VG recovers over about 250 ns and would still be low at the end of the run.
meas tran vg_early avg v(xdut.vg) from=10n to=20n
meas tran vg_late avg v(xdut.vg) from=20n to=30n
let vg_start_preset = 2*$vg_dc_value - (vg_early - 1.5*(vg_late - vg_early))
echo "vg_dc_v = $vg_dc_value"
echo "vg_preset_v = $&vg_start_preset"
alterparam vg_preset = $&vg_start_preset
destroy all

* run full power from the preset, stop abruptly 0.82 of a period after the rising zero
* crossing at 60 ns, the phase that takes M2's gate-to-drain voltage highest (stop-phase
* scan at ff_cold and ff_cold_wcs, note on the drive stopping near its negative peak),
* and restart 10 ns later
alterparam stop_at = 60.3417n
alterparam restart_at = 70n
reset
save $pa_saves
tran 2.0833p 80n 0 2.0833p
meas tran vg_ripple pp v(xdut.vg) from=55.8333n to=60n
meas tran mid_peak_v max v(xdut.xcas.mid) from=55.8333n to=60n
let vg_ripple_mv = vg_ripple*1000
print vg_ripple_mv
write stress_full.raw $stress_nets
wrdata vg_full.txt v(xdut.vg)

* keep the 21 periods before the stop, on the grid of the run
let lin-tstart = 2.0833p*floor((60n - 21/2.4g)/2.0833p)
let lin-tstop = 60n
linearize v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(xdut.vg) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio)
+ i(vvddio) v(vref) i(vvref) $loss_vectors
wrdata pa_wave.txt v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(xdut.vg) v(vdd) i(vvdd) v(vddd) i(vvddd)
+ v(vddio) i(vvddio) v(vref) i(vvref) $loss_vectors
destroy all

* stop the drive over 2 ns, from the same VG preset
alterparam stop_at = 10n
alterparam stop_fall = 2n
alterparam restart_at = 1
reset
save $pa_saves
tran 2.0833p 20n 0 2.0833p
write stress_stop_ramp.raw $stress_nets
destroy all

* drop EN with the drive on
alterparam stop_at = 1
alterparam stop_fall = 1p
alterparam restart_at = 2
alterparam en_hi = 0
alterparam en_delay = 10n
reset
save $pa_saves
tran 2.0833p 20n 0 2.0833p
write stress_en_fall.raw $stress_nets
destroy all

* step EN without drive
alterparam en_hi = 1
alterparam en_delay = 100n
alterparam rf_on = 0
alterparam en_lo = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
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
alterparam rf_on = 1
alterparam en_hi = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 10n 0 2.0833p
write stress_standby.raw $stress_nets
destroy all

* drive at codes 0, 4, 8 and 12
alterparam en_lo = 1
alterparam en_hi = 1
alterparam pc3_on = 0
alterparam pc2_on = 0
alterparam pc1_on = 0
alterparam pc0_on = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 10n 0 2.0833p
write stress_code0.raw $stress_nets
destroy all
alterparam pc2_on = 1
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 20n 0 2.0833p
write stress_code4.raw $stress_nets
destroy all
alterparam pc2_on = 0
alterparam pc3_on = 1
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 20n 0 2.0833p
write stress_code8.raw $stress_nets
destroy all
alterparam pc2_on = 1
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 20n 0 2.0833p
write stress_code12.raw $stress_nets
destroy all

* drive with IREF absent
alterparam pc1_on = 1
alterparam pc0_on = 1
alterparam iref_on = 0
reset
op
let vg_dc = v(xdut.vg)
echo "vg_no_iref_v = $&vg_dc"
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 10n 0 2.0833p
write stress_no_iref.raw $stress_nets
destroy all

* drive with VDDIO absent, then VDDIO alone
alterparam iref_on = 1
alterparam vddio_on = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 2.0833p 10n 0 2.0833p
write stress_vdd_only.raw $stress_nets
destroy all
alterparam vddio_on = 1
alterparam vdd_on = 0
alterparam rf_on = 0
reset
op
let vg_dc = v(xdut.vg)
alterparam vg_preset = $&vg_dc
reset
save $pa_saves
tran 10p 200n 0 1n
write stress_vddio_only.raw $stress_nets
.endc
.end
