* jolmix_buf
.subckt jolmix_buf ifp ifn outp outn vbp enb vdd vss

* current sources, 0.5 mA each at the bias's 2 uA/um
* 5 um fingers as the vbp diode; 125 um2 for offset
XSP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
XSN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08

* followers, each in its own well on its output
* lvt leaves the sources 0.58 V at ss_cold; 79 um2 for offset
XFP vss ifp outp outp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=25 ad=33.93 as=33.93 pd=241.54 ps=241.54
XFN vss ifn outn outn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=25 ad=33.93 as=33.93 pd=241.54 ps=241.54

* off: outputs to vss; minimum, the sources leak well under 1 uA
XOP outp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON outn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated loads: the follower's n-well, 400 um2 and 80 um of edge
Cw_nwp outp vss 90f
Cw_nwn outn vss 90f
* estimated loads: 40 um of met2 from the core
Cw_ifp ifp vss 10f
Cw_ifn ifn vss 10f
.ends jolmix_buf
