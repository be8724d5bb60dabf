* jolmix_buf
.subckt jolmix_buf ifp ifn outp outn vbp enb vdd vss

* current sources, 0.48 mA each at tt from the bias's vbp
* 28 um fingers against the vbp diode's 5: the narrow-width effect takes 11 %
* off the ratio, so 280 um where 250 would match the diode's density; 140 um2 for offset
* drawn as two halves of 5 fingers, so 6 stripes a side
XSP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=280 nf=10 ad=48.72 as=48.72 pd=339.48 ps=339.48
XSN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=280 nf=10 ad=48.72 as=48.72 pd=339.48 ps=339.48

* followers, each in its own well on its output
* lvt leaves the sources 0.59 V at ss_cold; 79 um2 for offset
* nf=8: two equal halves of 4 fingers for the common centroid
XFP vss ifp outp outp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=8 ad=32.625 as=48.9375 pd=227.32 ps=340.98
XFN vss ifn outn outn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=8 ad=32.625 as=48.9375 pd=227.32 ps=340.98

* off: outputs to vss; minimum, the sources leak well under 1 uA
XOP outp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON outn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends jolmix_buf
