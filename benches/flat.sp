* jolmix flat: RF 3.1 to 5.0 GHz, LO 10 MHz below
.include ../ip/jolmix.spice
.param frf=3.1e9 flo=3.09e9 arf=2.5m alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 300n 0 10p
.save v(outp) v(outn) v(rfp) v(rfn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata flat3100.dat v(outp) v(outn) v(rfp) v(rfn)
alterparam frf=3.5e9
alterparam flo=3.49e9
reset
run
wrdata flat3500.dat v(outp) v(outn) v(rfp) v(rfn)
alterparam frf=4.0e9
alterparam flo=3.99e9
reset
run
wrdata flat4000.dat v(outp) v(outn) v(rfp) v(rfn)
alterparam frf=4.5e9
alterparam flo=4.49e9
reset
run
wrdata flat4500.dat v(outp) v(outn) v(rfp) v(rfn)
alterparam frf=5.0e9
alterparam flo=4.99e9
reset
run
wrdata flat5000.dat v(outp) v(outn) v(rfp) v(rfn)
.endc
