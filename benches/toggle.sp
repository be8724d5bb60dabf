* jolmix toggle: en 1 us off, 2 us on, ten times; LO and RF at 0 V behind 50 ohm, as startup
.include ../ip/jolmix.spice
.include rest.spice
Vsup vdd 0 {vdd}
* en from a gate: 1 ns edges behind 100 ohm; falls at 0.5 + 3k us, rises 1 us later
* the tenth fall is at 27.5 us; the next one starts only at the run's end
Ven ens 0 pulse({vdd} 0 0.5u 1n 1n 999n 3u)
Ren ens en 100
.tran 2n 30.5u 0 5n
.save i(vsup) v(xdut.xip.ifp) v(xdut.xip.ifn)
.control
set num_threads=1
run
* the first on period, from the operating point, against the last, 1.5 us after its wake
* a measure that finds nothing leaves its vector out, and the let that needs it fails the run
let cm = (v(xdut.xip.ifp) + v(xdut.xip.ifn)) / 2
meas tran i_first avg i(vsup) from=0 to=0.5u
meas tran i_last avg i(vsup) from=30u to=30.5u
meas tran cm_first avg cm from=0 to=0.5u
meas tran cm_last avg cm from=30u to=30.5u
let d_cm_mv = (cm_last - cm_first) * 1000
let d_i_pct = (i_last - i_first) / i_first * 100
echo "d_cm_mv = $&d_cm_mv"
echo "d_i_pct = $&d_i_pct"
.endc
