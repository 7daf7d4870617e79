* saunify comparator offset at three thresholds
.param period=7.8125u half=3.90625u tr=2n

* supplies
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

xstr vref t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 0 saunify_string

* differential inputs around each ideal threshold, set by the search below
Vdm dm 0 {-7*2*vref/28}
Vd0 d0 0 0
Vdp dp 0 {7*2*vref/28}
Bim1p im1ps 0 v = {vref/2} + v(dm)/2
Bim1n im1ns 0 v = {vref/2} - v(dm)/2
Bi0p i0ps 0 v = {vref/2} + v(d0)/2
Bi0n i0ns 0 v = {vref/2} - v(d0)/2
Bip1p ip1ps 0 v = {vref/2} + v(dp)/2
Bip1n ip1ns 0 v = {vref/2} - v(dp)/2
Rim1p im1ps im1p 10k
Rim1n im1ns im1n 10k
Ri0p i0ps i0p 10k
Ri0n i0ns i0n 10k
Rip1p ip1ps ip1p 10k
Rip1n ip1ns ip1n 10k

xcm7 im1p im1n t7 t21 t15 om1p om1n p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_comparator
xc0 i0p i0n t14 t14 t15 o0p o0n p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_comparator
xcp7 ip1p ip1n t21 t7 t15 op1p op1n p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_comparator
xlm7 om1p om1n lm1 lm1b vref avdd 0 saunify_levelshift
xl0 o0p o0n l0 l0b vref avdd 0 saunify_levelshift
xlp7 op1p op1n lp1 lp1b vref avdd 0 saunify_levelshift

* unit caps and wiring on every output
Vvg vg 0 0.75
xum1p1 om1p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xum1p2 om1p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xum1n1 om1n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xum1n2 om1n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xu0p1 o0p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xu0p2 o0p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xu0n1 o0n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xu0n2 o0n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xup1p1 op1p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xup1p2 op1p vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xup1n1 op1n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xup1n2 op1n vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
Cwm1p om1p 0 30f
Cwm1n om1n 0 30f
Cw0p o0p 0 30f
Cw0n o0n 0 30f
Cwp1p op1p 0 30f
Cwp1n op1n 0 30f

.option num_threads=1
.control
save lm1 l0 lp1
let ideal = vector(3)*0
let ideal[0] = @vdm[dc]
let ideal[2] = @vdp[dc]
let centre = ideal

* Bisection on the differential input, ten one-cycle decisions from the operating point.
* A slow ramp resolves as finely but takes about 3 s a cycle.
let step = 32m
let trial = 0
while trial < 10
  alter vdm dc = centre[0]
  alter vd0 dc = centre[1]
  alter vdp dc = centre[2]
  tran 1n 7.81u 0 4n
  let level = vector(3)*0
  let level[0] = lm1[length(lm1)-1]
  let level[1] = l0[length(l0)-1]
  let level[2] = lp1[length(lp1)-1]
  let n = 0
  while n < 3
    if level[n] > 0.8
      let centre[n] = centre[n] - step
    else
      let centre[n] = centre[n] + step
    end
    let n = n + 1
  end
  let step = step/2
  destroy all
  let trial = trial + 1
end

let offset = 1000*(centre - ideal)
let low = offset[0]
let mid = offset[1]
let high = offset[2]
echo "offset_k_minus7_mv = $&low"
echo "offset_k0_mv = $&mid"
echo "offset_k_plus7_mv = $&high"

* one value a sample is judged, the largest of the three with its sign
let worst = low
if abs(mid) > abs(worst)
  let worst = mid
end
if abs(high) > abs(worst)
  let worst = high
end
echo "offset_mv = $&worst"
.endc
.end
