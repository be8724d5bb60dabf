* jolmix op: DC levels of the pins and bias lines, LO and RF sources at 0
.include ../ip/jolmix.spice
.param flo=4e9 frf=4e9 arf=0 alo=0
.include drive.spice
Vsup vdd 0 {vdd}
.control
set num_threads=1
op
let i_vdd_ma = -i(vsup) * 1000
let v_out = (v(outp) + v(outn)) / 2
let v_if = (v(xdut.xip.ifp) + v(xdut.xip.ifn)) / 2
let v_fold = (v(xdut.fp) + v(xdut.fn)) / 2
let v_rf = (v(rfp) + v(rfn)) / 2
let v_lo = (v(lop) + v(lon)) / 2
let v_vref = v(xdut.xip.vref)
let v_vcm = v(xdut.xip.vcm)
let v_vlo = v(xdut.xip.vlo)
let v_vcs = v(xdut.xip.vcs)
let v_vbp = v(xdut.xip.vbp)
let v_vbt = v(xdut.xip.vbt)
let v_vbc = v(xdut.xip.vbc)
echo "i_vdd_ma = $&i_vdd_ma"
echo "v_out = $&v_out"
echo "v_if = $&v_if"
echo "v_fold = $&v_fold"
echo "v_rf = $&v_rf"
echo "v_lo = $&v_lo"
echo "v_vref = $&v_vref"
echo "v_vcm = $&v_vcm"
echo "v_vlo = $&v_vlo"
echo "v_vcs = $&v_vcs"
echo "v_vbp = $&v_vbp"
echo "v_vbt = $&v_vbt"
echo "v_vbc = $&v_vbc"
.endc
