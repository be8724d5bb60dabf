* jolmix_gm: RF transconductor. NMOS differential pair, cascoded NMOS tail sink of 2.0 mA.
* rfp, rfn: RF pins (AC-coupled here); fp, fn: fold nodes (fed by the chokes from vdd);
* vcm: gate DC bias; vbt, vbc: tail mirror and cascode gates (bias contract); vss: ground.
* Polarity: the device on rfp (XMP) drains to fn, the device on rfn (XMN) drains to fp,
* so fp moves in phase with rfp.
.subckt jolmix_gm rfp rfn fp fn vcm vbt vbc vss

* Input coupling: 32 x 32 um MIM, 2.05 pF; against about 30 fF of gate load it loses 0.1 dB,
* and with the gate-bias resistor it sets the input corner near 5 MHz. In layout the bottom plate
* (met3) faces the pin, so its substrate capacitance loads the 50 ohm source, not the gate.
XCP gp rfp sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCN gn rfn sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* Gate bias from vcm: res_high_po W=0.69 L=30, 14.7 kohm at tt (43 squares plus one head):
* input corner 1/(2 pi 14.7k 2.05p) = 5.3 MHz, far below 3.1 GHz; its noise current into the
* 25 ohm source side is about 600 times below the source's own (25 ohm against 14.7 kohm).
XRP gp vcm vss sky130_fd_pr__res_high_po W=0.69 L=30
XRN gn vcm vss sky130_fd_pr__res_high_po W=0.69 L=30

* Pair: nfet_01v8 L=0.15 (fT about 75 GHz), 1.0 mA each. W = 16 um gives gm/ID 6.6, gm 6.6 mS
* at 1.0 mA (tt, VSB 0.38 V): the table's gm/ID 6 point (64 uA/um, W 15.6) moved a little wider
* to buy tail headroom at ss_cold (DR-7). nf=4 (Wf=4 um) puts the drain on two inner
* diffusions: about 10 fF of drain capacitance per side (Cgd + Cdb).
XMP fn gp vt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN fp gn vt vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Tail cascode: nfet_01v8 L=0.5 at the contract's 10 uA/um, W = 2.0 mA / 10 uA/um = 200 um,
* 20 fingers of 10 um; gate vbc (vbt + 0.25 to 0.28 V) holds the sink's VDS near 0.2 V,
* leaving the rest of v_tail (>= 0.35 V at ss_cold) to the cascode.
XMC vt vbc vs vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* Tail sink: mirrored from vbt (nfet_01v8 L=0.5 reference at 10 uA/um), W = 200 um for 2.0 mA,
* 20 fingers of 10 um. 2.0 mA holds when the reference's VDS matches this sink's (about 0.2 V);
* from a plain diode reference (VDS = VGS = 0.81 V) it gives 1.77 mA.
XMT vs vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* Estimated wire loads (deleted once drawn), M2 at about 0.2 fF/um including fringe:
Cw_fp fp vss 4f    ; 20 um of M2 from the pair's drain to the fold-node strap
Cw_fn fn vss 4f    ; 20 um of M2 from the pair's drain to the fold-node strap
Cw_gp gp vss 6f    ; 15 um of M1/M2 from the MIM to the gate, plus the MIM top plate's edge
Cw_gn gn vss 6f    ; 15 um of M1/M2 from the MIM to the gate, plus the MIM top plate's edge
Cw_vt vt vss 8f    ; 40 um of M1/M2 joining the pair's sources to the cascode's drains
.ends jolmix_gm
