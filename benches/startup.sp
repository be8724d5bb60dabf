* jolmix startup: 10 ns supply step from 0 V, LO and RF at 0
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0
.include drive.spice
Vsup vdd 0 pwl(0 0 10n {vdd})
.tran 1n 2u 0 2n uic
.save i(vsup) v(xdut.ifp) v(xdut.ifn) v(xdut.vref) @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
.meas tran i_leg avg @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=1.9u to=2u
.meas tran i_leg_ua param='abs(i_leg)*1e6'
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ifp = v(xdut.ifp)
let ifn = v(xdut.ifn)
let vref = v(xdut.vref)
wrdata startup.dat i(vsup) ifp ifn vref
.endc
