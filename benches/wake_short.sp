* jolmix wake after a short power-down: running from its operating point, en falls at 300 ns and
* rises toff later (0.1 us unless --at toff=...); LO and RF at 0 V behind 50 ohm, as startup
.include ../ip/jolmix.spice
.include rest.spice
.param toff=100n
Vsup vdd 0 {vdd}
* en from a gate: 1 ns edges behind 100 ohm
Ven ens 0 pwl(0 {vdd} 300n {vdd} 301n 0 {301n + toff} 0 {302n + toff} {vdd})
Ren ens en 100
.tran 1n {toff + 3.9u} 0 2n
.save i(vsup) v(ens) v(xdut.xip.ifp) v(xdut.xip.ifn) v(xdut.xip.vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ifp = v(xdut.xip.ifp)
let ifn = v(xdut.xip.ifn)
let vref = v(xdut.xip.vref)
wrdata wake_short.dat i(vsup) ifp ifn vref
* en's rising edge at half the supply: the post command's --t0
let half = v(ens)[0] / 2
meas tran t_rise when v(ens)=$&half rise=1
echo "$&t_rise" > wake_short_t0.txt
.endc
