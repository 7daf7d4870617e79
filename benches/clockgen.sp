clock generator phase timing and supply current

.param tper=7.8125u
vdd avdd 0 {vdd}
* bench clock: 2 ns edges through 1 kohm, first rise at 0.5 us
vck ck0 0 pulse(0 {vdd} 0.5u 2n 2n {tper/2-2n} {tper})
rck ck0 clk 1k

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db p2i p2ib stb avdd 0 saunify_clockgen

* switch gates and wiring on every phase
cl1 p1 0 0.4p
cl2 p1b 0 0.4p
cl3 p1d 0 0.4p
cl4 p1db 0 0.4p
cl5 p2 0 0.4p
cl6 p2b 0 0.4p
cl7 p2d 0 0.4p
cl8 p2db 0 0.4p
cl9 p2i 0 0.4p
cl10 p2ib 0 0.4p
cl11 stb 0 0.4p

.control
* measures print to /dev/null so that only figures reach the log
save avdd clk p1 p1b p1d p1db p2 p2b p2d p2db p2i p2ib stb vdd#branch
tran 0.1n 24u 0 0.5n
let vdc = v(avdd)
let vh = 0.5*vdc[0]
let v10 = 0.1*vdc[0]
let v90 = 0.9*vdc[0]

* failed measures keep their -1 and void every figure
let tp1r = -1
let tp1br = -1
let tp1dr = -1
let tp1dbr = -1
let tp2f = -1
let tp2bf = -1
let tp2df = -1
let tp2dbf = -1
let tp2if = -1
let tp2ibr = -1
let tstbf = -1
let tp1f = -1
let tp1bf = -1
let tp1df = -1
let tp1dbf = -1
let tp2r = -1
let tp2br = -1
let tp2dr = -1
let tp2dbr = -1
let tstbr = -1
let tp2ir = -1
let tp2ibf = -1
let trise = -1
let tfall = -1
let tckr = -1
let tckf = -1
let iavg = 1

* third period, CLK rise at 16.125 us: P2 off, then P1 on
meas tran tckr when v(clk)=$&vh rise=1 td=16u > /dev/null
meas tran tp2f when v(p2)=$&vh fall=1 td=16u > /dev/null
meas tran tp2bf when v(p2b)=$&vh rise=1 td=16u > /dev/null
meas tran tp2if when v(p2i)=$&vh fall=1 td=16u > /dev/null
meas tran tp2ibr when v(p2ib)=$&vh rise=1 td=16u > /dev/null
meas tran tp2df when v(p2d)=$&vh fall=1 td=16u > /dev/null
meas tran tp2dbf when v(p2db)=$&vh rise=1 td=16u > /dev/null
meas tran tp1r when v(p1)=$&vh rise=1 td=16u > /dev/null
meas tran tp1br when v(p1b)=$&vh fall=1 td=16u > /dev/null
meas tran tp1dr when v(p1d)=$&vh rise=1 td=16u > /dev/null
meas tran tp1dbr when v(p1db)=$&vh fall=1 td=16u > /dev/null
meas tran tstbf when v(stb)=$&vh fall=1 td=16u > /dev/null
meas tran trise trig v(p1) val=$&v10 rise=1 td=16u targ v(p1) val=$&v90 rise=1 td=16u > /dev/null
* CLK fall at 20.03 us: P1 off, then P2 on, STB, P2I
meas tran tckf when v(clk)=$&vh fall=1 td=19.5u > /dev/null
meas tran tp1f when v(p1)=$&vh fall=1 td=19.5u > /dev/null
meas tran tp1bf when v(p1b)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp1df when v(p1d)=$&vh fall=1 td=19.5u > /dev/null
meas tran tp1dbf when v(p1db)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp2r when v(p2)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp2br when v(p2b)=$&vh fall=1 td=19.5u > /dev/null
meas tran tp2dr when v(p2d)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp2dbr when v(p2db)=$&vh fall=1 td=19.5u > /dev/null
meas tran tstbr when v(stb)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp2ir when v(p2i)=$&vh rise=1 td=19.5u > /dev/null
meas tran tp2ibf when v(p2ib)=$&vh fall=1 td=19.5u > /dev/null
meas tran tfall trig v(p1) val=$&v90 fall=1 td=19.5u targ v(p1) val=$&v10 fall=1 td=19.5u > /dev/null
* two whole periods
meas tran iavg avg i(vdd) from=8.3125u to=23.9375u > /dev/null

