* jolmix_ip
.include jolmix_core.spice
.include jolmix_buf.spice
.include jolmix_bias.spice
.include jolmix_trim.spice

.subckt jolmix_ip rfp rfn lop lon fp fn outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss
xbias vcm vbt vbc vbp vlo vref vcs en enb vdd vss jolmix_bias

* cmfb loop closed here: vcs_o joins vcs
xcore rfp rfn lop lon fp fn ifp ifn vcs vcs vcm vbt vbc vbp vlo vref vdd vss jolmix_core
xbuf ifp ifn outp outn vbp enb vdd vss jolmix_buf

* offset trim, last: the blocks above keep their mismatch draws on the schematic
xtrim ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs jolmix_trim
.ends jolmix_ip
