* jolmix off: en falls at 50 ns, supply current once off; LO and RF at 0 V behind 50 ohm, as startup
.include ../ip/jolmix.spice
.include rest.spice
Vsup vdd 0 {vdd}
* en from a gate: 1 ns edge behind 100 ohm
Ven ens 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Ren ens en 100
* gear: the trapezoidal rule rings on the settled off state
.options method=gear
.tran 10n 20u 0 10n
.save i(vsup) i(ven) v(vdd) v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* late window, after the slow nodes have settled
* a measure that finds nothing leaves its vector out, and the let that needs it fails the run
meas tran isup avg i(vsup) from=18u to=20u
meas tran voutp avg v(outp) from=18u to=20u
meas tran voutn avg v(outn) from=18u to=20u
* charge that en gives up on its falling edge
meas tran qen integ i(ven) from=40n to=200n
meas tran vsup avg v(vdd) from=0 to=40n
let i_off_ua = -isup * 1e6
let v_out_mv = (voutp + voutn + abs(voutp - voutn)) / 2 * 1000
let c_en_ff = qen / vsup * 1e15
echo "i_off_ua = $&i_off_ua"
echo "v_out_mv = $&v_out_mv"
echo "c_en_ff = $&c_en_ff"
wrdata off.dat i(vsup) v(outp) v(outn)
.endc
