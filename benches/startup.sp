* jolmix startup: 10 ns supply step from 0 V, LO and RF at 0
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0
.include drive.spice
Vsup vdd 0 pwl(0 0 10n {vdd})
.tran 1n 2u 0 2n uic
.save i(vsup) v(xdut.xip.ifp) v(xdut.xip.ifn) v(xdut.xip.vref) v(xdut.xip.xbias_sx)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the start-up leg's gate: near vss once the core runs, so the leg is off
meas tran v_sx avg v(xdut.xip.xbias_sx) from=1.9u to=2u
let v_sx_mv = v_sx * 1e3
echo "v_sx_mv = $&v_sx_mv"
let ifp = v(xdut.xip.ifp)
let ifn = v(xdut.xip.ifn)
let vref = v(xdut.xip.vref)
wrdata startup.dat i(vsup) ifp ifn vref
.endc
