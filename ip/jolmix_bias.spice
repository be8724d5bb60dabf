* jolmix_bias: every bias voltage of the mixer. 0.14 mA from vdd at tt (0.11-0.20 mA over the
* corners; budget 0.2 mA), start-up included.
* Core: constant-gm beta multiplier, NMOS XMN1 : XMN2 = 1 : 4 in weak inversion over one
* res_high_po R_S, PMOS mirror XMP3/XMP4; I0 = 10 uA a branch = dVGS / R_S, dVGS near
* n*U_T*ln(4): I0*R is PTAT (about -16% at -20 C, +17% at 85 C) and independent of the
* resistor corner, so every I*R below moves with temperature only.
* Output legs, 20 uA each, mirrored from the core's gate line pc (pfet_01v8 L=0.5 W=10):
*   vbp  own PMOS diode XPP, pfet_01v8 L=0.5 at 2 uA/um (contract), sunk by XNP from vbt
*   vbt  NMOS diode XNT, nfet_01v8 L=0.5 at 10 uA/um (contract)
*   vbc  10 uA/um NMOS diode XNC under 20 uA * R_C (0.3 V): cascode gate, sink VDS >= 0.2 V
*   vref 20 uA * R_REF = 0.4 V at tt (PTAT: 0.34-0.49 V), so I_pair = vref / R_L tracks I0
*   vlo  replica: vdd, 20 uA * R_LO (0.31 V at tt), a diode-connected switch replica
*        (pfet_01v8 L=0.15 at 1.875 uA/um), NMOS sink from vbt
*   vcm  a res_high_po divider from (nearly) vdd to a transconductor replica diode, plus a
*        small PTAT current: 1.36-1.40 V at the four corners (see the leg).
* Start-up: while vcm is low (core off) XMSP pulls sx up and XMSU injects current from pc into
* ng; once vcm is up XMSP is off, XMSN (gate vbt) holds sx at vss and XMSU sits at
* V_GS = -VGS(XMN1): it draws nothing (1e-17 A at tt). The keeper XMSK and the core decaps hold
* the all-off state while XMSU is absent, so the start-up leg is needed (DR-5).
* All six outputs are DC gate voltages. Matched devices are separate instances; no m=.

.subckt jolmix_bias vcm vbt vbc vbp vlo vref vdd vss

* ---- Core (beta multiplier) ----
* XMN1: diode, nfet_01v8 L=1 W=20 at 0.5 uA/um (10 uA): weak inversion, gm/ID about 19, so
* dVGS is near n*U_T*ln(4) and I0*R_S does not depend on mobility or the resistor corner.
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* XMN2: four times XMN1 (W=80, 0.125 uA/um), source on R_S.
XMN2 pc ng rs vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* R_S: res_high_po W=0.69 L=10.1, about 5.3 kohm: I0 = dVGS / R_S = 10 uA at tt.
XRS rs vss vss sky130_fd_pr__res_high_po W=0.69 L=10.1
* XMP3/XMP4: pfet_01v8 L=0.5 W=5 at 2 uA/um, the contract's density, so that the output
* mirrors below (W=10 for 20 uA) copy the core at the same V_SG. The core's gate line pc is kept
* internal: the 2-3 pF of mirror gates on vbp would slow the weak-inversion loop.
XMP3 pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 ng pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
* XMSN: nfet_01v8 L=1 W=0.42, gate vbt: holds sx at vss once the bias runs.
XMSN sx vbt vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- vbp: PMOS reference, pfet_01v8 L=0.5 W=10 at 2 uA/um (20 uA sunk by XNP from vbt) ----
* Its own 20 uA diode (1/gm about 5 kohm) drives the 2-3 pF of mirror gates in 15-20 ns.
XNP vbp vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- vbt: NMOS reference, nfet_01v8 L=0.5 W=2 at 10 uA/um (20 uA from XPT) ----
XPT vbt pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNT vbt vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbc: cascode gate = VGS(10 uA/um) + 20 uA * R_C ----
* The cascode's own VGS (with body effect) takes about 50 mV of the 0.3 V: the tail sink keeps
* VDS 0.21 V at ss_cold, 0.25 V at tt, 0.29 V at ff_hot (checked on jolmix_gm).
XPC vbc pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R_C: res_high_po W=0.69 L=33, about 16.1 kohm: 0.31 V at 20 uA (tt), 0.26 V at ss_cold.
XRC vbc nc vss sky130_fd_pr__res_high_po W=0.69 L=33
XNC nc nc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vref: 20 uA into R_REF ----
XPR vref pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R_REF: res_high_po W=0.69 L=40.8, about 19.8 kohm: 0.40 V at 20.4 uA (tt).
XRREF vref vss vss sky130_fd_pr__res_high_po W=0.69 L=40.8

