* pa_bias cascode-gate voltage testbench
.option method=gear reltol=1e-4

* supplies, and the reference drawn from the I/O rail
vio vddio 0 {vddio}
iref vddio iref 10u

* logic inputs through 1 kohm, enabled at code 15
ven en_src 0 {vdd}
ren en_src en 1k
vpc3 pc3_src 0 {vdd}
rpc3 pc3_src pc3 1k
vpc2 pc2_src 0 {vdd}
rpc2 pc2_src pc2 1k
vpc1 pc1_src 0 {vdd}
rpc1 pc1_src pc1 1k
vpc0 pc0_src 0 {vdd}
rpc0 pc0_src pc0 1k

xbias iref vg en pc3 pc2 pc1 pc0 vddio 0 pa_bias

.control
set num_threads=1

* code 15
op
let vg_v = v(vg)
print vg_v

* code 8
alter vpc2 dc=0
alter vpc1 dc=0
alter vpc0 dc=0
op
let vg_code8_v = v(vg)
print vg_code8_v
.endc
.end
