* jolmix flat: conversion gain at RF 3.1, 3.5, 4.0, 4.5 and 5.0 GHz, each with the LO 10 MHz below
* post (measure.py flat): gain at each RF over 200-300 ns (whole RF and IF periods at each),
* and var_db = max - min.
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
