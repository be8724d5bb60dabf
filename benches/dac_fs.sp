* jolmix dac_fs: the trim's full scale with the LO on, no RF; codes 0, +127 and -127
.include ../ip/jolmix.spice
.param flo=4e9 alo=0.15
Rrfp rfp 0 50
Rrfn rfn 0 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
Vsup vdd 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
.control
set num_threads=1
save v(outp) v(outn)
let high = @vsup[dc]
* one run a code, each from its own operating point; the mean over whole LO periods, as the offset bench
* a measure that finds nothing leaves its vector out, and the let that needs it fails the run
tran 2p 100n 0 10p
meas tran voutp avg v(outp) from=60n to=100n
meas tran voutn avg v(outn) from=60n to=100n
let out_mv = (voutp - voutn) * 1000
set zero = "$&out_mv"
destroy all
alter @vcode0[dc] = $&high
alter @vcode1[dc] = $&high
alter @vcode2[dc] = $&high
alter @vcode3[dc] = $&high
alter @vcode4[dc] = $&high
alter @vcode5[dc] = $&high
alter @vcode6[dc] = $&high
tran 2p 100n 0 10p
meas tran voutp avg v(outp) from=60n to=100n
meas tran voutn avg v(outn) from=60n to=100n
let out_mv = (voutp - voutn) * 1000
set positive = "$&out_mv"
destroy all
alter @vcode7[dc] = $&high
tran 2p 100n 0 10p
meas tran voutp avg v(outp) from=60n to=100n
meas tran voutn avg v(outn) from=60n to=100n
let out_mv = (voutp - voutn) * 1000
set negative = "$&out_mv"
destroy all
* code +127 must raise outp - outn and code -127 lower it: the signed figures keep the sign
let fs_pos_signed_mv = ($positive) - ($zero)
let fs_neg_signed_mv = ($zero) - ($negative)
let fs_pos_mv = abs(fs_pos_signed_mv)
let fs_neg_mv = abs(fs_neg_signed_mv)
let fs_min_mv = (fs_pos_mv lt fs_neg_mv) * fs_pos_mv + (fs_pos_mv ge fs_neg_mv) * fs_neg_mv
let lsb_mv = abs(($positive) - ($negative)) / 254
let zero_mv = ($zero)
echo "zero_mv = $&zero_mv"
echo "fs_pos_signed_mv = $&fs_pos_signed_mv"
echo "fs_neg_signed_mv = $&fs_neg_signed_mv"
echo "fs_pos_mv = $&fs_pos_mv"
echo "fs_neg_mv = $&fs_neg_mv"
echo "fs_min_mv = $&fs_min_mv"
echo "lsb_mv = $&lsb_mv"
.endc
