* saunify quantizer row settling into the drawn unit-capacitor array
.param period=7.8125u half=3.90625u tr=2n

* supplies; one VREF source feeds the row's pin
Vavdd avdd 0 {vdd}
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Cvref vref 0 1n

* clocks, 0 to AVDD through 1 kOhm
Vp1 p1s 0 pulse(0 {vdd} 20n {tr} {tr} {half-52n} {period})
Vp1b p1bs 0 pulse({vdd} 0 20n {tr} {tr} {half-52n} {period})
Vp1d p1ds 0 pulse(0 {vdd} 20n {tr} {tr} {half-32n} {period})
Vp1db p1dbs 0 pulse({vdd} 0 20n {tr} {tr} {half-32n} {period})
Vp2 p2s 0 pulse(0 {vdd} {half+20n} {tr} {tr} {half-52n} {period})
Vp2b p2bs 0 pulse({vdd} 0 {half+20n} {tr} {tr} {half-52n} {period})
Vstb stbs 0 pulse(0 {vdd} {half+60n} {tr} {tr} {half-12n} {period})
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
Rp1d p1ds p1d 1k
Rp1db p1dbs p1db 1k
Rp2 p2s p2 1k
Rp2b p2bs p2b 1k
Rstb stbs stb 1k

* integrator 2 stand-in, half a threshold step (53.6 mV) past latch 14's
* resting threshold (T21 - T7 before any kick), sign flipped for the second
* decision; latches 0 to 13 are above theirs. The resting taps come from the
* operating point. At ss the row's kick leaves the taps about 38 mV from rest
* at the strobe, 40 ns into P2, so 0.5 mV does not flip latch 14 (design
* review finding 36).
Vsign sign 0 pwl(0 1 {period+100n} 1 {period+110n} -1)
Vthr thr 0 0
Vmid mid 0 0.75
Binp inps 0 v = v(mid) + v(thr)/2 + 26.78m*v(sign)
Binn inns 0 v = v(mid) - v(thr)/2 - 26.78m*v(sign)
Rinp inps inp 10k
Rinn inn inns 10k

xq inp inn
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ vcm t18 t10 p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_quantizer

* decimator input load
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cd8 d8 0 5f
cd9 d9 0 5f
cd10 d10 0 5f
cd11 d11 0 5f
cd12 d12 0 5f
cd13 d13 0 5f
cd14 d14 0 5f

* unit-cap array of integrator 1, plates at mid-supply
Vvg vg 0 0.75
xcaps vg vg vg vg vg vg
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14
+ 0 saunify_unitcaps

* integrator 2 unit caps
xcu2p0 vg lp0 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n0 vg ln0 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p1 vg lp1 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n1 vg ln1 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p2 vg lp2 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n2 vg ln2 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p3 vg lp3 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n3 vg ln3 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p4 vg lp4 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n4 vg ln4 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p5 vg lp5 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n5 vg ln5 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p6 vg lp6 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n6 vg ln6 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p7 vg lp7 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n7 vg ln7 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p8 vg lp8 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n8 vg ln8 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p9 vg lp9 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n9 vg ln9 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p10 vg lp10 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n10 vg ln10 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p11 vg lp11 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n11 vg ln11 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p12 vg lp12 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n12 vg ln12 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p13 vg lp13 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n13 vg ln13 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2p14 vg lp14 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n14 vg ln14 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1

.option num_threads=1
.control
* resting taps, before any kick
op
let thr0 = v(xq.t21) - v(xq.t7)
let mid0 = (v(xq.t21) + v(xq.t7))/2
alter vthr dc = $&thr0
alter vmid dc = $&mid0
echo "resting_threshold_14_mv = $&thr0"
save vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.t7 xq.t8 xq.t9 t10 xq.t11 xq.t12 xq.t13 vcm xq.t15 xq.t16 xq.t17 t18 xq.t19 xq.t20 xq.t21
tran 0.5n 15.7u 0 2n
linearize vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.t7 xq.t8 xq.t9 t10 xq.t11 xq.t12 xq.t13 vcm xq.t15 xq.t16 xq.t17 t18 xq.t19 xq.t20 xq.t21

* largest tap-pair error at both strobes against its resting value, the
* operating point at which the transient starts
let strobe1 = floor((3.90625u + 60n)/0.5n)
let strobe2 = floor((7.8125u + 3.90625u + 60n)/0.5n)
let tap_worst = 0
let tap_worst_pair = -1
let pair = xq.t7 - xq.t21
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 0
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 0
end
let pair = xq.t8 - xq.t20
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 1
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 1
end
let pair = xq.t9 - xq.t19
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 2
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 2
end
let pair = t10 - t18
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 3
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 3
end
let pair = xq.t11 - xq.t17
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 4
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 4
end
let pair = xq.t12 - xq.t16
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 5
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 5
end
let pair = xq.t13 - xq.t15
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 6
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 6
end
let pair = vcm - vcm
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 7
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 7
end
let pair = xq.t15 - xq.t13
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 8
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 8
end
let pair = xq.t16 - xq.t12
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 9
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 9
end
let pair = xq.t17 - xq.t11
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 10
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 10
end
let pair = t18 - t10
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 11
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 11
end
let pair = xq.t19 - xq.t9
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 12
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 12
end
let pair = xq.t20 - xq.t8
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 13
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 13
end
let pair = xq.t21 - xq.t7
let err = 1000*abs(pair[strobe1] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 14
end
let err = 1000*abs(pair[strobe2] - pair[0])
if err > tap_worst
  let tap_worst = err
  let tap_worst_pair = 14
end
echo "tap_error_pair = $&tap_worst_pair"
echo "tap_error_at_strobe_mv = $&tap_worst"

* Both decisions are read as P2 starts to fall, 3.82 us after the strobe.
let first = floor((7.8125u - 30n)/0.5n)
let second = floor((2*7.8125u - 30n)/0.5n)
let worst = 0
let worst_latch = -1
let worst_side = 0
* distance of each output to the nearer rail, at both reads
* (lp$k[...] would index the shell variable k, so each vector is copied first)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vp = lp$k
  let vn = ln$k
  foreach at first second
    let i = $at
    let r = vref[i]
    let p = vp[i]
    let n = vn[i]
    let ep = 1000*(abs(p)*(abs(p) lt abs(r - p)) + abs(r - p)*(abs(p) ge abs(r - p)))
    let en = 1000*(abs(n)*(abs(n) lt abs(r - n)) + abs(r - n)*(abs(n) ge abs(r - n)))
    if ep > worst
      let worst = ep
      let worst_latch = $k
      let worst_side = 1
    end
    if en > worst
      let worst = en
      let worst_latch = $k
      let worst_side = -1
    end
  end
end
echo "worst_latch = $&worst_latch"
let lp14_first = lp14[first]
let ln14_first = ln14[first]
let lp14_second = lp14[second]
let ln14_second = ln14[second]
echo "lp14_first = $&lp14_first"
echo "ln14_first = $&ln14_first"
echo "lp14_second = $&lp14_second"
echo "ln14_second = $&ln14_second"
echo "worst_any_decision_mv = $&worst"
echo "worst_side = $&worst_side"

* latch 14 must follow the input's sign, the others stay high
let right = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vp = lp$k
  if vp[first] < 0.75
    let right = 0
  end
end
if lp14[second] > 0.75
  let right = 0
end
if right > 0.5
  echo "settle_error_mv = $&worst"
end
.endc
.end
