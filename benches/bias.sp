* jolmix bias alone: 10 ns supply step from 0 V, en on vdd, each line loaded as in the mixer
.include ../ip/jolmix_bias.spice
Vsup vdd 0 pwl(0 0 10n {vdd})
Xdut vcm vbt vbc vbp vlo vref vcs vdd enb vdd 0 jolmix_bias
* vcm: two gm gates behind 14.7 kohm, each with its 4.14 pF input caps
Rcm vcm gcm 7.35k
Ccm gcm 0 8.3p
* vlo: four switch gates behind 92 kohm, each with its 4.14 pF lo caps
Rlo vlo glo 23k
Clo glo 0 17p
* vbt and vbc: the tail sink's and cascode's 100 um2 of gate each, and the replica's sink
Cbt vbt 0 1p
Cbc vbc 0 1p
* vbp: the buffer's two 125 um2 sources and the cmfb's two tails
Cbp vbp 0 2.4p
* vref: the cmfb's two reference inputs
Cref vref 0 0.1p
* vcs: the cmfb's compensation to vdd, the pair sources and the trim copy
Ccs vcs vdd 4.2p
* enb: the buffer's two output pull-downs
Cenb enb 0 2f
.tran 1n 1.5u 0 1n uic
.save i(vsup) v(vref) v(vcm) v(vbt) v(vbc) v(vbp) v(vlo)
.control
set num_threads=1
run
meas tran vref_v avg v(vref) from=1.4u to=1.5u
meas tran isup avg i(vsup) from=1.4u to=1.5u
let i_bias_ua = -isup * 1e6
echo "i_bias_ua = $&i_bias_ua"
* last time outside 2% of the final value; none while the core is dead (vref near 0)
let outside = time * (abs(v(vref) - vref_v) gt 0.02 * vref_v)
let t_vref_us = vecmax(outside) * 1e6
if vref_v gt 0.3
  echo "t_vref_us = $&t_vref_us"
end
.endc
