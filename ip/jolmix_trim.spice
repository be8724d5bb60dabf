* jolmix_trim
* written by tools/trim_netlist.py
.subckt jolmix_trim ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs

* copy of a pair source
* the pair source's length; W=4: 6 fF on vcs, 3% gain sigma
XCOPY ref vcs vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror, four to one
* L=2 at gm/ID 10
XMIRIN ref ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMIROUT unit_gate ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* unit gate line
* 47 unit fingers: 0.24 uA a finger at tt, 0.28 mV at the outputs
* split as the bits are, so that the layout spreads its fingers over the array
XDIODE_01 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_02 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_03 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_04 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_05 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_06 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_07 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_08 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_09 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_10 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_11 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_12 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_13 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_14 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_15 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_16 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_17 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_18 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_19 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_20 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_21 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_22 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_23 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XDIODE_24 unit_gate unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bits, 2^k unit fingers each, two a device
* W=1 L=8 a finger, 8 um2 at gm/ID 8: 1.7% current sigma a finger
* W=2 nf=2 keeps the kit's bin of the one-finger lsb, and halves the devices to simulate
XB6_01 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_02 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_03 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_04 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_05 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_06 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_07 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_08 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_09 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_10 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_11 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_12 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_13 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_14 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_15 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_16 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_17 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_18 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_19 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_20 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_21 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_22 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_23 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_24 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_25 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_26 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_27 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_28 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_29 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_30 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_31 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB6_32 bit6 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_01 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_02 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_03 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_04 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_05 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_06 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_07 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_08 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_09 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_10 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_11 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_12 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_13 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_14 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_15 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB5_16 bit5 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_1 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_2 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_3 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_4 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_5 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_6 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_7 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB4_8 bit4 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB3_1 bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB3_2 bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB3_3 bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB3_4 bit3 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB2_1 bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB2_2 bit2 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB1_1 bit1 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XB0 bit0 unit_gate vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit switches, to mag when set and to vss when not
* W=1 from bit 4 up: the units keep their V_SD at ss_cold
XI6P codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI6N codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 bit6 code6 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 bit6 codeb6 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5P codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5N codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 bit5 code5 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 bit5 codeb5 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4N codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 bit4 code4 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 bit4 codeb4 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 bit3 code3 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 bit3 codeb3 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 bit2 code2 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 bit2 codeb2 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 bit1 code1 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 bit1 codeb1 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0N codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0 bit0 code0 vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0 bit0 codeb0 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign, mag into ifp for code7 = 0 and into ifn for code7 = 1
* W=4: the whole 40 uA of ss_cold with the units' V_SD; 3 fF on each IF node
XI7P codeb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI7N codeb7 code7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTOP ifp code7 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
XTON ifn codeb7 mag vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
.ends jolmix_trim
