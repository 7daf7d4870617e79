* saunify rotated quantizer row settling into the drawn unit-capacitor array,
* at pointer 0 and at pointer 9, where the block of fired latches wraps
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

* select lines, one-hot on AVDD levels, pointer 0; set for pointer 9 below
Vsel0 sel0 0 {vdd}
Vselb0 selb0 0 0
Vsel1 sel1 0 0
Vselb1 selb1 0 {vdd}
Vsel2 sel2 0 0
Vselb2 selb2 0 {vdd}
Vsel3 sel3 0 0
Vselb3 selb3 0 {vdd}
Vsel4 sel4 0 0
Vselb4 selb4 0 {vdd}
Vsel5 sel5 0 0
Vselb5 selb5 0 {vdd}
Vsel6 sel6 0 0
Vselb6 selb6 0 {vdd}
Vsel7 sel7 0 0
Vselb7 selb7 0 {vdd}
Vsel8 sel8 0 0
Vselb8 selb8 0 {vdd}
Vsel9 sel9 0 0
Vselb9 selb9 0 {vdd}
Vsel10 sel10 0 0
Vselb10 selb10 0 {vdd}
Vsel11 sel11 0 0
Vselb11 selb11 0 {vdd}
Vsel12 sel12 0 0
Vselb12 selb12 0 {vdd}
Vsel13 sel13 0 0
Vselb13 selb13 0 {vdd}
Vsel14 sel14 0 0
Vselb14 selb14 0 {vdd}

* integrator 2 stand-in, half a threshold step (53.6 mV) past the threshold
* that the latch holding threshold 14 sees at the strobe (latch 14 at pointer
* 0, latch 8 at pointer 9), sign flipped for the second decision; the other
* latches are above theirs. The rings recover with a time constant near 100 ns
* at ss, so at the strobe, 40 ns into P2, the kick of all 15 comparators still
* holds the pairs about 178 mV from rest (design note on threshold rotation).
* Two short runs with no overdrive read that threshold first.
Vsign sign 0 pwl(0 1 {period+100n} 1 {period+110n} -1)
Vod od 0 26.78m
Vthr thr 0 0
Vmid mid 0 0.75
Binp inps 0 v = v(mid) + v(thr)/2 + v(od)*v(sign)
Binn inns 0 v = v(mid) - v(thr)/2 - v(od)*v(sign)
Rinp inps inp 10k
Rinn inn inns 10k

xq inp inn
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ vcm t18 t10 p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_quantizer_rot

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

* pointer 0: latch 14 holds threshold 14
op
let vdd_level = v(avdd)
set vdd_level = "$&vdd_level"
let thr0 = v(xq.refp14) - v(xq.refn14)
let mid0 = (v(xq.refp14) + v(xq.refn14))/2
let thr_mv = 1000*thr0
echo "resting_threshold_mv_p0 = $&thr_mv"
alter vthr dc = $&thr0
alter vmid dc = $&mid0
* threshold at the first strobe, twice, with the input on it
alter vod dc = 0
foreach pass 1 2
  save xq.refp14 xq.refn14
  tran 0.5n 4u 0 2n
  linearize xq.refp14 xq.refn14
  let at_strobe = floor((3.90625u + 60n)/0.5n)
  let pair = xq.refp14 - xq.refn14
  let thr_strobe = pair[at_strobe]
  alter vthr dc = $&thr_strobe
end
let thr_mv = 1000*thr_strobe
echo "threshold_at_strobe_mv_p0 = $&thr_mv"
alter vod dc = 26.78m
save vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2 xq.refp3 xq.refn3 xq.refp4 xq.refn4 xq.refp5 xq.refn5 xq.refp6 xq.refn6 xq.refp7 xq.refn7 xq.refp8 xq.refn8 xq.refp9 xq.refn9 xq.refp10 xq.refn10 xq.refp11 xq.refn11 xq.refp12 xq.refn12 xq.refp13 xq.refn13 xq.refp14 xq.refn14
tran 0.5n 15.7u 0 2n
linearize vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2 xq.refp3 xq.refn3 xq.refp4 xq.refn4 xq.refp5 xq.refn5 xq.refp6 xq.refn6 xq.refp7 xq.refn7 xq.refp8 xq.refn8 xq.refp9 xq.refn9 xq.refp10 xq.refn10 xq.refp11 xq.refn11 xq.refp12 xq.refn12 xq.refp13 xq.refn13 xq.refp14 xq.refn14
* results of this pointer, kept in shell variables across the plots
let settle_worst = 0
let tap_worst = 0
let right = 1
* tap-pair error at both strobes against the operating point
let strobe1 = floor((3.90625u + 60n)/0.5n)
let strobe2 = floor((7.8125u + 3.90625u + 60n)/0.5n)
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let pair = xq.refp$j - xq.refn$j
  let err = 1000*abs(pair[strobe1] - pair[0])
  if err > tap_worst
    let tap_worst = err
  end
  let err = 1000*abs(pair[strobe2] - pair[0])
  if err > tap_worst
    let tap_worst = err
  end
