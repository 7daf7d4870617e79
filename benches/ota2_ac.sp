OTA2 loop gain in the integrating phase, loop broken at the virtual ground

.param cu = 36.2
* one MIM of n unit caps (typical area and perimeter terms, fF)
.param s14 = '(-0.76 + sqrt(0.5776 + 8*14*cu))/4'
.param s35 = '(-0.76 + sqrt(0.5776 + 8*35*cu))/4'
.param s15 = '(-0.76 + sqrt(0.5776 + 8*15*cu))/4'
.param sw50 = '(-0.76 + sqrt(0.5776 + 8*50))/4'
.param sl = '(-0.76 + sqrt(0.5776 + 8*900))/4'
.param sw100 = '(-0.76 + sqrt(0.5776 + 8*100))/4'

vdd avdd 0 {vdd}
vss avss 0 0
ib ib avss dc 1u

* VCM from the string tap: 75 kOhm and the top-level decoupling cap
vcm0 vcms 0 0.75
rcm vcms vcm 75k
xcdec vcm 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* clocks held in the integrating phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xdut inp inn outp outn vcm p1 p1b p2 p2b ib avdd avss saunify_ota2

* feedback network: Ci2 = 14 Cu; Cs2 = 35 Cu and the 15 Cu2, each through
* its NMOS summing-node switch; 50 fF wiring
xcip outn xp sky130_fd_pr__cap_mim_m3_1 W={s14} L={s14} MF=1 m=1
xcin outp xn sky130_fd_pr__cap_mim_m3_1 W={s14} L={s14} MF=1 m=1
xssp xp tp p2 avss saunify_nswitch
xssn xn tn p2 avss saunify_nswitch
xsdp xp dp p2 avss saunify_nswitch
xsdn xn dn p2 avss saunify_nswitch
xcsp tp 0 sky130_fd_pr__cap_mim_m3_1 W={s35} L={s35} MF=1 m=1
xcsn tn 0 sky130_fd_pr__cap_mim_m3_1 W={s35} L={s35} MF=1 m=1
xcup dp 0 sky130_fd_pr__cap_mim_m3_1 W={s15} L={s15} MF=1 m=1
xcun dn 0 sky130_fd_pr__cap_mim_m3_1 W={s15} L={s15} MF=1 m=1
xcwp xp 0 sky130_fd_pr__cap_mim_m3_1 W={sw50} L={sw50} MF=1 m=1
xcwn xn 0 sky130_fd_pr__cap_mim_m3_1 W={sw50} L={sw50} MF=1 m=1

* quantizer: 15 comparator input caps of 60 fF and 100 fF wiring per side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W={sl} L={sl} MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W={sl} L={sl} MF=1 m=1
xcwop outp 0 sky130_fd_pr__cap_mim_m3_1 W={sw100} L={sw100} MF=1 m=1
xcwon outn 0 sky130_fd_pr__cap_mim_m3_1 W={sw100} L={sw100} MF=1 m=1

* loop break: series voltage and shunt current injection (Middlebrook)
vtp inp xp dc 0 ac 0
vtn inn xn dc 0 ac 0
itp 0 xp dc 0 ac 0
itn 0 xn dc 0 ac 0

* DC only: unity feedback through 1e14 H sets the inputs and is open above
* 10 mHz. A resistor large enough to be open there loses to the leakage of
* the switch junctions on the inputs at 105 C.
ldcp outn xp 1e14
ldcn outp xn 1e14

* DC only: the switched-capacitor CMFB has no DC path in .op, so a servo
* holds the state it reaches when clocked, V(cmc) = V(vbn) + Vout,cm - V(vcm).
* It drives the common mode only and leaves the differential loop untouched.
* 1 GOhm, not more: junction gmin on the switch diffusions would win.
bcm cmdrv 0 v = v(xdut.vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcmfb cmdrv xdut.cmc 1e9

.control
save v(xp) v(xn) v(inp) v(inn) v(outp) v(outn) i(vtp) i(vtn) i(vdd)
op
let iavdd = -i(vdd)*1e6
let ocm = 0.5*(v(outp) + v(outn))
echo "iavdd_ua = $&iavdd"
echo "out_cm_v = $&ocm"
* run 1: differential voltage injection
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 20 0.1 1e9
let vx1 = v(xp) - v(xn)
let vy1 = v(inp) - v(inn)
let a = (v(outp) - v(outn)) / vy1
* run 2: differential current injection
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 0.5
alter itn ac = -0.5
ac dec 20 0.1 1e9
let iy2 = -(i(vtp) - i(vtn))
* loop gain from both runs
let tv = -ac1.vx1 / ac1.vy1
let ti = (1 - iy2) / iy2
let t = (tv*ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let adb = db(ac1.a)
* open-loop gain with its load, flat below 10 Hz
meas ac gain_db find adb at=1
meas ac loop_db find tdb at=1
meas ac ugf_hz when tdb=0
meas ac tph_ugf find tph when tdb=0
let pm = 180 + tph_ugf
echo "pm_deg = $&pm"
.endc
.end
