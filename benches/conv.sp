* jolmix conv: RF 5.000 GHz, LO 4.990 GHz and 4.736 GHz
.include ../ip/jolmix.spice
.param frf=5e9 flo=4.99e9 arf=2.5m alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 325n 0 10p
.save v(outp) v(outn) v(rfp) v(rfn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata conv10.dat v(outp) v(outn) v(rfp) v(rfn)
alterparam flo=4.736e9
reset
run
wrdata conv264.dat v(outp) v(outn) v(rfp) v(rfn)
.endc
