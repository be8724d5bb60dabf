* jolmix mix: conversion gain at RF 4.000 GHz, LO 3.990 GHz (IF 10 MHz), supply power, v_tail, v_sd_src
* Gain: post (measure.py gain) takes the DFT of v(outp)-v(outn) at 10 MHz over the DFT of
* v(rfp)-v(rfn) at 4 GHz, both over 200-300 ns (one IF period, 400 RF periods), after the CMFB
* has settled. p_mw: the supply's mean power over that window. v_tail: the transconductor pair's
* common source (DR-7). v_sd_src: the smaller V_SD of the two I_pair sources (DR-4).
* the probes name the extracted core's flat nets (xgm_vt for xgm.vt): the core sits inside the top
* cell, where signoff does not rename a schematic path
.include ../ip/jolmix.spice
.param frf=4e9 flo=3.99e9 arf=2.5m alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 300n 0 10p
.save v(outp) v(outn) v(rfp) v(rfn) v(vdd) i(vsup) v(xdut.xcore.xgm_vt) v(xdut.xcore.xquad_sa) v(xdut.xcore.xquad_sb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* The means over the window; a measure that finds nothing leaves its vector out, and the let
* that needs it then fails the run (no stale number is printed).
meas tran isup avg i(vsup) from=200n to=300n
meas tran vsup avg v(vdd) from=200n to=300n
meas tran v_tail avg v(xdut.xcore.xgm_vt) from=200n to=300n
meas tran vsa avg v(xdut.xcore.xquad_sa) from=200n to=300n
meas tran vsb avg v(xdut.xcore.xquad_sb) from=200n to=300n
let p_mw = -isup * vsup * 1000
let v_sd_src = vsup - (vsa + vsb + abs(vsa - vsb)) / 2
echo "p_mw = $&p_mw"
echo "v_sd_src = $&v_sd_src"
wrdata mix.dat v(outp) v(outn) v(rfp) v(rfn)
.endc
