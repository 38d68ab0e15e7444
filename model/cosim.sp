hinge-e with pa_switch and pa_ctrl in d_cosim
.include header.spice
.include cells.spice
.include hinge_e_switch.spice
.include cosim_times.spice

* rails
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* 0 dBm available from 50 ohm, on from t = 0
vrf rfsource 0 dc 0 sin(0 0.6325 2.4g 0 0)
rrf rfsource rfin 50

* 16 MHz clock, reset, request and PC_SET = 2
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
vreq en_req 0 pwl(0 0 {request_on} 0 {request_on + 1n} {vdd} {request_off} {vdd} {request_off + 1n} 0)
vset3 pc_set3 0 0
vset2 pc_set2 0 0
vset1 pc_set1 0 {vdd}
vset0 pc_set0 0 0

* pa_ctrl: one input vector and one output vector, most significant bit first
abridge [clk rst_n en_req pc_set3 pc_set2 pc_set1 pc_set0] [dclk drst dreq dset3 dset2 dset1 dset0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [dclk drst dreq dset3 dset2 dset1 dset0] [den dpc3 dpc2 dpc1 dpc0] pa_ctrl
.model pa_ctrl d_cosim simulation="ivlng" sim_args=["pa_ctrl_cosim"]
aout [den dpc3 dpc2 dpc1 dpc0] [en_drive pc3_drive pc2_drive pc1_drive pc0_drive] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* logic outputs into the macro through 1 kohm
ren en_drive en 1k
rpc3 pc3_drive pc3 1k
rpc2 pc2_drive pc2 1k
rpc1 pc1_drive pc1 1k
rpc0 pc0_drive pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
* XSPICE lowers trtol to 1 when a deck holds 'A' devices; keep 7, as in every analogue bench
set xtrtol=7
pre_osdi pa_switch.osdi
save rfout en pc3 pc2 pc1 pc0 xdut.vg

* run and measure the sequence, written by record_cosim.tcl
source cosim_run.cir
.endc
.end
