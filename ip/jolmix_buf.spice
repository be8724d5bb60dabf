* jolmix_buf: IF output buffer, 1.0 mA (0.5 mA a side). Two PMOS source followers: gate on
* the IF node (ifp/ifn, vref DC), source on the output (outp/outn, vref + V_SG, about 1.1 V
* at tt), drain on vss. Each follower sits in its own n-well tied to its source (body =
* source: no body effect, so the gain is gm / (gm + gds's) and V_SG stays low). Each is fed
* from vdd by a PMOS current source mirrored from vbp (bias contract: pfet_01v8 L=0.5 at
* 2 uA/um). Outputs drive the baseband's 1 pF each. At tt the sources give 0.46 mA each (their
* V_SD is 0.53 V against the reference diode's 1.12 V).
* Matched devices (the followers, the sources) are separate instances; no m=.

.subckt jolmix_buf ifp ifn outp outn vbp vdd vss

* Current sources: pfet_01v8 L=0.5 W=250 = 0.5 mA / (2 uA/um) by the contract, 50 fingers of
* 5 um (the finger width of the bias's vbp diode, so that narrow-width effects match). V_SD,sat
* about 0.15 V; at ss_cold (1.71 V, -20 C) the output at vref + V_SG leaves V_SD = 0.58 V.
* 125 um2 each: their mismatch reaches the output as dI/gm_f, about 0.4 mV a side.
XSP outp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
XSN outn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08

* followers, lvt so that the output (vref + V_SG) leaves the sources 0.58 V at ss_cold with
* vref at 0.53 V; 79 um2 each for offset (1.2 mV a device); own well on the output
XFP vss ifp outp outp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=25 ad=33.93 as=33.93 pd=241.54 ps=241.54
XFN vss ifn outn outn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=225 nf=25 ad=33.93 as=33.93 pd=241.54 ps=241.54

* Estimated loads (schematic only, this block is not drawn):
* each follower's n-well (about 20 x 20 um around 25 fingers of 9 um) to p-substrate:
* 400 um2 at about 0.1 fF/um2 plus 80 um of edge at about 0.6 fF/um: about 90 fF on the output.
Cw_nwp outp vss 90f
Cw_nwn outn vss 90f
* IF input wires: 40 um of met2 at 0.25 fF/um from the core's IF node to the follower gates.
Cw_ifp ifp vss 10f
Cw_ifn ifn vss 10f
.ends jolmix_buf