* ---- vlo: switch replica ----
* R_LO: res_high_po W=0.69 L=32.7, about 15.9 kohm: 0.31 V at tt, 0.25 V at ss_cold, 0.39 V at
* ff_hot: the quad's pair sources sit near vdd minus this, their sources' V_SD (DR-4).
XRLO vdd sr vss sky130_fd_pr__res_high_po W=0.69 L=32.7
* Replica: pfet_01v8 L=0.15 (as the switches) W=10.67 at 1.875 uA/um (0.15 mA in 80 um),
* body at vdd as the quad's switches.
XPLO vlo vlo sr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.67 nf=2 ad=1.5471 as=3.0943 pd=11.25 ps=22.5
* Sink: nfet_01v8 L=0.5 W=2 from vbt, 20 uA.
XNLO vlo vbt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vcm ----
* The pair's VGS at 1 mA (0.96 V at tt, with body effect and V_DS 1.4 V) moves +0.06/-0.08 V
* over the corners and a full replica (vcm = VGS_rep + I*R, the first idea) moves further
* (+0.11/-0.10 V at W=0.42, plus the I*R's own +-17%): vcm then leaves 1.3-1.4 V. The bounds
* that matter are v_tail = vcm - VGS >= 0.35 V at ss_cold (vcm >= 1.36 V there) and
* vcm <= 1.4 V at ff_hot. Here vcm = 0.65 * VGS_rep + 0.35 * vdd + I_inj * (R_A || R_B): the
* replica share tracks the process, the supply share falls at the slow corners (1.71 V) and
* rises at the fast one, and the small PTAT injection lifts the hot corners. Result:
* 1.374 / 1.361 / 1.385 / 1.397 V and v_tail 0.40 / 0.35 / 0.36 / 0.46 V at tt / ss_cold /
* ss_hot / ff_hot (v_tail read on jolmix_gm). The margins are thin (2-3 mV at ss_cold and at
* ff_hot): the window itself is only 0.1 V wide against a 0.14 V VGS spread.
* XPCM: pfet_01v8 L=0.15 W=10 from pc: a switch, not a source (about 240 uA in saturation, so
* about 15 mV in triode at the leg's 16 uA): the leg is off while the core is off, so that vcm
* also tells the start-up, and vcm's load (the transconductor's gate resistors and 2 pF
* coupling caps, tau about 70 ns) charges quickly.
XPCM ct pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* XPCI: the PTAT injection, pfet_01v8 L=0.5 W=6 from pc: 12 uA, about +0.11 V on vcm.
XPCI vcm pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* R_A, R_B: res_high_po W=0.69 L=54 and L=28.6, about 26.0 and 14.0 kohm: share 0.35 of vdd.
XRA ct vcm vss sky130_fd_pr__res_high_po W=0.69 L=54.0
XRB vcm cm vss sky130_fd_pr__res_high_po W=0.69 L=28.6
* Replica diode: nfet_01v8 L=0.15 (the pair's L) W=0.42; it carries the divider's 16 uA plus
* the injection's 12 uA, 27 uA at tt: 63 uA/um, the pair's density. VGS_rep about 1.0 V.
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
