* pa_bias testbench
.option method=gear reltol=1e-4

* supplies
vio vddio 0 {vddio}
vdd vdd 0 {vdd}

* reference current, drawn from the I/O rail so that vio carries the bias power
iref vddio iref 10u

* logic inputs through 1 kohm with 50 ps edges
ven en_src 0 pwl(0 0 1u 0 1.00005u {vdd} 9u {vdd} 9.00005u 0)
ren en_src en 1k
vpc3 pc3_src 0 {vdd}
rpc3 pc3_src pc3 1k
vpc2 pc2_src 0 pwl(0 {vdd} 5u {vdd} 5.00005u 0)
rpc2 pc2_src pc2 1k
vpc1 pc1_src 0 pwl(0 {vdd} 5u {vdd} 5.00005u 0)
rpc1 pc1_src pc1 1k
vpc0 pc0_src 0 pwl(0 {vdd} 5u {vdd} 5.00005u 0)
rpc0 pc0_src pc0 1k

* bias under test
xbias iref vg en pc3 pc2 pc1 pc0 vddio 0 pa_bias

* output stage as the load, switch held off, drain on a choke
vgsw gsw_src 0 0
rgsw gsw_src gsw 10
xstage drain gsw vg 0 pa_cascode
xchoke vdd drain coil l=10n

.control
set num_threads=1
tran 1n 9.6u

* EN low before the step and after EN falls
meas tran vg_off_start avg v(vg) from=0.8u to=0.95u
meas tran vg_off_end avg v(vg) from=9.4u to=9.6u
let vg_off_v = max(vg_off_start, vg_off_end)

* code 15 and code 8, settled
meas tran vg_v avg v(vg) from=4.8u to=4.95u
meas tran vg_code8_v avg v(vg) from=8.8u to=8.95u

* settling after EN rises: last sample outside 2 % of the code 15 value
let window = (time ge 1u) and (time le 4.95u)
let outside = abs(v(vg) - vg_v) gt (0.02 * vg_v)
let last_outside = vecmax(time * window * outside)
let vg_settle_ns = (last_outside - 1u) * 1e9

* A VG that never leaves the band, or never rises, has not settled: report the whole window.
if (last_outside lt 1u) or (vg_v lt 0.5)
  let vg_settle_ns = 3950
end

* bias power at code 15, reference included
meas tran ivddio avg i(vio) from=4.8u to=4.95u
let pbias_mw = -ivddio * v(vddio)[0] * 1e3

print vg_v vg_code8_v vg_off_v vg_settle_ns pbias_mw
.endc
.end
