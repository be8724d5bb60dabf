* jolmix_quad
.subckt jolmix_quad fp fn lop lon ifp ifn vcs vlo vdd vss

* pair sources, 0.27 mA each at tt
* L=0.25 for 7 kohm of ro; W=30 for 12 fF on the tank node
XMSA sa vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMSB sb vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* fold coupling, two units of 0.60 pF a side
* 1.2 pF: the tank peaks higher, +0.5 dB at 5 GHz for 0.3 to 0.6 dB of iip3
XCFA1 fp sa sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
XCFA2 fp sa sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
XCFB1 fn sb sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
XCFB2 fn sb sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2

* switches, pair A on sa and pair B on sb
* never lvt; 12 um2 each for offset, the tank caps the area
XSA1 sa gA1 ifp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSA2 sa gA2 ifn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSB1 sb gB1 ifp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSB2 sb gB2 ifn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* lo coupling, bottom plate on the pin
* 2.07 pF a gate into about 100 fF
XCLA1A gA1 lop sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLA1B gA1 lop sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLA2A gA2 lon sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLA2B gA2 lon sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLB1A gB1 lon sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLB1B gB1 lon sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLB2A gB2 lop sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCLB2B gB2 lop sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6

* gate bias, three segments in series a gate
* 92 kohm: 12 times the lo cap's 7.7 kohm at the if, so the gate's noise power falls as 1/r
XRGA1A gA1 gA1_1 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGA1B gA1_1 gA1_2 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGA1C gA1_2 vlo vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGA2A gA2 gA2_1 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGA2B gA2_1 gA2_2 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGA2C gA2_2 vlo vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB1A gB1 gB1_1 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB1B gB1_1 gB1_2 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB1C gB1_2 vlo vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB2A gB2 gB2_1 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB2B gB2_1 gB2_2 vss sky130_fd_pr__res_high_po W=0.35 L=30
XRGB2C gB2_2 vlo vss sky130_fd_pr__res_high_po W=0.35 L=30
.ends jolmix_quad
