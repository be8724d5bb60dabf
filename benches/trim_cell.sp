* jolmix trim_cell: the trim dac alone, its full-scale current over the pair current that it copies
.include ../ip/jolmix_trim.spice
* the corner told by its supply: the pair current (0.27 mA at tt, 20% more at ff_hot, 4% less at
* ss_cold, architecture) and the pair source's v_sd with the lo on (datasheet, src_headroom)
.param ipair = {vdd > 1.85 ? 0.33m : (vdd < 1.75 ? 0.26m : 0.27m)}
.param vsd = {vdd > 1.85 ? 0.455 : (vdd < 1.75 ? 0.328 : 0.377)}
Vsup vdd 0 {vdd}
* vcs: a pair source at its v_sd, its gate driven until it carries the pair current
* a diode-connected copy sits at v_sd = v_sg and reads 16% low through the short channel's output conductance
XMS sa vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
Vsa sa 0 {vdd - vsd}
Hsense sense 0 Vsa 1k
Vtarget target 0 {1k * ipair}
Evcs vcs 0 sense target 1e4
* the if nodes held at the architecture's level
Vifp ifp 0 0.4
Vifn ifn 0 0.4
Xdut ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd 0 vcs jolmix_trim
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
let high = @vsup[dc]
let ipair = @vtarget[dc] / 1000
set ipair = "$&ipair"
* current into ifp less current into ifn at codes 0, +127 and -127; each plot destroyed, the results kept
op
let diff = i(vifp) - i(vifn)
set zero = "$&diff"
destroy all
alter @vcode0[dc] = $&high
alter @vcode1[dc] = $&high
alter @vcode2[dc] = $&high
alter @vcode3[dc] = $&high
alter @vcode4[dc] = $&high
alter @vcode5[dc] = $&high
alter @vcode6[dc] = $&high
op
let diff = i(vifp) - i(vifn)
set positive = "$&diff"
destroy all
alter @vcode7[dc] = $&high
op
let diff = i(vifp) - i(vifn)
set negative = "$&diff"
destroy all
* signed: a sign steered into the wrong node reads negative
let fs_pos_ua = (($positive) - ($zero)) * 1e6
let fs_neg_ua = (($zero) - ($negative)) * 1e6
let fs_min_ua = (fs_pos_ua lt fs_neg_ua) * fs_pos_ua + (fs_pos_ua ge fs_neg_ua) * fs_neg_ua
let fs_pct = fs_min_ua * 1e-4 / ($ipair)
echo "fs_pos_ua = $&fs_pos_ua"
echo "fs_neg_ua = $&fs_neg_ua"
echo "fs_pct = $&fs_pct"
.endc
