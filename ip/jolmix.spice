* jolmix
.include jolmix_ip.spice
.include jolmix_choke.spice

.subckt jolmix rfp rfn lop lon outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss
xip rfp rfn lop lon fp fn outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss jolmix_ip

* fold chokes, outside the drawn ip
xlp vdd fp jolmix_choke
xln vdd fn jolmix_choke
.ends jolmix
