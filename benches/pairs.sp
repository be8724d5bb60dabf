* jolmix pairs: each switch pair's DC current, LO 4 GHz on, no RF
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 100n 0 10p
.save @m.xdut.xip.xcore.xquad.xmsa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xip.xcore.xquad.xmsb.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
run
meas tran ipa avg @m.xdut.xip.xcore.xquad.xmsa.msky130_fd_pr__pfet_01v8[id] from=60n to=100n
meas tran ipb avg @m.xdut.xip.xcore.xquad.xmsb.msky130_fd_pr__pfet_01v8[id] from=60n to=100n
let i_pair_a_ma = abs(ipa) * 1000
let i_pair_b_ma = abs(ipb) * 1000
echo "i_pair_a_ma = $&i_pair_a_ma"
echo "i_pair_b_ma = $&i_pair_b_ma"
.endc
