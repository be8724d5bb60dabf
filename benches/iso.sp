* jolmix iso: LO to RF isolation at 5 GHz
.include ../ip/jolmix.spice
.param flo=5e9 frf=5e9 arf=0 alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 1p 40n 0 5p
.save v(rfp) v(rfn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata iso.dat v(rfp) v(rfn)
.endc
