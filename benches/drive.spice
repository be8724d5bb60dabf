* jolmix bench drive: 50 ohm RF and LO sources, 1 pF loads
Vrfp rsp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
Rrfp rsp rfp 50
Vrfn rsn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
Rrfn rsn rfn 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd 0 0 0 0 0 0 0 0 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
