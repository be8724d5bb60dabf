* jolmix iso: LO-to-RF isolation, LO 5 GHz, RF sources at 0 V (50 ohm)
* post (measure.py iso): lo_rf_db = 20 log10(0.3 V differential LO EMF over the 5 GHz DFT of
* v(rfp)-v(rfn)), over 20-40 ns (100 LO periods).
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
