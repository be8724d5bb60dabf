* jolmix buf: the buffer's differential gain into 1 pF at IF 10 and 264 MHz, inputs at vref
.include ../ip/jolmix_bias.spice
.include ../ip/jolmix_buf.spice
Vsup vdd 0 {vdd}
xbias vcm vbt vbc vbp vlo vref vcs vdd enb vdd 0 jolmix_bias
* ideal drive at the IF common mode
Eif ifc 0 vref 0 1
Vifp ifp ifc dc 0 ac 0.5
Vifn ifn ifc dc 0 ac 0.5 180
xdut ifp ifn outp outn vbp enb vdd 0 jolmix_buf
Cloadp outp 0 1p
Cloadn outn 0 1p
.save v(outp) v(outn) i(vifp) v(vref)
.control
set num_threads=1
op
let v_out = (v(outp) + v(outn)) / 2
let v_if = v(vref)
echo "v_out = $&v_out"
echo "v_if = $&v_if"
ac lin 1 10e6 10e6
let g10 = db(v(outp) - v(outn))
set gain10 = "$&g10"
ac lin 1 264e6 264e6
let g264 = db(v(outp) - v(outn))
let droop_db = $gain10 - g264
* the input's capacitance, one side, from its current at 264 MHz
let cin_ff = -imag(i(vifp)) / (2 * pi * 264e6 * 0.5) * 1e15
echo "gain_db = $gain10"
echo "droop_db = $&droop_db"
echo "cin_ff = $&cin_ff"
.endc
