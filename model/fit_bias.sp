pa_switch fit: cascode-gate bias at every code
.include header.spice
.include cells.spice

.param code=15

* I/O rail and the 10 uA reference
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* EN and the code's bits through 1 kohm
ven ensource 0 {vdd}
ren ensource en 1k
vpc3 pc3source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rpc3 pc3source pc3 1k
vpc2 pc2source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rpc2 pc2source pc2 1k
vpc1 pc1source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rpc1 pc1source pc1 1k
vpc0 pc0source 0 {vdd*(code - 2*floor(code/2))}
rpc0 pc0source pc0 1k

xbias iref vg en pc3 pc2 pc1 pc0 vddio 0 pa_bias

.options method=gear reltol=1e-4
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  echo "vg_code_$code = $&v(vg)"
end
.endc
.end
