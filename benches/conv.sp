* jolmix conv: RF 5.000 GHz with LO 4.990 GHz (IF 10 MHz) and LO 4.736 GHz (IF 264 MHz), 1 pF loads
* post (measure.py conv): gain_db at IF 10 MHz over 200-300 ns (1 IF, 500 RF periods),
* gain_if264_db over 200-325 ns (33 IF, 625 RF periods), if_dev_db = abs(G264 - G10).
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
