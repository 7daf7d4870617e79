bias start-up on fast and slow supply ramps

* fast ramp 1 us, slow ramp 1 ms, each from its own 100 ohm source
vsf sf 0 pwl 0 0 10u 0 11u {vdd}
rsf sf avddf 100
vss ss 0 pwl 0 0 10u 0 1010u {vdd}
rss ss avdds 100

xbf ib1f ib2f avddf 0 saunify_bias
xbs ib1s ib2s avdds 0 saunify_bias

* OTA bias inputs: diode-connected lvt pfets, currents sensed at their sources
vm1f avddf l1f 0
vm2f avddf l2f 0
vm1s avdds l1s 0
vm2s avdds l2s 0
XL1F ib1f ib1f l1f avddf sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL2F ib2f ib2f l2f avddf sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL1S ib1s ib1s l1s avdds sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL2S ib2s ib2s l2s avdds sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
* measures print to /dev/null so that only figures reach the log
save vm1f#branch vm2f#branch vm1s#branch vm2s#branch vsf#branch
tran 0.1u 1200u 0 2u

* final values: mean of the last 10 us
* a failed measure leaves the -1 sentinel, which fails every check below
let i1f = -1
let i2f = -1
let i1s = -1
let i2s = -1
let itot = 1
meas tran i1f avg i(vm1f) from=1190u to=1200u > /dev/null
meas tran i2f avg i(vm2f) from=1190u to=1200u > /dev/null
meas tran i1s avg i(vm1s) from=1190u to=1200u > /dev/null
meas tran i2s avg i(vm2s) from=1190u to=1200u > /dev/null
meas tran itot avg i(vsf) from=1190u to=1200u > /dev/null

* hold windows: 50 us after each ramp's end to the end of the run
let lo1f = -1
let hi1f = 1
let lo2f = -1
let hi2f = 1
let lo1s = -1
let hi1s = 1
let lo2s = -1
let hi2s = 1
meas tran lo1f min i(vm1f) from=61u to=1200u > /dev/null
meas tran hi1f max i(vm1f) from=61u to=1200u > /dev/null
meas tran lo2f min i(vm2f) from=61u to=1200u > /dev/null
meas tran hi2f max i(vm2f) from=61u to=1200u > /dev/null
meas tran lo1s min i(vm1s) from=1060u to=1200u > /dev/null
meas tran hi1s max i(vm1s) from=1060u to=1200u > /dev/null
meas tran lo2s min i(vm2s) from=1060u to=1200u > /dev/null
meas tran hi2s max i(vm2s) from=1060u to=1200u > /dev/null

* started: every output ends above 0.4 uA (an unstarted cell leaks nA)
* and stays inside +-30 % of its final value over its hold window
let ok = 1
let fin = vector(4)
let lo = vector(4)
let hi = vector(4)
let fin[0] = i1f
let fin[1] = i2f
let fin[2] = i1s
let fin[3] = i2s
let lo[0] = lo1f
let lo[1] = lo2f
let lo[2] = lo1s
let lo[3] = lo2s
let hi[0] = hi1f
let hi[1] = hi2f
let hi[2] = hi1s
let hi[3] = hi2s
let k = 0
while k < 4
  if fin[k] < 0.4e-6
    let ok = 0
  end
  if lo[k] < 0.7*fin[k]
    let ok = 0
  end
  if hi[k] > 1.3*fin[k]
    let ok = 0
  end
  let k = k + 1
end
echo "started = $&ok"

if i1f > 0
  let x = i1f*1e6
  echo "ib1_fast_ua = $&x"
end
if i2f > 0
  let x = i2f*1e6
  echo "ib2_fast_ua = $&x"
end
if i1s > 0
  let x = i1s*1e6
  echo "ib1_slow_ua = $&x"
end
if i2s > 0
  let x = i2s*1e6
  echo "ib2_slow_ua = $&x"
end
* core current: the fast cell's supply less its two loads
if itot < 0
  let x = (-itot - i1f - i2f)*1e6
  echo "core_current_ua = $&x"
end
.endc
.end
