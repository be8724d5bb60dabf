* jolmix mix: RF 4.000 GHz, LO 3.990 GHz
.include ../ip/jolmix.spice
.param frf=4e9 flo=3.99e9 arf=2.5m alo=0.15
.include drive.spice
Vsup vdd 0 {vdd}
.tran 2p 300n 0 10p
* the probes name the extracted core's flat nets: signoff renames no path inside the top cell
.save v(outp) v(outn) v(rfp) v(rfn) v(vdd) i(vsup) v(xdut.xip.xcore_xgm_vt) v(xdut.xip.xcore_xquad_sa) v(xdut.xip.xcore_xquad_sb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* window means
* a measure that finds nothing leaves its vector out, so the let that needs it fails the run
meas tran isup avg i(vsup) from=200n to=300n
meas tran vsup avg v(vdd) from=200n to=300n
meas tran v_tail avg v(xdut.xip.xcore_xgm_vt) from=200n to=300n
meas tran vsa avg v(xdut.xip.xcore_xquad_sa) from=200n to=300n
meas tran vsb avg v(xdut.xip.xcore_xquad_sb) from=200n to=300n
let p_mw = -isup * vsup * 1000
let v_sd_src = vsup - (vsa + vsb + abs(vsa - vsb)) / 2
echo "p_mw = $&p_mw"
echo "v_sd_src = $&v_sd_src"
wrdata mix.dat v(outp) v(outn) v(rfp) v(rfn)
.endc
