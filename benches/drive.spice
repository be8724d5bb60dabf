* jolmix bench drive, included by the decks: the mixer fed from 50 ohm RF and LO sources,
* each output loaded with the baseband's 1 pF. The deck sets .params frf arf (RF frequency and
* peak EMF a side), flo alo (LO: 0.15 V peak EMF a side is 600 mVpp differential) and its supply.
Vrfp rsp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
Rrfp rsp rfp 50
Vrfn rsn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
Rrfn rsn rfn 50
Vlop lsp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
Rlon lsn lon 50
Xdut rfp rfn lop lon outp outn vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
