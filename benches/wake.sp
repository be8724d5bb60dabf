* jolmix wake: settled off state, en rises at 500 ns; LO and RF at 0 V behind 50 ohm, as startup
.include ../ip/jolmix.spice
.include rest.spice
Vsup vdd 0 {vdd}
* en from a gate: 1 ns edge behind 100 ohm; t0 = 500 ns is the post command's --t0
Ven ens 0 pwl(0 0 500n 0 501n {vdd})
Ren ens en 100
.tran 1n 2.5u 0 2n
.save i(vsup) v(xdut.xip.ifp) v(xdut.xip.ifn) v(xdut.xip.vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ifp = v(xdut.xip.ifp)
let ifn = v(xdut.xip.ifn)
let vref = v(xdut.xip.vref)
wrdata wake.dat i(vsup) ifp ifn vref
.endc
