* jolmix ramp: bias start-up on a 100 us supply ramp, every node from 0 V, LO and RF at 0
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0
.include drive.spice
Vsup vdd 0 pwl(0 0 100u {vdd})
.tran 10n 120u 0 20n uic
.save i(vsup) v(vdd) v(xdut.ifp) v(xdut.ifn) v(xdut.vref) @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
.meas tran i_leg avg @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=118u to=120u
.meas tran i_leg_ua param='abs(i_leg)*1e6'
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ifp = v(xdut.ifp)
let ifn = v(xdut.ifn)
let vref = v(xdut.vref)
let supply = v(vdd)
wrdata ramp.dat i(vsup) ifp ifn vref supply
.endc
