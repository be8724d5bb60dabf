* jolmix bench at rest: RF and LO pins to 0 V through 50 ohm, 1 pF loads; the deck drives en
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50
Xdut rfp rfn lop lon outp outn en 0 0 0 0 0 0 0 0 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
