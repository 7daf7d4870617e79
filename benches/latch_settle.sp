* saunify comparator settling into the drawn unit-capacitor array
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

* threshold string, comparator k = +7
xstr vref t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 0 saunify_string

* integrator 2 stand-in, 1 mV past the threshold, sign flips for the second decision
Vsign sign 0 pwl(0 1 {period+100n} 1 {period+110n} -1)
Binp inps 0 v = v(t21) + 0.5m*v(sign)
Binn inns 0 v = v(t7) - 0.5m*v(sign)
Rinp inps inp 10k
Rinn inns inn 10k

xcmp inp inn t21 t7 t15 outp outn p1 p1b p1d p1db p2 p2b stb vref avdd 0 saunify_comparator
xls outp outn out outb vref avdd 0 saunify_levelshift

* unit-cap array, this comparator on LP14 and LN14, the other latches at VREF
Vvg vg 0 0.75
xcaps vg vg vg vg vg vg
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref outp
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref outn
+ 0 saunify_unitcaps

* integrator 2 unit caps and the wiring between the arrays
xcu2p outp vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
xcu2n outn vg sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
Cwp outp 0 30f
Cwn outn 0 30f

.option num_threads=1
.control
save outp outn vref
tran 0.5n 15.7u 0 2n
linearize outp outn vref

* Both decisions are read as P2 starts to fall, 3.82 us after the strobe.
* Half a period after the strobe the latch is already back in reset.
let first = floor((7.8125u - 30n)/0.5n)
let second = floor((2*7.8125u - 30n)/0.5n)
let high1 = vref[first] - outp[first]
let low1 = outn[first]
let high2 = vref[second] - outn[second]
let low2 = outp[second]
let worst = 1000*max(max(abs(high1), abs(low1)), max(abs(high2), abs(low2)))

* a wrong decision leaves the figure out
if high1 < 0.75
  if low2 < 0.75
    echo "settle_error_mv = $&worst"
  end
end
.endc
.end
