* jolmix offset: IF DC offset with the LO on and no RF, before trim; one mismatch sample a run
* vos_mv: the signed mean of v(outp)-v(outn) over whole LO periods, 60-100 ns (40 ns holds whole
* periods of every LO that the rows set: 3.1, 4.0 and 5.0 GHz), after the IF has settled from the
* operating point. i_pair_a_ma, i_pair_b_ma: each switch pair's DC current from its own I_pair
* source over the same window (DR-1). The LO frequency flo is a parameter, so rows can set it (at = {flo = ...}).
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 100n 0 10p
.save v(outp) v(outn) @m.xdut.xcore.xquad.xmsa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xquad.xmsb.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
run
* A measure that finds nothing leaves its vector out, and the let that needs it fails the run.
meas tran voutp avg v(outp) from=60n to=100n
meas tran voutn avg v(outn) from=60n to=100n
let vos_mv = (voutp - voutn) * 1000
meas tran ipa avg @m.xdut.xcore.xquad.xmsa.msky130_fd_pr__pfet_01v8[id] from=60n to=100n
meas tran ipb avg @m.xdut.xcore.xquad.xmsb.msky130_fd_pr__pfet_01v8[id] from=60n to=100n
let i_pair_a_ma = abs(ipa) * 1000
let i_pair_b_ma = abs(ipb) * 1000
echo "vos_mv = $&vos_mv"
echo "i_pair_a_ma = $&i_pair_a_ma"
echo "i_pair_b_ma = $&i_pair_b_ma"
.endc
