* jolmix_bias
.subckt jolmix_bias vcm vbt vbc vbp vlo vref vcs en enb vdd vss

* ptat core
* weak inversion at 0.5 uA/um, so dVGS is n*U_T*ln(4)
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* four times XMN1
XMN2 pc ng rs vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64
* 5.3 kohm for 10 uA at tt
XRS rs vss vss sky130_fd_pr__res_high_po W=0.69 L=10.1
* L=1 halves the mirror's supply sensitivity
XMP3 pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMP4 ng pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* start-up
* minimum size: a few uA until the core conducts
XMSU pc sx su vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off once vcm is up
XMSP sx vcm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper: holds pc at vdd against XMN2's leakage while the core is off
XMSK pc vcm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate on ng, not vbt: a half-on ctat cell can feed vbt without the core
XMSN sx ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ctat cell, also vref
* fed from the core, so it starts and stops with it; 4 uA charges a in 60 ns
XPA a pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt in weak inversion: 0.49 V at tt, leaves XPA 0.37 V at ss_cold
XMC1 a vref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* follower copying V_GS onto R2
XMC2 pcc a vref vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 85 kohm: the ctat share, 5.8 uA
* six drawn segments; 28.84 um each keeps the total of one 178.7 um
XRC2A vref vref_1 vss sky130_fd_pr__res_high_po W=0.69 L=28.84
XRC2B vref_1 vref_2 vss sky130_fd_pr__res_high_po W=0.69 L=28.84
XRC2C vref_2 vref_3 vss sky130_fd_pr__res_high_po W=0.69 L=28.84
XRC2D vref_3 vref_4 vss sky130_fd_pr__res_high_po W=0.69 L=28.84
XRC2E vref_4 vref_5 vss sky130_fd_pr__res_high_po W=0.69 L=28.84
XRC2F vref_5 vss vss sky130_fd_pr__res_high_po W=0.69 L=28.84
* ptat share, 4.0 uA, as XMN1's density
XMN3 pcc ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=7.65 nf=1 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
* 32 fF: keeps the step's overshoot under 10%
XCA a vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* lvt diode: a standard pfet leaves XMC2 no V_DS at ss_cold
XPCC pcc pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbp, 2 uA/um
XNP vbp vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vbt, 10 uA/um
* two 5 um fingers as XPCC: 20 uA at tt
XPT vbt pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNT vbt vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbc, a 0.29 V step over vbt's density
XPC vbc pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 29.8 kohm: 0.29 V at every corner
* two drawn segments; 30.43 um each keeps the total of one 62 um
XRCA vbc vbc_1 vss sky130_fd_pr__res_high_po W=0.69 L=30.43
XRCB vbc_1 nc vss sky130_fd_pr__res_high_po W=0.69 L=30.43
XNC nc nc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vlo replica
* off: cuts the path from vdd into XOLO; 0.2 kohm on, L=0.35 for its leakage at ff_hot
XLOE sv enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 15.7 kohm with XLOE's 0.2: the pair sources' V_SD, 0.29 to 0.34 V
XRLO sv sr vss sky130_fd_pr__res_high_po W=0.69 L=32.34
* switch length at the switches' density, body at vdd
XPLO vlo vlo sr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.67 nf=2 ad=3.0943 as=3.0943 pd=22.5 ps=22.5
XNLO vlo vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm, nearly flat: 0.72 replica, 0.28 supply, plus an injection
* a switch, not a source: the leg is off while the core is off
XPCM ct pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 17 uA at tt: +0.14 V on vcm
XPCI vcm pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
* 32.4 and 12.6 kohm: the supply's 0.28 share
* two drawn segments; 33.22 um each keeps the total of one 67.57 um
XRAA ct ct_1 vss sky130_fd_pr__res_high_po W=0.69 L=33.22
XRAB ct_1 vcm vss sky130_fd_pr__res_high_po W=0.69 L=33.22
XRB vcm cm vss sky130_fd_pr__res_high_po W=0.69 L=25.6
* the pair's length near its density
XNCM cm cm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down, en high = on
* enb for the off switches here and in the buffer: minimum, 0.15 pF of gates in a few ns
XENP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sx set to vdd while off, so the leg starts the core at en's edge whatever vcm holds; L=0.5 as the pull-ups below
XMSD sx en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the leg's off switch: with sx set it would join pc's pull-up to ng's pull-down; minimum, under XMSU's L=1
XMSG su en ng vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-ups on en and pull-downs on enb, minimum width: tens of uA against the lines' 10 to 20 uA
* L=0.5 keeps their leakage off the lines while on
XOPC pc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPCC pcc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOCS vcs en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONG ng enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOBT vbt enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a: else XMC2 stays half on from pcc's pull-up into XRC2
XOA a enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vlo to vss, so the switches are on at wake as at a supply step; minimum: 16 pF of gates in 0.5 us
XOLO vlo enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling
* 0.2 pF each: a supply step alone does not start the core
XCPC pc vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCNG ng vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends jolmix_bias