let tall = vector(26)
let tall[0] = tp1r
let tall[1] = tp1br
let tall[2] = tp1dr
let tall[3] = tp1dbr
let tall[4] = tp2f
let tall[5] = tp2bf
let tall[6] = tp2df
let tall[7] = tp2dbf
let tall[8] = tp2if
let tall[9] = tp2ibr
let tall[10] = tstbf
let tall[11] = tp1f
let tall[12] = tp1bf
let tall[13] = tp1df
let tall[14] = tp1dbf
let tall[15] = tp2r
let tall[16] = tp2br
let tall[17] = tp2dr
let tall[18] = tp2dbr
let tall[19] = tstbr
let tall[20] = tp2ir
let tall[21] = tp2ibf
let tall[22] = trise
let tall[23] = tfall
let tall[24] = tckr
let tall[25] = tckf
if vecmin(tall) > 0
  let on1 = vector(4)
  let on1[0] = tp1r
  let on1[1] = tp1br
  let on1[2] = tp1dr
  let on1[3] = tp1dbr
  let off2 = vector(4)
  let off2[0] = tp2f
  let off2[1] = tp2bf
  let off2[2] = tp2if
  let off2[3] = tp2ibr
  let off2d = vector(2)
  let off2d[0] = tp2df
  let off2d[1] = tp2dbf
  let on2 = vector(4)
  let on2[0] = tp2r
  let on2[1] = tp2br
  let on2[2] = tp2dr
  let on2[3] = tp2dbr
  let off1 = vector(2)
  let off1[0] = tp1f
  let off1[1] = tp1bf
  let off1d = vector(2)
  let off1d[0] = tp1df
  let off1d[1] = tp1dbf
  let on2i = vector(2)
  let on2i[0] = tp2ir
  let on2i[1] = tp2ibf
  let edge = vector(2)
  let edge[0] = trise
  let edge[1] = tfall
  let x = (vecmin(on2) - vecmax(off1))*1e9
  echo "nonoverlap_12_ns = $&x"
  let x = (vecmin(on1) - vecmax(off2))*1e9
  echo "nonoverlap_21_ns = $&x"
  let x = (vecmin(on2) - vecmax(off1d))*1e9
  echo "nonoverlap_1d2_ns = $&x"
  let x = (vecmin(on1) - vecmax(off2d))*1e9
  echo "nonoverlap_2d1_ns = $&x"
  let x = (tp1df - tp1f)*1e9
  echo "p1d_after_p1_ns = $&x"
  let x = (tp2df - tp2f)*1e9
  echo "p2d_after_p2_ns = $&x"
  let x = (tstbr - tp2r)*1e9
  echo "stb_after_p2_ns = $&x"
  let x = (vecmin(on2i) - tstbr)*1e9
  echo "p2i_after_stb_ns = $&x"
  let x = (tp2if - tp2f)*1e9
  echo "p2i_fall_skew_ns = $&x"
  let x = (tstbf - tp1r)*1e9
  echo "stb_fall_after_p1_ns = $&x"
  let late = vector(2)
  let late[0] = tstbf - tckr
  let late[1] = vecmax(on2i) - tckf
  let x = vecmax(late)*1e9
  echo "last_edge_after_clk_ns = $&x"
  let x = vecmax(edge)*1e9
  echo "edge_ns = $&x"
end
if iavg < 0
  let x = -iavg*1e6
  echo "supply_current_ua = $&x"
end
.endc
.end
