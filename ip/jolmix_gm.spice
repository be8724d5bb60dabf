* jolmix_gm
.subckt jolmix_gm rfp rfn fp fn vcm vbt vbc vss

* input coupling, bottom plate on the pin
* 2.07 pF: 0.1 dB lost into the gate
XCP1 gp rfp sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCP2 gp rfp sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCN1 gn rfn sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCN2 gn rfn sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6

* gate bias, 14.7 kohm: input corner near 5 MHz
XRP gp vcm vss sky130_fd_pr__res_high_po W=0.69 L=30
XRN gn vcm vss sky130_fd_pr__res_high_po W=0.69 L=30

* pair, crossed so that fp moves with rfp
* gm/ID 6.6 at 1 mA; wider than the table's 15.6 um for tail headroom
XMP fn gp vt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN fp gn vt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* cascoded tail
* 10 uA/um, 100 times the vbt diode
XMC vt vbc vs vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XMT vs vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
.ends jolmix_gm
