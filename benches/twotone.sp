* jolmix twotone: tones 4.000 and 4.010 GHz, LO 3.950 GHz
.include ../ip/jolmix.spice
.param flo=3.95e9 alo=0.15 f1=4.0e9 f2=4.01e9 atone=7.953m
* each tone's EMF is atone peak a side: P = (2 atone)^2 / (8 * 100 ohm), -35 dBm at 7.953 mV
Vrfp1 rsp1 0 dc 0 sin(0 {atone} {f1} 0 0 0)
Vrfp2 rsp rsp1 dc 0 sin(0 {atone} {f2} 0 0 0)
Rrfp rsp rfp 50
Vrfn1 rsn1 0 dc 0 sin(0 {atone} {f1} 0 0 180)
Vrfn2 rsn rsn1 dc 0 sin(0 {atone} {f2} 0 0 180)
Rrfn rsn rfn 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd 0 0 0 0 0 0 0 0 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
Vsup vdd 0 {vdd}
.tran 2p 300n 0 10p
.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata twotone_low.dat v(outp) v(outn)
alterparam atone=14.142m
reset
run
wrdata twotone_high.dat v(outp) v(outn)
.endc