end
* both decisions read as P2 starts to fall; distance to the nearer rail
let first = floor((7.8125u - 30n)/0.5n)
let second = floor((2*7.8125u - 30n)/0.5n)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vp = lp$k
  let vn = ln$k
  foreach at first second
    let i = $at
    let r = vref[i]
    let ep = 1000*(abs(vp[i])*(abs(vp[i]) lt abs(r - vp[i])) + abs(r - vp[i])*(abs(vp[i]) ge abs(r - vp[i])))
    let en = 1000*(abs(vn[i])*(abs(vn[i]) lt abs(r - vn[i])) + abs(r - vn[i])*(abs(vn[i]) ge abs(r - vn[i])))
    if ep > settle_worst
      let settle_worst = ep
    end
    if en > settle_worst
      let settle_worst = en
    end
  end
  if vp[first] < 0.75
    let right = 0
  end
end
let near_first = lp14[first]
let near_second = lp14[second]
echo "latch14_first_p0 = $&near_first"
echo "latch14_second_p0 = $&near_second"
if near_second > 0.75
  let right = 0
end
set settle_p0 = "$&settle_worst"
set tap_p0 = "$&tap_worst"
set right_p0 = "$&right"

* pointer 9: latch 8 holds threshold 14
alter vsel0 dc = 0
alter vselb0 dc = $vdd_level
alter vsel9 dc = $vdd_level
alter vselb9 dc = 0
op
let thr0 = v(xq.refp8) - v(xq.refn8)
let mid0 = (v(xq.refp8) + v(xq.refn8))/2
let thr_mv = 1000*thr0
echo "resting_threshold_mv_p9 = $&thr_mv"
alter vthr dc = $&thr0
alter vmid dc = $&mid0
* threshold at the first strobe, twice, with the input on it
alter vod dc = 0
foreach pass 1 2
  save xq.refp8 xq.refn8
  tran 0.5n 4u 0 2n
  linearize xq.refp8 xq.refn8
  let at_strobe = floor((3.90625u + 60n)/0.5n)
  let pair = xq.refp8 - xq.refn8
  let thr_strobe = pair[at_strobe]
  alter vthr dc = $&thr_strobe
end
let thr_mv = 1000*thr_strobe
echo "threshold_at_strobe_mv_p9 = $&thr_mv"
alter vod dc = 26.78m
save vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2 xq.refp3 xq.refn3 xq.refp4 xq.refn4 xq.refp5 xq.refn5 xq.refp6 xq.refn6 xq.refp7 xq.refn7 xq.refp8 xq.refn8 xq.refp9 xq.refn9 xq.refp10 xq.refn10 xq.refp11 xq.refn11 xq.refp12 xq.refn12 xq.refp13 xq.refn13 xq.refp14 xq.refn14
tran 0.5n 15.7u 0 2n
linearize vref lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2 xq.refp3 xq.refn3 xq.refp4 xq.refn4 xq.refp5 xq.refn5 xq.refp6 xq.refn6 xq.refp7 xq.refn7 xq.refp8 xq.refn8 xq.refp9 xq.refn9 xq.refp10 xq.refn10 xq.refp11 xq.refn11 xq.refp12 xq.refn12 xq.refp13 xq.refn13 xq.refp14 xq.refn14
* results of this pointer, kept in shell variables across the plots
let settle_worst = 0
let tap_worst = 0
let right = 1
* tap-pair error at both strobes against the operating point
let strobe1 = floor((3.90625u + 60n)/0.5n)
let strobe2 = floor((7.8125u + 3.90625u + 60n)/0.5n)
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let pair = xq.refp$j - xq.refn$j
  let err = 1000*abs(pair[strobe1] - pair[0])
  if err > tap_worst
    let tap_worst = err
  end
  let err = 1000*abs(pair[strobe2] - pair[0])
  if err > tap_worst
    let tap_worst = err
  end
end
* both decisions read as P2 starts to fall; distance to the nearer rail
let first = floor((7.8125u - 30n)/0.5n)
let second = floor((2*7.8125u - 30n)/0.5n)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vp = lp$k
  let vn = ln$k
  foreach at first second
    let i = $at
    let r = vref[i]
    let ep = 1000*(abs(vp[i])*(abs(vp[i]) lt abs(r - vp[i])) + abs(r - vp[i])*(abs(vp[i]) ge abs(r - vp[i])))
    let en = 1000*(abs(vn[i])*(abs(vn[i]) lt abs(r - vn[i])) + abs(r - vn[i])*(abs(vn[i]) ge abs(r - vn[i])))
    if ep > settle_worst
      let settle_worst = ep
    end
    if en > settle_worst
      let settle_worst = en
    end
  end
  if vp[first] < 0.75
    let right = 0
  end
end
let near_first = lp8[first]
let near_second = lp8[second]
echo "latch8_first_p9 = $&near_first"
echo "latch8_second_p9 = $&near_second"
if near_second > 0.75
  let right = 0
end
set settle_p9 = "$&settle_worst"
set tap_p9 = "$&tap_worst"
set right_p9 = "$&right"
* worst of both pointers
let tap_all = $tap_p0
if $tap_p9 > tap_all
  let tap_all = $tap_p9
end
let settle_all = $settle_p0
if $settle_p9 > settle_all
  let settle_all = $settle_p9
end
echo "tap_error_at_strobe_mv = $&tap_all"
echo "settle_worst_mv = $&settle_all"
* the latch at threshold 14 must follow the input's sign, the others stay high
if $right_p0 > 0.5
  if $right_p9 > 0.5
    echo "settle_error_mv = $&settle_all"
  end
end
.endc
.end
