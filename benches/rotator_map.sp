* saunify rotator map: each latch's threshold at every pointer value

Vavdd avdd 0 {vdd}
Vvref vrefs 0 {vref}
Rvref vrefs vref 10

* pointer value, swept; select lines one-hot on AVDD levels
Vptr ptr 0 0
Bsel0 sel0 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 0))
Bselb0 selb0 0 v = v(avdd) - v(sel0)
Bsel1 sel1 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 1))
Bselb1 selb1 0 v = v(avdd) - v(sel1)
Bsel2 sel2 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 2))
Bselb2 selb2 0 v = v(avdd) - v(sel2)
Bsel3 sel3 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 3))
Bselb3 selb3 0 v = v(avdd) - v(sel3)
Bsel4 sel4 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 4))
Bselb4 selb4 0 v = v(avdd) - v(sel4)
Bsel5 sel5 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 5))
Bselb5 selb5 0 v = v(avdd) - v(sel5)
Bsel6 sel6 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 6))
Bselb6 selb6 0 v = v(avdd) - v(sel6)
Bsel7 sel7 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 7))
Bselb7 selb7 0 v = v(avdd) - v(sel7)
Bsel8 sel8 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 8))
Bselb8 selb8 0 v = v(avdd) - v(sel8)
Bsel9 sel9 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 9))
Bselb9 selb9 0 v = v(avdd) - v(sel9)
Bsel10 sel10 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 10))
Bselb10 selb10 0 v = v(avdd) - v(sel10)
Bsel11 sel11 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 11))
Bselb11 selb11 0 v = v(avdd) - v(sel11)
Bsel12 sel12 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 12))
Bselb12 selb12 0 v = v(avdd) - v(sel12)
Bsel13 sel13 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 13))
Bselb13 selb13 0 v = v(avdd) - v(sel13)
Bsel14 sel14 0 v = v(avdd)*u(0.5 - abs(v(ptr) - 14))
Bselb14 selb14 0 v = v(avdd) - v(sel14)

xrot vref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ refp0 refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8 refp9 refp10 refp11 refp12 refp13 refp14
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8 refn9 refn10 refn11 refn12 refn13 refn14
+ avdd 0 saunify_rotator

* the comparators' inputs are capacitors: no DC load on the outputs

.option num_threads=1
.control
dc vptr 0 14 1
* threshold of latch j at each pointer value; thr$j[...] would index the
* shell variable j, so each vector is copied before indexing
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let thr$j = v(refp$j) - v(refn$j)
end
* the thresholds at pointer 0, the plain mapping
let plain = vector(15)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let tk = thr$k
  let plain[$k] = tk[0]
end
* latch j at pointer p against threshold k = (j - p) mod 15 at pointer 0,
* and against the ideal (k - 7) x 2 VREF / 28
let vref_level = v(vref)[0]
let map_worst = 0
let ideal_worst = 0
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let k = $j - $p
    if k < 0
      let k = k + 15
    end
    let tj = thr$j
    let here = tj[$p]
    let err = 1000*abs(here - plain[k])
    if err > map_worst
      let map_worst = err
    end
    let err = 1000*abs(here - (k - 7)*2*vref_level/28)
    if err > ideal_worst
      let ideal_worst = err
    end
  end
end
let span = plain[14] - plain[0]
echo "threshold_span_v = $&span"
echo "threshold_error_mv = $&ideal_worst"
echo "map_error_mv = $&map_worst"
.endc
.end
