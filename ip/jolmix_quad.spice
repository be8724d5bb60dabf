* jolmix_quad: current-fed PMOS LO switching quad (double balanced), 0.6 mA.
* Per pair a PMOS source of I_pair = 0.3 mA (gate vcs, set by the CMFB in jolmix_load) feeds the
* pair's common source sa/sb; RF current arrives from the fold node through C_f (DR-1, DR-9).
* Pair A (on sa, fed from fp): lop-gated switch to ifp, lon-gated switch to ifn.
* Pair B (on sb, fed from fn): lon-gated switch to ifp, lop-gated switch to ifn.
* Each switch gate has its own 2 pF LO coupling cap and its own bias resistor from vlo.
* Every matched device is its own instance (mismatch per instance); no m=.
* Devices with nf: the terminal on the tank nodes sa/sb takes the inner diffusions
* (ad/pd: int((nf+1)/2) stripes), the fewer ones, to keep the fold tank small.
* cap_mim_m3_1: c0 top plate (capm), c1 bottom plate (met3), whose parasitic is in Cw_*.

.subckt jolmix_quad fp fn lop lon ifp ifn vcs vlo vdd vss

* I_pair sources. L=0.25: at L=0.15 the device's DIBL costs 25% of current from V_SD 0.3 to
* 0.5 V and its ro (2 kohm) would take about 1 dB of the RF current at sa; at L=0.25 ro is
* about 7 kohm (30x the pair's input resistance). W=60 (5 uA/um, gm/ID about 9, V_SG about
* 1.09 V at tt, vcs about 0.7 V): still 97% of the current at V_SD 0.25 V, and 24 fF of drain
* capacitance on the tank (W=80 gave 31 fF). Mismatch between the two is common mode.
XMSA sa vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMSB sb vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* C_f: fold-node coupling, 2 pF (32 x 32 um at 2 fF/um2): 26 ohm at 3.1 GHz against the pair's
* 170-230 ohm input resistance (the series pair adds about 15 fF of apparent capacitance at
* the fold node). Bottom plate on sa/sb (see Cw_sa, Cw_sb).
XCFA fp sa sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCFB fn sb sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* LO switches: pfet_01v8 (never lvt: offset), L=0.15 for speed, W=80 (12 um2): the offset
* budget (2.3 mV a pair at 5.86 mV um) needs the area, the 160 fF tank caps it. nf=8 (10 um
* fingers). Current density 1.875 uA/um at DC (0.15 mA each), as the vlo replica in the bias.
* Body at vdd, like the replica. Terminal order: d on sa/sb (4 inner stripes), s on the IF node.
* Simulated (tt, LO static): sa carries about 185 fF, 130 fF of it from the two switches; with
* the 60 fF gm drain the fold node totals about 245 fF against the plan's 160 fF.
XSA1 sa gA1 ifp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSA2 sa gA2 ifn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSB1 sb gB1 ifp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XSB2 sb gB2 ifn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* LO coupling: 2 pF a gate (32 x 32 um) into about 110 fF of gate and wire: 95% of the pin
* swing, A_LO about 0.14 V a side (DR-2). DC blocked: no DC from the pins reaches a gate.
* Top plate on the gate, bottom plate on the 50 ohm driven pin (see Cw_lop, Cw_lon).
XCLA1 gA1 lop sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCLA2 gA2 lon sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCLB1 gB1 lon sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XCLB2 gB2 lop sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* Gate bias from vlo: res_high_po W=0.35 L=20, about 20 kohm: 50x the gate node's reactance
* at 3.1 GHz (no LO loading); with the 2 pF cap a high-pass corner near 4 MHz, far under the
* LO. No DC current flows, so the narrow width costs no offset.
XRGA1 vlo gA1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRGA2 vlo gA2 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRGB1 vlo gB1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRGB2 vlo gB2 vss sky130_fd_pr__res_high_po W=0.35 L=20

* Estimated wire loads.
* sa/sb: C_f bottom plate 33x33 um of met3 at 12.4 aF/um2 + 132 um edge at 41 aF/um (19 fF),
* plus 40 um of met2 at 0.25 fF/um between C_f, the source and the switches (10 fF).
Cw_sa sa vss 29f
Cw_sb sb vss 29f
* gate nodes: 30 um of met2 at 0.25 fF/um from the cap's top plate to the fingers.
Cw_gA1 gA1 vss 8f
Cw_gA2 gA2 vss 8f
Cw_gB1 gB1 vss 8f
Cw_gB2 gB2 vss 8f
* LO pins: two LO cap bottom plates (2 x 19 fF, as for C_f) + 50 um of met2 at 0.25 fF/um.
Cw_lop lop vss 50f
Cw_lon lon vss 50f
* IF nodes: 60 um of met2 at 0.25 fF/um from the two switch drains to the load and buffer.
Cw_ifp ifp vss 15f
Cw_ifn ifn vss 15f
.ends jolmix_quad
