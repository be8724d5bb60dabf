* jolmix_bias: every bias voltage of the mixer, within the 0.2 mA budget, start-up included.
* Reference: a temperature-flat current I_REF (9.7 uA at tt) into the lvt diode XPCC (gate line
* pcc), the sum of two parts with opposite temperature slopes:
*   PTAT, 4.0 uA: the weak-inversion beta multiplier (XMN1 : XMN2 = 1 : 4 over R_S) gives
*     I0*R_S = n*U_T*ln(4), +3.3e-3/K; XMN3 copies I0 into pcc;
*   CTAT, 5.8 uA: V_GS / R2 of an nfet_01v8_lvt in weak inversion (XMC1, 0.49 V at tt,
*     -0.57 mV/K = -1.2e-3/K), held across R2 by the follower XMC2, whose drain is pcc.
* The shares (41 : 59) make I*R rise at about +0.6e-3/K, the res_high_po body's own coefficient,
* so I_REF is flat over temperature (within 0.1% from -20 to 85 C at tt; the old PTAT core
* alone moved -11%/+14%). What remains is 1/R of the resistor corner (res_high_po +12% high,
* -13% low at one temperature), partly offset by the lvt V_GS (higher at ss, lower at ff):
* I_REF is -10% at ss_cold and ss_hot, +16% at ff_hot, +15% at ff -20 C 1.89 V and +13% at
* ff 85 C 1.71 V (passives low). Every output mirrors I_REF, and every I*R below is a ratio of
* res_high_po, so the vlo drop and the vbc step hold at every corner.
* Output legs, mirrored from pcc (pfet_01v8_lvt L=1 at 2 uA/um, as the diode XPCC, and the same
* 5 um finger, so that the copies keep their ratio within about 2% over the corners):
*   vbp  own PMOS diode XPP, pfet_01v8 L=0.5 at 2 uA/um (contract), sunk by XNP from vbt
*   vbt  NMOS diode XNT, nfet_01v8 L=0.5 at 10 uA/um (contract)
*   vbc  10 uA/um NMOS diode XNC under 10 uA * R_C (0.29 V): cascode gate, sink VDS >= 0.2 V
*   vref the CTAT cell's V_GS itself (node vref below): 0.49 V at tt, higher at slow and cold,
*        lower at fast and hot, so I_pair = vref / R_L moves less than 1/R_L over the corners
*   vlo  replica: vdd, 20 uA * R_LO (0.29-0.34 V), a diode-connected switch replica
*        (pfet_01v8 L=0.15 at 1.875 uA/um), NMOS sink from vbt
*   vcm  a res_high_po divider from (nearly) vdd to a transconductor replica diode, plus a
*        constant injection: 1.386-1.396 V at the four corners (see the leg).
* Start-up: while vcm is low (core off) XMSP pulls sx up and XMSU injects current from pc into
* ng; once vcm is up XMSP is off, XMSN (gate ng) holds sx at vss and XMSU sits at
* V_GS = -VGS(XMN1): it draws nothing. The keeper XMSK and the core decaps hold the all-off
* state while XMSU is absent, so the start-up leg is needed (DR-5). The CTAT cell needs no
* start-up of its own: XPA (from pc) feeds it, so it runs when the core runs and is off when
* the core is off (its loop has no positive feedback: it cannot hold itself on).
* All six outputs are DC gate voltages. Matched devices are separate instances; no m=.

.subckt jolmix_bias vcm vbt vbc vbp vlo vref vdd vss

