* jolmix iip2: tones 4.000 and 4.020 GHz, LO 3.940 GHz, IF tones at 60 and 80 MHz, IM2 at 20 MHz
.include ../ip/jolmix.spice
.param flo=3.94e9 alo=0.15 f1=4.0e9 f2=4.02e9 atone=14.142m level=0.5623
* each tone's EMF is atone * level peak a side, P = (2 atone level)^2 / (8 * 100 ohm):
* -30 dBm at atone 14.142 mV and level 1, 5 dB less at level 0.5623
Vrfp1 rsp1 0 dc 0 sin(0 {atone * level} {f1} 0 0 0)
Vrfp2 rsp rsp1 dc 0 sin(0 {atone * level} {f2} 0 0 0)
Rrfp rsp rfp 50
Vrfn1 rsn1 0 dc 0 sin(0 {atone * level} {f1} 0 0 180)
Vrfn2 rsn rsn1 dc 0 sin(0 {atone * level} {f2} 0 0 180)
Rrfn rsn rfn 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd 0 0 0 0 0 0 0 0 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
Vsup vdd 0 {vdd}
.tran 2p 125n 0 10p
.save v(outp) v(outn) v(rsp) v(rsn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata iip2_low.dat v(outp) v(outn) v(rsp) v(rsn)
alterparam level=1
reset
run
wrdata iip2_high.dat v(outp) v(outn) v(rsp) v(rsn)
.endc
