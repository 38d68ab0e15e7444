pa_driver self-bias start-up

* PA supply ramps from 0 in 100 ns, EN already high, no drive
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vddd 0.5
venable enable 0 {vdd}
renable enable en 100
rsource rfin 0 50

* driver with the switch gate as its load
xdrv rfin gsw en vddd 0 gate1 lgret pa_driver
xlg gate1 lgret coil l=8n
xswitch mid gsw 0 0 sg13_lv_nmos w=560u l=0.13u ng=112 m=1
rmid mid 0 5

.control
set num_threads=1
save vddd gsw gate1 xdrv.out1
tran 0.2n 3u 0 1n

* take the final values over the last 100 ns
meas tran gate_final avg v(gate1) from=2.9u to=3u
meas tran out_final avg v(xdrv.out1) from=2.9u to=3u
meas tran gate_early avg v(gate1) from=2.4u to=2.5u
meas tran out_early avg v(xdrv.out1) from=2.4u to=2.5u
meas tran gsw_final max v(gsw) from=2.9u to=3u

* find the last exit from the 2 % band on each node
let gate_error = abs(v(gate1) - gate_final)/gate_final
let out_error = abs(v(xdrv.out1) - out_final)/out_final
meas tran gate_settle when gate_error=0.02 cross=last
meas tran out_settle when out_error=0.02 cross=last
* the later of the two exits; the first line fails, and no time is printed, if either is missing
let settle_ns = 1e9*gate_settle + 0*out_settle
if out_settle gt gate_settle
  let settle_ns = 1e9*out_settle
end

* a bias still drifting at the end has not settled within the run
let drift = abs(gate_early - gate_final)/gate_final + abs(out_early - out_final)/out_final
if drift gt 0.005
  echo "startup: bias still drifting by $&drift at the end of the run"
  let settle_ns = 3000
end
echo "settle_ns = $&settle_ns"
echo "gate_v = $&gate_final"
echo "out_v = $&out_final"
echo "gsw_idle_v = $&gsw_final"
.endc
.end