* ---- PTAT core (beta multiplier) ----
* XMN1: diode, nfet_01v8 L=1 W=20 at 0.5 uA/um (10 uA): weak inversion, gm/ID about 19, so
* dVGS is near n*U_T*ln(4) and I0*R_S does not depend on mobility or the resistor corner.
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* XMN2: four times XMN1 (W=80, 0.125 uA/um), source on R_S.
XMN2 pc ng rs vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* R_S: res_high_po W=0.69 L=10.1, about 5.3 kohm: I0 = dVGS / R_S = 10 uA at tt.
XRS rs vss vss sky130_fd_pr__res_high_po W=0.69 L=10.1
* XMP3/XMP4: pfet_01v8 L=1 W=10 at 1 uA/um: L=1 (not 0.5) cuts the mirror's error from the V_SD
* difference (XMP4 sits at vdd - VGS(XMN1)), so I0 moves 2.4% (not 3.3%) from 1.71 to 1.89 V.
* The gate line pc stays internal (XPA and XPCM only): its 0.2 pF decap sets the core's pace.
XMP3 pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP4 ng pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- Start-up ----
* XMSU: nfet_01v8 L=1 W=0.42 (minimum, weak): while sx is high it pulls pc down and ng up,
* a few uA, until the core conducts.
XMSU pc sx ng vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMSP: pfet_01v8 L=1 W=0.42 (|Vth| about 1 V): on while vcm is low (core off); with vcm at
* 1.3-1.4 V its V_SG is 0.3-0.5 V, deep under threshold: it then passes well under 1 nA.
XMSP sx vcm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMSK: keeper, pfet_01v8 L=2 W=0.42, gate vcm like XMSP: while the core is off it holds pc at
* vdd against the leakage of XMN2, which would otherwise start the loop by itself within a few
* us at ff_hot (K = 4 > 1 in weak inversion). About 1 uA at most: XMSU (tens of uA) overrides
* it; running, it is off like XMSP.
XMSK pc vcm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMSN: nfet_01v8 L=1 W=0.42, gate ng (the core itself, 0.58-0.65 V running: about 0.2 uA
* against XMSP's nA): holds sx at vss once the core runs. Not vbt: vbt comes from pcc, which a
* half-on CTAT cell can feed without the core (its node a floats on leakage when XPA is off);
* an operating point at ss_cold found exactly that, with sx held low and the core dead.
XMSN sx ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- CTAT cell: V_GS(XMC1) across R2, summed with the PTAT copy into pcc ----
* XPA: pfet_01v8 L=1 W=4 from pc (as XMP3, 1 uA/um): 4 uA into a, XMC1's bias. Being fed from
* the core, the cell starts with the core and is off when the core is off. 4 uA (not less)
* charges a in about 60 ns at ss_cold.
XPA a pc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMC1: nfet_01v8_lvt L=0.5 W=10 at 0.4 uA/um: weak inversion, V_GS 0.49 V at tt (0.53 V at
* ss_cold), 0.1 V under the standard nfet, so a (= V_GS + VGS(XMC2), 1.34 V at ss_cold) leaves
* XPA a V_SD of 0.37 V: headroom is why it is lvt. Small gate (5 um2): vref stays a fast node.
XMC1 a vref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* XMC2: follower, nfet_01v8 L=0.5 W=5 at 1.2 uA/um: its source vref copies V_GS(XMC1) onto R2;
* XMC1 senses vref and drives a (one high-impedance node, a stable loop). It carries the CTAT
* part, 5.8 uA, into pcc; V_DS 0.33 V at ss_cold (pcc 0.86 V, vref 0.53 V). vref is also the CMFB's reference: the DDA's gates draw no DC.
XMC2 pcc a vref vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R2: res_high_po W=0.69 L=178.7, about 85 kohm: 0.49 V / 85 k = 5.8 uA, the CTAT share.
XRC2 vref vss vss sky130_fd_pr__res_high_po W=0.69 L=178.7
* XMN3: nfet_01v8 L=1 W=7.65 from ng (as XMN1, 0.5 uA/um, same bin): 4.0 uA PTAT into pcc.
* Its drain on pcc (not on vref) lets the PTAT part reach the legs as soon as the core runs.
XMN3 pcc ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=7.65 nf=1 ad=2.2185 as=2.2185 pd=15.88 ps=15.88
* XCA: MIM 4 x 4 um (32 fF) on a: puts a's pole under the loop's second pole at vref; the step
* response overshoots 4-9% over the corners (20% without it).
XCA a vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* XPCC: diode, pfet_01v8_lvt L=1 W=5 at 2 uA/um (9.7 uA): V_SG 0.85 V at ss_cold, where a
* standard pfet needs 1.2 V and leaves XMC2 no V_DS above b. Small gates on pcc (35 um2 in all)
* let the core's 4 uA pull the legs on in tens of ns.
XPCC pcc pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- vbp: PMOS reference, pfet_01v8 L=0.5 W=10 at 2 uA/um (20 uA sunk by XNP from vbt) ----
* Its own 20 uA diode (1/gm about 5 kohm) drives the 2-3 pF of mirror gates in 15-20 ns.
XNP vbp vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- vbt: NMOS reference, nfet_01v8 L=0.5 W=2 at 10 uA/um (20 uA from XPT) ----
* XPT: pfet_01v8_lvt L=1 W=10 (two 5 um fingers, as XPCC) from pcc: 2 x I_REF = 20 uA at tt.
XPT vbt pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNT vbt vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbc: cascode gate = VGS(10 uA/um) + 10 uA * R_C ----
* The cascode's own VGS (with body effect) takes about 50 mV of the 0.29 V: the tail sink keeps
* VDS 0.22 V at ss_cold, 0.24 V at tt, 0.25 V at ff_hot (checked on jolmix_gm).
* XPC: pfet_01v8_lvt L=1 W=5 from pcc (as XPCC): 9.7 uA.
XPC vbc pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R_C: res_high_po W=0.69 L=62, about 29.8 kohm: 0.29 V at 9.7 uA, at every corner.
XRC vbc nc vss sky130_fd_pr__res_high_po W=0.69 L=62
* XNC: nfet_01v8 L=0.5 W=1 at 10 uA/um, the contract's density (VGS as XNT's).
XNC nc nc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- vlo: switch replica ----
* R_LO: res_high_po W=0.69 L=32.7, about 15.9 kohm: 0.31 V at tt, 0.29 V at ss_cold, 0.34 V at
* ff_hot: the quad's pair sources sit near vdd minus this, their sources' V_SD (DR-4).
XRLO vdd sr vss sky130_fd_pr__res_high_po W=0.69 L=32.7
* Replica: pfet_01v8 L=0.15 (as the switches) W=10.67 at 1.875 uA/um (0.15 mA in 80 um),
* body at vdd as the quad's switches.
XPLO vlo vlo sr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.67 nf=2 ad=1.5471 as=3.0943 pd=11.25 ps=22.5
* Sink: nfet_01v8 L=0.5 W=2 from vbt, 20 uA.
XNLO vlo vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vcm ----
* The pair's VGS at 1 mA (0.98 V at tt, with body effect) is 1.03 V at ss_cold and 0.92 V at
* ff_hot: 0.11 V of spread against a 0.1 V window, so vcm cannot be a full replica. The bounds
* that matter are v_tail = vcm - VGS >= 0.35 V at ss_cold (vcm >= 1.38 V there) and
* vcm <= 1.4 V at ff_hot: vcm must be nearly flat. Here
* vcm = 0.72 * VGS_rep + 0.28 * vdd + I_inj * (R_A || R_B): the replica share tracks the
* process, the small supply share falls at the slow corners (1.71 V) and rises at the fast one,
* and the constant injection sets the level. Result (on jolmix_gm alone): vcm 1.389 / 1.396 /
* 1.387 / 1.387 V, v_tail 0.41 / 0.36 / 0.38 / 0.47 V at tt / ss_cold / ss_hot / ff_hot.
* XPCM: pfet_01v8 L=0.15 W=10 from pc: a switch, not a source (about 240 uA in saturation, so
* about 10 mV in triode at the divider's 12 uA): the leg is off while the core is off, so that
* vcm also tells the start-up, and vcm's load (the transconductor's gate resistors and 2 pF
* coupling caps, tau about 70 ns) charges quickly.
XPCM ct pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* XPCI: the injection, pfet_01v8_lvt L=1 W=9.5 from pcc: 17 uA at tt (14 uA at ss_cold, where
* its V_SD is only 0.31 V), about +0.14 V on vcm.
XPCI vcm pcc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
* R_A, R_B: res_high_po W=0.69 L=67.57 and L=25.6, about 32.4 and 12.6 kohm: share 0.28 of vdd.
XRA ct vcm vss sky130_fd_pr__res_high_po W=0.69 L=67.57
XRB vcm cm vss sky130_fd_pr__res_high_po W=0.69 L=25.6
* Replica diode: nfet_01v8 L=0.15 (the pair's L) W=0.42; it carries the divider's 12 uA plus
* the injection's 17 uA, 29 uA at tt: 70 uA/um, near the pair's density. VGS_rep about 1.0 V.
XNCM cm cm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Decoupling (MIM, 2 fF/um2) ----
* Core gate lines: 10 x 10 um (0.2 pF) from pc to vdd and from ng to vss: through a 10 ns
* supply step pc follows vdd and ng stays at vss, so the step itself does not start the loop
* (without them and without XMSU the bias started by itself at ff_hot, DR-5).
XCPC pc vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCNG ng vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Estimated wire loads: each output about 100 um of met2 at 0.2 fF/um across the block.
Cw_vbp vbp vss 20f
Cw_vbt vbt vss 20f
.ends jolmix_bias
