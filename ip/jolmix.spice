* jolmix
.include jolmix_core.spice
.include jolmix_choke.spice
.include jolmix_buf.spice
.include jolmix_bias.spice
.include jolmix_trim.spice

.subckt jolmix rfp rfn lop lon outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss
xbias vcm vbt vbc vbp vlo vref vcs en enb vdd vss jolmix_bias

* fold chokes
xlp vdd fp jolmix_choke
xln vdd fn jolmix_choke

* cmfb loop closed here, so it can be broken on the drawn core
xcore rfp rfn lop lon fp fn ifp ifn vcs vcs vcm vbt vbc vbp vlo vref vdd vss jolmix_core
xbuf ifp ifn outp outn vbp enb vdd vss jolmix_buf

* offset trim, last: the blocks above keep their mismatch draws
xtrim ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs jolmix_trim
.ends jolmix
