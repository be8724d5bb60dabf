* jolmix toggle: en 1 us off, 2 us on, ten times; LO and RF at 0 V behind 50 ohm, as startup
.include ../ip/jolmix.spice
.include rest.spice
Vsup vdd 0 {vdd}
* en from a gate: 1 ns edges behind 100 ohm; falls at 0.5 + 3k us, rises 1 us later
Ven ens 0 pwl(0 {vdd}
+ 0.5u {vdd} 501n 0 1.5u 0 1501n {vdd}
+ 3.5u {vdd} 3501n 0 4.5u 0 4501n {vdd}
+ 6.5u {vdd} 6501n 0 7.5u 0 7501n {vdd}
+ 9.5u {vdd} 9501n 0 10.5u 0 10501n {vdd}
+ 12.5u {vdd} 12501n 0 13.5u 0 13501n {vdd}
+ 15.5u {vdd} 15501n 0 16.5u 0 16501n {vdd}
+ 18.5u {vdd} 18501n 0 19.5u 0 19501n {vdd}
+ 21.5u {vdd} 21501n 0 22.5u 0 22501n {vdd}
+ 24.5u {vdd} 24501n 0 25.5u 0 25501n {vdd}
+ 27.5u {vdd} 27501n 0 28.5u 0 28501n {vdd})
Ren ens en 100
.tran 2n 30.5u 0 5n
.save i(vsup) v(xdut.ifp) v(xdut.ifn)
.control
set num_threads=1
run
* the first on period, from the operating point, against the last, 1.5 us after its wake
* a measure that finds nothing leaves its vector out, and the let that needs it fails the run
let cm = (v(xdut.ifp) + v(xdut.ifn)) / 2
meas tran i_first avg i(vsup) from=0 to=0.5u
meas tran i_last avg i(vsup) from=30u to=30.5u
meas tran cm_first avg cm from=0 to=0.5u
meas tran cm_last avg cm from=30u to=30.5u
let d_cm_mv = (cm_last - cm_first) * 1000
let d_i_pct = (i_last - i_first) / i_first * 100
echo "d_cm_mv = $&d_cm_mv"
echo "d_i_pct = $&d_i_pct"
.endc
