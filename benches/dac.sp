* jolmix dac: the trim's transfer, operating points at the carry codes with LO and RF at rest
.include ../ip/jolmix.spice
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50
Xdut rfp rfn lop lon outp outn vdd code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 jolmix
Cloadp outp 0 1p
Cloadn outn 0 1p
Vsup vdd 0 {vdd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
.control
set num_threads=1
save v(outp) v(outn)
* every step of a binary DAC is one of its carries, 2^j - 1 to 2^j (measure.py carry_codes)
* each operating point is written, then its plot destroyed, so the loop's vectors stay in the const plot
let high = @vsup[dc]
echo "code out_mv" > dac.dat
foreach value -127 -64 -63 -32 -31 -16 -15 -8 -7 -4 -3 -2 -1 0 1 2 3 4 7 8 15 16 31 32 63 64 127
  let code = $value
  let rest = abs(code)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode0[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode1[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode2[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode3[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode4[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode5[dc] = $&level
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * high
  alter @vcode6[dc] = $&level
  let rest = floor(rest / 2)
  let level = (code lt 0) * high
  alter @vcode7[dc] = $&level
  op
  let out_mv = (v(outp) - v(outn)) * 1000
  echo "$&code $&out_mv" >> dac.dat
  destroy all
end
.endc
