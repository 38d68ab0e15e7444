pa_driver on-time of the switch gate under drive

* supplies, EN high, 0 dBm available from 50 ohm at 2.4 GHz
vsupply vddd 0 {vdd}
venable enable 0 {vdd}
renable enable en 100
brf rfsource 0 v = 0.6325 * sin(6.283185307179586 * 2.4e9 * time)
rsource rfsource rfin 50

* driver with its input coil and a copy of M1's gate
.include $ROOT/spice/coil.spice
xdrv rfin gsw en vddd 0 gate1 lgret pa_driver
xlg gate1 lgret coil l=8n
xswitch mid gsw 0 0 sg13_lv_nmos w=560u l=0.13u ng=112 m=1
rmid mid 0 5

* gate resonator of the top level (pa_resonator, 4.2 nH with 57.6 um of cap_cmim), written
* out here because the coil and the resonator are no cells of the drawn block
xreslr gsw restap coil l=4.2n
xrescr restap 0 cap_cmim w=57.6u l=57.6u m=1

.control
set num_threads=1
save gsw vddd
tran 2p 120n 0 2p

* last 20 periods, against half of VDDD
let period = 1/2.4e9
let t1 = 120e-9
let t0 = t1 - 20*period
let t = time
let rel = v(gsw) - 0.5*v(vddd)

* find the first sample of the window by bisection
let n = length(t)
let lo = 0
let hi = n - 1
while hi - lo gt 1
  let mid = floor((lo + hi)/2)
  if t[mid] gt t0
    let hi = mid
  else
    let lo = mid
  end
end

* time above the threshold, with each crossing interpolated
let k = hi
let above = 0
let rises = 0
let falls = 0
while (k lt n) and (t[k-1] lt t1)
  let ta = t[k-1]
  let tb = t[k]
  let ra = rel[k-1]
  let rb = rel[k]
  if tb gt t1
    let rb = ra + (rb - ra)*(t1 - ta)/(tb - ta)
    let tb = t1
  end
  if ta lt t0
    let ra = ra + (rb - ra)*(t0 - ta)/(tb - ta)
    let ta = t0
  end
  if tb gt ta
    if (ra ge 0) and (rb ge 0)
      let above = above + tb - ta
    end
    if (ra lt 0) and (rb ge 0)
      let tc = ta + (tb - ta)*ra/(ra - rb)
      let above = above + tb - tc
      let rises = rises + 1
    end
    if (ra ge 0) and (rb lt 0)
      let tc = ta + (tb - ta)*ra/(ra - rb)
      let above = above + tc - ta
      let falls = falls + 1
    end
  end
  let k = k + 1
end

* a gate that does not switch on every period has no on-time
if (rises ge 19) and (falls ge 19)
  let on_time_pct = 100*above/(t1 - t0)
  echo "on_time_pct = $&on_time_pct"
  echo "gsw_edges = $&rises"
else
  echo "pa_driver_ontime: GSW crossed VDDD/2 $&rises times up and $&falls times down in the last 20 periods"
end
.endc
.end
