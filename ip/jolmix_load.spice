* jolmix_load
.subckt jolmix_load ifp ifn vcs_o vref vbp vdd vss

* loads, two strings of two segments a side
* 1.79 kohm: 0.49 V at 0.27 mA; 696 um2 a side for matching
XRLP1A ifp lp1 vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLP1B lp1 vss vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLP2A ifp lp2 vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLP2B lp2 vss vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLN1A ifn ln1 vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLN1B ln1 vss vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLN2A ifn ln2 vss sky130_fd_pr__res_high_po W=5.73 L=30.3
XRLN2B ln2 vss vss sky130_fd_pr__res_high_po W=5.73 L=30.3

* dda tails
* 20 uA each at 2 uA/um
XT1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XT2 t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration
* 20 kohm: keeps the slew current while Gm falls to 70 uS
XR1A t1 s1a vss sky130_fd_pr__res_high_po W=0.35 L=19.8
XR1B t1 s1b vss sky130_fd_pr__res_high_po W=0.35 L=19.8
XR2A t2 s2a vss sky130_fd_pr__res_high_po W=0.35 L=19.8
XR2B t2 s2b vss sky130_fd_pr__res_high_po W=0.35 L=19.8

* dda inputs, each pair in its own well on its tail
* lvt for headroom at 1.71 V
XM1A x ifp s1a t1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM1B y vref s1b t1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2A x ifn s2a t2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2B y vref s2b t2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* nmos mirrors
* a higher ifp/ifn common mode moves current from x to y, so vcs_o rises and I_pair falls
* L=1 for 30 dB of loop gain
XN1 x x vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN2 vcs_o x vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN3 y y vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN4 z y vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pmos output mirror
* reaches vdd - 0.15 V
XP1 z z vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XP2 vcs_o z vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* compensation
* 4.07 pF to vdd, so the sources start off and supply steps miss V_SG
XCC1 vcs_o vdd sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCC2 vcs_o vdd sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCC3 vcs_o vdd sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCC4 vcs_o vdd sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ends jolmix_load
