* jolmix cmfb: loop gain by Tian's method, broken between vcs_o and vcs
.include ../ip/jolmix.spice
Vsup vdd 0 {vdd}
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50
xbias vcm vbt vbc vbp vlo vref vcs vdd enb vdd 0 jolmix_bias
xlp vdd fp jolmix_choke
xln vdd fn jolmix_choke
xcore rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd 0 jolmix_core
xbuf ifp ifn outp outn vbp enb vdd 0 jolmix_buf
xtrim ifp ifn 0 0 0 0 0 0 0 0 vdd 0 vcs jolmix_trim
Cloadp outp 0 1p
Cloadn outn 0 1p
Vi vcs vcs_o dc 0 ac 1
Ii 0 vcs_o dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcs_v = v(vcs)
let cm_err = ((v(ifp) + v(ifn)) / 2 - v(vref)) * 1000
echo "vcs = $&vcs_v"
echo "cm_err_mv = $&cm_err"
echo "$&cm_err" > cm_err.txt
ac dec 20 1k 10g
let va = v(vcs_o)
wrdata tian1.dat va
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1k 10g
let ib = -i(vi)
wrdata tian2.dat ib
.endc
