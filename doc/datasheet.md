# jolmix: folded double-balanced down-conversion mixer

jolmix converts RF of 3.1 to 5.0 GHz to a zero IF for the direct-conversion receiver of an
MB-OFDM UWB radio. It is built on SKY130 (sky130_fd_pr devices) and runs from 1.71 to 1.89 V
at -20 to 85 C. An NMOS transconductor drives two fold nodes held at the supply by 10 nH chokes.
From each fold node a MIM cap takes the RF current into one pair of a PMOS LO switching quad, and
each pair has its own small PMOS current source, so the switch current (0.27 mA a pair at tt) is
set apart from the transconductor's 2 mA. Resistive IF loads with a differential-difference
common-mode feedback trim those sources, lvt source followers drive the baseband's 1 pF inputs,
and a temperature-flat bias with start-up feeds every block. A sign-magnitude current DAC at the
IF nodes trims the IF DC offset, and a small logic block (jolmix_ctrl, through the OpenROAD flow on
sky130_fd_sc_hd) holds a code for each band, finds it from the sign of the outputs, and switches
it with the band in no clock edge. The IP's top cell jolmix_ip (core, trim DAC, buffer and bias
with the wiring between them) is drawn and signed off as an extracted layout; the chokes are
lumped coil models outside it, on its pins fp and fn, and the logic is a separate macro with its
own supply.

```
  vdd ──┬──────────────┬──────────────────────┬───────────────────────────┐
      choke 10 nH    choke 10 nH         I_pair (PMOS)    I_pair (PMOS)   │
        │ fp           │ fn                  │ sa  ◄─vcs─►  │ sb           │
  rfp ─C┤    ┌─────────┴──────── C_f ────────┤              │              │
  rfn ─C┤    │  fp ───────────── C_f ────────┼──────────────┤              │
   ┌────┴────┴─┐                 ┌───────────┴──────────────┴─┐            │
   │ gm: NMOS  │   lop ─C_lo─►   │ quad: 2 PMOS pairs, gates  │ ifp, ifn   │
   │ pair +    │   lon ─C_lo─►   │ biased from vlo via R_g    ├──┬────────►│ buffer: PMOS
   │ cascoded  │                 └────────────────────────────┘  │         │ followers ─► outp, outn
   │ tail      │                 ┌────────────────────────────┐  │           (1 pF each)
   └───────────┘                 │ load: R_L to vss, DDA CMFB │◄─┘◄─ vref
                                 │ drives vcs (I_pair gates)  │
                                 └────────────────────────────┘
   bias: PTAT + CTAT reference, start-up, vlo replica ─► vcm vbt vbc vbp vlo vref ─► all blocks
   trim DAC: copy of I_pair (vcs) ─► 7-bit magnitude ─► ifp or ifn by the sign ◄─ code7..code0
   logic jolmix_ctrl (vddd, vssd): 4 codes in latches ─► mux on band[1:0] ─► code, en;
            search on cal from dc_sign; serial port sclk sen sdi sdo
```

## Pins

The drawn IP is `jolmix_ip rfp rfn lop lon fp fn outp outn en code0 code1 code2 code3 code4 code5
code6 code7 vdd vss` (ip/jolmix_ip.spice, layout/jolmix_ip.tcl; where each pin lies is in the
section Layout). fp and fn are the fold nodes: each takes a 10 nH choke to vdd outside the IP
(1.0 mA DC each; the benches model the coil as 10 nH in series with 31.4 ohm). The mixer as the
specification and the benches see it is `jolmix rfp rfn lop lon outp outn en code0 code1 code2
code3 code4 code5 code6 code7 vdd vss` (ip/jolmix.spice): jolmix_ip with its two chokes. DC
levels come from `make op` (the op bench, 2026-12-26, the drawn IP, LO and RF sources at 0 V, code
zero). The logic's pins are in the section Offset trim.

| Pin | Type | DC level | Function |
|---|---|---|---|
| rfp, rfn | analog in | none: each pin sees only a 2.07 pF MIM cap to a gate | RF input from a 100 ohm differential source |
| lop, lon | analog in | none: each pin sees two 2.07 pF MIM caps to switch gates | LO input, 600 mVpp differential from 50 ohm a side |
| outp, outn | analog out | 0.93 V at tt; 1.12 V at ss_cold, 0.91 V at ss_hot, 0.73 V at ff_hot; with en low, vss (under 0.1 mV at every corner, off bench) | IF output, differential, into 1 pF each; with en low each is pulled to vss by a minimum NMOS |
| en | digital in, CMOS at vdd | high (vdd) = on, low (vss) = off | power-down; gates only, no DC path: 42.0 to 43.4 fF of switched charge over the corners (42.9 fF at tt, off bench, the drawn IP); tie to vdd to keep the mixer on |
| code0 to code6, code7 | digital in, CMOS at vdd | the trim code: magnitude LSB first, then the sign | from the logic's code[7:0]; each pin drives two minimum gates; tie to vss for code zero |
| vdd | supply | 1.71 to 1.89 V | 3.90 mA at tt with the LO off and code zero; with en low 0.046 uA at tt, 0.178 uA at ff_hot (off bench); with the logic's leakage on vddd, the IP draws 2.12 uA at most |
| vss | ground | 0 V | substrate and every return |

Inner nodes at tt (ss_cold, ss_hot, ff_hot): fold nodes 1.77 V (1.68, 1.68, 1.85), IF nodes
0.489 V (0.533, 0.474, 0.444), which is vref, vcm 1.389 V (1.396, 1.387, 1.387), vlo 0.669 V
(0.452, 0.615, 0.915), vcs 0.630 V (0.438, 0.627, 0.843).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 85 | C |
| RF frequency | 3.1 | | 5.0 | GHz |
| IF frequency | DC | | 264 | MHz |
| LO amplitude, from 50 ohm a side | 500 | 600 | | mVpp differential |
| RF source impedance | | 100 | | ohm differential |
| Load on each output | | 1 | | pF |

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high), ss_hot (ss,
1.71 V, 85 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low), with the kit's combined
models. Passives are the res and cap corners.

## Electrical characteristics

Unless a row names a recorded run, every figure comes from the run of signoff/jolmix.toml that
`make test` made in .ci/run on a clean clone of 67b9c72 (2026-12-26), on the drawn IP: jolmix_ip drawn by
layout/jolmix_ip.tcl with every block and the wiring between them, its capacitance extracted and
its parallel fingers joined into the schematic's devices (`make extracted`), with the chokes as
the coil's lumped model outside it. signoff's own table calls such a run "on the schematic"
because the chokes are. en's switched charge comes from the off bench of `signoff sim`
on the same IP, 2026-12-26. "extracted core" marks a recorded run made with the core alone drawn. Model figures come from the model bench in the same run, logic figures from the
ctrl and ctrl_flow benches. The trim code is zero in every row but the trim's own. RF and LO come from 50 ohm sources (LO 600
mVpp differential, RF 5 mV peak differential), each output drives 1 pF, and gain is the
differential IF at the outputs over the differential RF at the pins.

| Parameter | Conditions | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain | RF 4.000 GHz, IF 10 MHz (mix) | >= 5 dB at tt | 11.17 | 13.27 | 11.26 | 8.51 | extracted |
| Conversion gain | RF 5.000 GHz, IF 10 MHz (conv) | >= 5 dB | 9.80 | 11.92 | 9.51 | 7.15 | extracted |
| Conversion gain, ff_hot at 1.71 V | RF 5.000 GHz, IF 10 MHz (own row gain_5g_lv) | >= 5 dB | | | | 6.76 | extracted |
| Conversion gain, LO 500 mVpp, ff_hot at 1.71 V | RF 5.000 GHz, IF 10 MHz (own row gain_5g_lo500) | >= 5 dB | | | | 5.35 | extracted |
| Conversion gain, LO 500 mVpp | RF 5.000 GHz, IF 10 MHz (`signoff sim` conv at alo=0.125; ss_cold from `make crossings`; core alone drawn, before the trim DAC) | - | 8.69 | 10.98 | 8.47 | 5.84 (5.46 at 1.71 V) | extracted core (dB) |
| Gain change with the LO level | 500 and 800 mVpp against 600 mVpp, RF 5 GHz (`make losweep`, core alone drawn, before the trim DAC) | - | -1.20, +1.51 | | | -1.41, +1.88 at 1.71 V | extracted core (dB) |
| Gain variation | RF 3.1 to 5.0 GHz, IF 10 MHz (flat) | <= 2 dB at tt | 1.37 | 1.33 | 1.74 | 1.34 | extracted; ss_cold, ss_hot, ff_hot from `make curves` with the core alone drawn, before the trim DAC |
| Gain at IF 264 MHz less gain at IF 10 MHz | RF 5.000 GHz, LO 4.736 and 4.990 GHz (conv) | <= 3 dB | 0.92 | 1.44 | 2.04 | 0.50 | extracted |
| IIP3 | tones 4.000 and 4.010 GHz, LO 3.950 GHz, available power of the 100 ohm source | >= -10 dBm | -7.27 | -6.94 | -6.15 | -7.49 | model |
| IIP3, two-tone | the same, -35 and -30 dBm a tone (`make twotone`, core alone drawn, before the trim DAC) | - | -7.21 | -6.88 | not run | -7.42 | extracted core |
| Input 1 dB compression | RF 4 GHz, from the model's cubic | - | -16.8 | -16.5 | -15.5 | -16.9 | model (dBm) |
| Model against transistors | gain at RF 4.000 GHz, abs(model - transistor) (model_check) | <= 0.5 dB | 0.070 | 0.074 | 0.042 | 0.064 | model and extracted |
| IF bandwidth | -3 dB from IF 10 MHz, RF 4 GHz | - | 386 | 352 | 309 | 427 | model (MHz) |
| Offset sigma | LO 4.0 GHz, no RF, 30 mismatch samples, code zero (offset) | <= 5 mV at tt | 4.08 (2.96 on a second draw, before the bias's last change) | | | | extracted |
| Offset sigma | LO 3.1 and 5.0 GHz (own rows offset_lo31, offset_lo50) | <= 5 mV at tt | 4.64, 4.39 (3.41, 3.21 on that second draw) | | | | extracted |
| Offset sigma | from sizes and the kit's mismatch coefficients | - | 3.99 | 4.33 | 3.87 | 3.66 | model (mV) |
| Offset after the trim search | LO 3.1 / 4.0 / 5.0 GHz, 30 samples, noiseless comparator, N = 1 (trim, rows trim_sigma_*, trim_worst_*) | sigma <= 0.5 mV, every sample within 1 mV | sigma 0.16 / 0.22 / 0.24, worst 0.31 / 0.63 / 0.71 | | | | extracted, RTL in the loop (mV) |
| Offset after the trim search, sigma | LSB / sqrt(3) | - | 0.17 | 0.19 | 0.17 | 0.14 | model (mV) |
| CMFB phase margin | loop broken between vcs_o and vcs (cmfb) | >= 50 deg | 86.2 | 86.3 | 86.6 | 86.7 | extracted |
| CMFB phase margin, fast and cold | ff, 1.89 V, -20 C (cmfb_pm_fc) | >= 50 deg | | | | 85.8 | extracted |
| CMFB unity gain | | - | 6.1 | 5.7 | 4.6 | 5.8 (8.1 at -20 C) | extracted (MHz) |
| IF common mode less vref | operating point (own row cmfb_cm) | within 20 mV | -0.3 | -2.2 | 0.0 | 2.0 | extracted (mV) |
| Start-up time | 10 ns supply step, from 0 V (startup) | <= 1 us | 0.372 | 0.531 | 0.464 | 0.367 | extracted |
| Start-up on a 100 us ramp | supply current and IF common mode settled, from the ramp's start (`make ramp`) | - | 90.6 | 91.4 | 91.7 | 90.2 | extracted (us) |
| Supply current, en low | mean of 18 to 20 us after en falls, LO and RF at 0 (off, own row off_current) | <= 1 uA | 0.046 | 0.044 | 0.051 | 0.178 | extracted (uA) |
| Start-up from en | en rises from a settled off state, counted from its edge, the startup bench's test (wake, own row wake) | <= 1 us | 0.400 | 0.561 | 0.495 | 0.397 | extracted |
| Start-up from en, short power-down | en low 0.1 us from the running state, the same test (wake_short, own row wake_short); en low 10 ns to 4 us at ss_cold: 0.355 to 0.559 us (`make wakeoff`) | <= 1 us | 0.273 | 0.386 | 0.305 | 0.305 | extracted |
| Return after ten en cycles | IF common mode and supply current against the first operating point (`make toggle`) | - | -0.06 mV, -0.004% | -0.07 mV, -0.006% | -0.14 mV, -0.008% | -0.03 mV, -0.002% | extracted |
| Supply power | LO on, mean over 200 to 300 ns, code zero (mix) | <= 12 mW at tt | 7.01 | 6.09 | 5.88 | 8.30 | extracted |
| DSB noise figure | IF 10 MHz, estimate from .noise, the trim DAC at full code (noise) | <= 12 dB, stretch | 9.99 | 9.02 | 11.46 | 11.27 | model |
| LO-to-RF isolation | LO 5 GHz, differential (iso) | >= 40 dB, stretch | 101.3 | 101.8 | 100.1 | 101.0 | extracted |
| Trim DAC full scale | the smaller of codes +127 and -127 against code 0, LO on (dac_fs, row trim_fs) | >= 26 mV | 34.90 | 40.05 | 35.84 | 29.01 | extracted (mV) |
| Trim DAC LSB | codes +127 to -127 over 254, LO on (row trim_lsb) | <= 0.35 mV | 0.275 | 0.315 | 0.282 | 0.228 | extracted (mV) |
| Trim DAC LSB | I_unit R_IF A_buf | - | 0.286 | 0.330 | 0.294 | 0.237 | model (mV) |
| Trim DAC DNL | largest over every code, LO at rest, 30 samples (dac, rows trim_dnl, trim_monotonic) | <= 1 LSB, monotonic | 0.32 (smallest step 0.68) | | | | extracted (LSB) |
| Band hop | band 0 at +127 to band 1 at -127, band's edge to the IF DC within 1 mV, logic delay 2 ns (hop) | <= 9.5 ns | 5.65 | 6.23 | 6.62 | 5.22 | extracted, RTL in the loop |
| Trim after en rises | code +127, the DAC's output within 1 mV of its final value, counted from en's edge (a wake run with the DAC's first cut of 127 one-finger devices, whose gate line carries the same 127 fingers; core alone drawn) | - | 0.87 | | | | extracted core (us) |
| IIP2 | tones 4.000 and 4.020 GHz at -30 dBm each, LO 3.940 GHz, IM2 at 20 MHz, 8 samples (iip2, stretch row) | >= +30 dBm at 3 sigma, stretch | +26.1 at 3 sigma; samples +30.7 to +50.4 | | | | extracted (dBm) |
| IM2 slope | -35 against -30 dBm a tone, every sample | - | 1.93 to 2.13 | | | | extracted |
| Logic: searches within one LSB | 1000 seeded cases, offsets of 5 mV sigma, 0.6 mV rms of noise at dc_sign, N = 255 (ctrl) | >= 99% | 100% (99.6% at LSB 0.2 mV, 100% at 0.35 mV) | | | | logic |
| Logic: timing | setup at 100 MHz (ss_n40C_1v60), hold (ff_100C_1v95), band to code (ss_n40C_1v60) (ctrl_flow) | >= 0 ns, >= 0 ns, <= 2 ns | +0.218, +0.183, 1.782 | | | | logic, routed |
| Logic: leakage | power report with ff_100C_1v95 (ctrl_flow) | <= 2 uA | 1.937 | | | | logic, routed |
| Logic: cells, DRC and antenna violations | 513 cells (39 latches, 62 flops), 120 x 120 um die | 0 violations | 0, 0 | | | | logic, routed |
| IP off current | transistors with en low (off) plus the logic's leakage | within 2.5 uA | 2.12 at ff_hot | | | | extracted and logic (uA) |
| I_pair source V_SD | LO on (own row src_headroom) | >= 0.2 V | 0.376 | 0.328 | 0.379 | 0.454 | extracted |
| Tail's common source | LO on (own row tail_headroom) | >= 0.3 V | 0.408 | 0.363 | 0.378 | 0.468 | extracted |

Every row holds at every corner it names, except the stretch row IIP2: at 3 sigma it reads
+26.1 dBm against the +30 dBm aimed at, set by the switches' threshold mismatch (doc/design-notes.md,
IIP2), and stands on signoff/pending. The LO level moves the gain at tt by more than the 1 dB that
was aimed at, and the offset rows read over the 4 mV kept before the power-down step (their limit
is 5 mV); both stand on signoff/pending with their attempts (doc/design-notes.md, Margin at low LO
drive). The extracted IP numbers its devices anew, so the offset rows draw new samples whenever a
drawn block gains or loses a device (3.96, 4.51 and 4.26 mV with the core alone drawn; 4.12, 4.64
and 4.41 mV on the drawn IP before the bias's start-up change). The two-tone run was not made at ss_hot. The
crossings, the LO sweep and the two-tone runs in doc/records.md were run with the core alone
drawn, before the trim DAC was added, and say so; the ramp and the ten en cycles were run again on
the drawn IP with the bias's start-up leg as it now is.

Each drawn cell's own configuration ends SIGNOFF PASS, with zero DRC errors in KLayout and Magic,
LVS matched, and its row on the cell alone and extracted: jolmix_ip (the IP's gain at RF 4 GHz on
Magic's netlist finger by finger, 11.22, 13.30 and 8.57 dB at tt, ss_cold and ff_hot),
jolmix_core (core_cmfb_pm 86.2 to 86.7 deg at tt, ss_cold and ff_hot), jolmix_buf (the buffer's
gain at IF 10 MHz into 1 pF, -0.65, -0.53 and -0.80 dB; at least -0.915 dB, A_buf of 0.9),
jolmix_bias (vref within 2% of its final value after a supply step, 0.059, 0.380 and 0.124 us; at
most 0.5 us) and jolmix_trim (the DAC's full-scale current over I_pair, 10.97, 10.62 and 11.05%; at
least 9.6%, which is DR-16's 26 mV at the outputs). The planted faults are caught: the start-up leg
cut fails the startup row at every corner, the loads drawn at twice their length put the model's
IIP3 at -11.3 to -12.1 dBm, the pair sources' gate line vcs left without its off switch puts the
off current at 406 to 575 uA, a switch's drain strapped to the wrong IF node fails the core's LVS,
the top cell's wire from the channel's enb line into the buffer left out fails the IP's LVS, the
DAC's sign switches swapped put code +127 at -34.9 mV (trim_sign), and a search that keeps each bit
without reading dc_sign leaves no search of the ctrl bench within one LSB. The start-up leg, the
vcs off switch and the sign switches are cut in the netlist and in the drawn block alike.

### Model against transistors

| Corner | Gain at 4 GHz, model (dB) | Gain at 4 GHz, transistors (dB) | IIP3, model (dBm) | IIP3, two-tone before the trim DAC (dBm) |
|---|---|---|---|---|
| tt | 11.12 | 11.17 | -7.27 | -7.21 |
| ss_cold | 13.21 | 13.27 | -6.94 | -6.88 |
| ss_hot | 11.24 | 11.26 | -6.15 | not run |
| ff_hot | 8.47 | 8.51 | -7.49 | -7.42 |

With the trim DAC the model's IIP3 fell by 0.25 dB at ff_hot and 0.13 dB at ss_hot (tt and ss_cold
moved by 0.01 dB or less). Its cause was not isolated; at code zero the DAC's sign switch joins the
common node mag to ifp alone, an uneven load of the IF nodes that is one candidate.

The model's parts at tt: gm 6.40 mS, fold division +2.13 dB (the tank is still inductive in the
band, so C_f carries circulating current), k_sw 0.370 with a commutation of 0.587 against the
ideal 0.637, R_L 1290 ohm and C_IF 180 fF with the LO on, the followers -0.65 dB with a pole at
583 MHz. Its intercepts referred to the input at tt are +2.2 dBm for the transconductor, -6.8 dBm
for the quad and +14.8 dBm for the followers. The quad's starvation dominates, as the plan
expects. The offset terms at tt are 3.53 mV from the quad, 0.56 mV from the loads and 1.77 mV
from the buffer. The noise figure's parts at tt, as shares of F - 1 = 8.84: transconductor,
chokes and pair sources 5.65, switches 1.49, IF side 0.95, gate resistors 0.74 (3.19 before they
went from 20 to 92 kohm), the LO's 3rd and 5th harmonics 0.02.

## Typical curves

The plots are drawn by tools/plots.py (`python3 tools/plots.py`; `--only` draws some) from the run above and the
recorded runs (`make twotone`, `make curves`, `make ramp`, `make losweep`). The files are
generated and committed with their generator.

![Gain against RF at each corner: points of the extracted core (make curves, the core alone drawn), model lines of that run](gain_rf.png)

![Gain against IF at RF 5 GHz: points of the drawn IP at 10 and 264 MHz (conv), model lines](gain_if.png)

![Gain at RF 5 GHz against the LO level at tt, tt at 1.71 V and ff_hot at 1.71 V (make losweep), extracted core](gain_lo.png)

![Two-tone: tone and IM3 of the extracted core at -35 and -30 dBm a tone (make twotone), model lines through the low level's tone](twotone.png)

![Offset at LO 4 GHz, tt: 30 mismatch samples of the drawn IP, extracted, and the model's sigma](offset.png)

![Offset after the trim search at LO 3.1, 4.0 and 5.0 GHz, tt: 30 mismatch samples of the drawn IP, extracted, with the logic's RTL in the loop (trim rows of `make test`)](trim_residual.png)

![CMFB loop gain by Tian's method at each corner and fast-cold](cmfb_loop.png)

![Supply current of the drawn IP after a 10 ns step (startup, `signoff sim` of 2026-12-26) and during a 100 us ramp (make ramp)](startup.png)

![The drawn core, 140 x 238 um (layout/png.py from build/layout/jolmix_core.gds)](jolmix_core_layout.png)

## Operation

DC levels in this section come from `make op` and the headroom, loop and IF-node figures from
the signoff run and the model bench named above, all on the drawn IP. The reference current's
split and its spread over temperature and corners are schematic figures of the bias block from
its own runs while it was designed (doc/design-notes.md).

### Transconductor
An NMOS pair (nfet_01v8, W=16 um, L=0.15 um, 1 mA each, gm/ID 6.6) on a cascoded 2 mA tail takes
the RF through 2.07 pF MIM caps. 14.7 kohm res_high_po resistors bias the gates from vcm, which
puts the input's high-pass corner near 5 MHz. The pair is crossed (the device on rfp drains to
fn), so fp moves in phase with rfp. vcm is held between 1.387 and 1.396 V at the four corners,
which leaves the tail's common source at 0.36 V or more.

### Fold nodes and chokes
Each fold node is held at the supply by a 10 nH choke with 31.4 ohm in series (Q of 8 at
4 GHz). The chokes carry the transconductor's current and sit outside the drawn core. The node's
capacitance (the transconductor's drain, C_f's bottom plate and, through C_f, the pair) resonates
with the choke, and the pair's input resistance damps it, so the gain varies by 1.35 dB over
3.1 to 5.0 GHz at tt.

### Switching quad
Each fold node feeds one PMOS switch pair through C_f (2 x 0.60 pF MIM). Each pair has its own
PMOS current source (I_pair, 0.27 mA at tt) on its common source, so the switch current is set
apart from the transconductor's, and a switch's threshold error moves its switching instants,
not its pair's DC current. The switches (pfet_01v8, W=80 um, L=0.15 um) are never lvt, for
matching, and their area is capped by the fold node's capacitance budget. The LO reaches each gate
through 2.07 pF into about 100 fF of gate, and 92 kohm res_high_po resistors (three 30 um
segments in series a gate) bias the gates from vlo. vlo comes from a replica in the bias: the
supply, a 0.29 to 0.34 V drop across a res_high_po, and a diode-connected switch at the switches'
current density, so the pair sources keep their V_SD over the corners.

### IF load and common-mode feedback
Each IF node has a 1.79 kohm res_high_po load to vss (two parallel strings of two 5.73 um
segments). A differential-difference amplifier compares the IF common mode with vref and trims
the pair sources through vcs, so I_pair * R_L = vref at every corner. Its dominant pole is vcs,
with a 4.07 pF MIM cap returned to vdd, so the sources start off at power-up and a supply step
does not land on their V_SG. The inputs are lvt and degenerated by 20 kohm, which keeps the slew
current while the small-signal Gm falls to 70 uS. The loop's unity gain is 4.6 to 8.1 MHz over
the corners, with 84.9 to 85.9 degrees of phase margin. With the LO on, the switches' output
resistance (about 4.6 kohm a side at tt) lies in parallel with the load, so the IF node reads
1.29 kohm and 179 fF at tt (the model's gain_lo bench).

### Buffer
Each output is a pfet_01v8_lvt source follower (W=225 um, L=0.35 um, eight fingers) in its own
n-wells tied to its source, fed with 0.48 mA at tt by a pfet_01v8 source (W=280 um, L=0.5 um, ten
fingers) mirrored from vbp; the sources' 28 um fingers beside the vbp diode's 5 um lose 11% of the
ratio to the narrow-width effect, which their width makes up. The output sits at vref plus the
follower's V_SG, 0.73 to 1.12 V over the corners, and drives the baseband's 1 pF. Extracted, each
input takes 83 fF at tt (69 to 101 fF over the corners) and the followers' pole into 1 pF sits
near 540 MHz (model), under the 800 MHz of the plan's budget; the IF droop at 264 MHz is 2.04 dB
at ss_hot against its 3 dB limit.

### Bias
The reference current I_REF (9.7 uA at tt) is the sum of a PTAT part and a CTAT part, so that it
is flat over temperature within 0.1% from -20 to 85 C at tt:
- PTAT, 4.0 uA: a weak-inversion beta multiplier (1 : 4 over a 5.3 kohm res_high_po), whose
  current is n U_T ln(4) / R_S.
- CTAT, 5.8 uA: the V_GS of a weak-inversion nfet_01v8_lvt (XMC1, 0.49 V at tt, -0.57 mV/K)
  copied by a follower across an 85 kohm res_high_po.

The shares (41 : 59) make the current's product with a res_high_po rise at about +0.6e-3/K, the
resistor's own coefficient. I_REF then moves with 1/R of the resistor corner, partly offset by
the lvt V_GS: -10% at ss_cold and ss_hot, +16% at ff_hot. Every output mirrors I_REF and every
I*R is a ratio of res_high_po, so the vlo drop and the cascode step hold at every corner. The
CTAT cell's V_GS is also vref, the CMFB's reference: it is higher at slow and cold corners and
lower at fast and hot ones (0.44 to 0.53 V), so I_pair = vref / R_L moves less than 1/R_L would.

| Line | Set by | Level (tt) |
|---|---|---|
| vbp | its own PMOS diode at 2 uA/um, 20 uA | 0.68 V |
| vbt | NMOS diode at 10 uA/um, 20 uA | 0.83 V |
| vbc | a 10 uA/um NMOS diode under 10 uA x 29.8 kohm (0.29 V), so the tail's sink keeps 0.22 V or more | 1.12 V |
| vref | the CTAT cell's V_GS | 0.49 V |
| vlo | the supply less 20 uA x 15.9 kohm (15.7 kohm and the off switch XLOE's 0.2 kohm) and a switch replica's V_SG | 0.67 V |
| vcm | 0.72 of a pair replica's V_GS, 0.28 of the supply and a constant injection | 1.39 V |

A start-up leg injects a few uA into the beta multiplier while its gate line sx is high, and is
off (sx held at vss by an NMOS on ng) once the core runs. sx is set to vdd while en is low, and a
PMOS on vcm holds it up while vcm is low, so the leg acts from en's edge whatever a power-down of
any length left on vcm. A keeper holds the PMOS gate line at vdd against leakage while
the core is off, and 0.2 pF decoupling on each gate line keeps a supply step from starting the
core by itself, so the start-up leg is needed, and the planted fault that cuts it is caught.

### Power-down
en (high = on) drives a minimum inverter in the bias for enb. With en low, PMOS pull-ups (gate
en) hold pc, pcc, vbp and vcs at vdd, so the beta multiplier's PMOS line, the CTAT cell's and
the lvt mirrors' line, the buffer and CMFB sources and the pair sources are off. NMOS pull-downs
(gate enb) hold ng, vbt (the tail and the vlo replica's sink), the CTAT cell's node a (else its
follower stays half on from pcc's pull-up into the 85 kohm) and vlo at vss; a series PMOS cuts
the vlo replica's path from vdd, so vlo's pull-down draws nothing and the switches are on at wake,
as after a supply step. A PMOS (gate en) sets the start-up leg's gate line sx to vdd, and an NMOS
(gate en) in the leg's source keeps the set leg from joining pc's pull-up to ng's pull-down. In
the buffer a minimum NMOS pulls each output to vss. vbc, vref and vcm are not driven: vbc and
vref fall through their own loads, and vcm falls through its own network over microseconds to
0.4 to 0.5 V, where it keeps the keeper on. With en high the off switches are off: gain in mix and conv at tt and ff_hot moves by
1.3 mdB or less, vlo and vcs in the op bench by 0.25 mV or less at tt, ss_cold and ff_hot, and the
CMFB's margin at tt by under 0.1 degree (`signoff sim` before and after).

### Offset trim
A sign-magnitude current DAC (jolmix_trim) at the IF nodes cancels the IF DC offset, and a small
logic block (jolmix_ctrl, synthesised on sky130_fd_sc_hd) holds a code for each band and finds it.
The DAC's unit current is a copy of I_pair: a pfet_01v8 of the pair sources' length (W=4 um,
L=0.25 um) on vcs feeds a 4:1 NMOS mirror into a diode of 47 unit fingers, so one finger carries
I_pair / 1125 (0.24 uA at tt). Because I_pair = vref / R_L, the code's voltage at the outputs,
I_unit R_IF A_buf, follows vref as the offset's main term does, and a trim holds over temperature.
Each unit finger is a pfet_01v8 of W=1 um and L=8 um (1.7% current sigma); bit k has 2^k fingers,
two to a device. A set bit steers its current into a common node mag, a clear bit into vss, and
mag goes into ifp for code7 = 0 (outp - outn rises) or into ifn for code7 = 1. At code zero no
current reaches the IF nodes, and the DAC adds its sign switches' junctions and about 2 fF of its
own wiring to each (extracted). With en low, vcs is at vdd and the DAC is off.

The code reaches the DAC from four static registers through a combinational mux on band[1:0], so a
band hop needs no clock edge: a full-scale sign flip settles within 1 mV in 5.6 ns from band's
edge at tt, 2 ns of it the logic's delay. On cal, the search engine finds the code of the band
selected then: the sign first (the majority of dc_sign at code zero), then the magnitude bits from
the MSB, each kept while dc_sign still shows the offset's sign. Each decision waits W clocks after
the code changes and takes N samples of dc_sign, 2^s at the trial code and 2^s - 1 one LSB under
it, so that the majority decides half an LSB under the trial and noise near the last thresholds
does not push the residual over one LSB. A search takes 8 decisions: 2205 clocks (33.4 us at
66 MHz) at the defaults N = 255 and W = 8, 34 clocks with N = 1 and W = 1. While band differs
from the band under search, the search pauses and writes nothing; when band returns, the current
decision starts again. Serial writes are dropped while busy.

The serial port is sampled in the clk domain (sclk at most clk / 4). A frame is sen high and 12
rising edges of sclk, MSB first: a read bit (1 reads), three address bits and eight data bits. A
write takes effect after the 12th edge; on a read, sdo gives data bit 7 after the 4th edge and the
next bit after each later edge, for the host to sample on sclk's rising edge.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 to 3 | code of band 0 to 3 (3432, 3960, 4488 MHz; any other LO) | 7: sign, 6:0 magnitude | 0x00 |
| 4 | control | 7: en; 6:4: s, N = 2^(s+1) - 1 samples; 3: reads 0; 2:0: w, W = 2^w clocks | 0xF3 (en on, N = 255, W = 8) |
| 5 | status, read only | 1: done; 0: busy | 0x00 |
| 6, 7 | none | read 0 | |

| Logic pin | Direction | Function |
|---|---|---|
| clk | in | up to 66 MHz (timing closed at 100 MHz) |
| rst_n | in | asynchronous reset, low: codes zero, en high, idle |
| sclk, sen, sdi, sdo | in, in, in, out | serial port |
| band[1:0] | in | selects the code that drives code[7:0] |
| cal | in | a rising edge starts a search of the selected band |
| dc_sign | in | the sign of outp - outn after the baseband's gain (1: outp higher) |
| code[7:0] | out | to the mixer's code7 to code0 |
| en | out | to the mixer's en |
| busy, done | out | search status |
| vddd, vssd | supply | the logic's own supply, at vdd's level; it stays on with en low and holds the codes |

## Model

model/jolmix_model.py computes the mixer's figures from the equations below. Its parameters come
from block benches that it writes and runs at the corner that signoff gives it, on the extracted
core, buffer, bias and trim DAC and the chokes' model; the buffer's and the DAC's device
probes read copies of their schematics held at the mixer's own operating point, since an
extracted cell numbers its devices anew (`python3 model/jolmix_model.py` is the bench model,
`python3 model/jolmix_model.py check` the bench model_check). Nothing is cached, and no bench
reads another's results. Every current below is differential (i_p - i_n).

### Conversion gain

    G(f_RF, f_IF) = |gm(f_RF)| * k_fold(f_RF) * k_sw(f_RF) * |Z_IF(f_IF)| * |A_buf(f_IF)|

| Factor | Definition | Bench |
|---|---|---|
| gm | short-circuit current into fp/fn over the pin voltage v(rfp) - v(rfn) | gain_gm: fold nodes held at their DC level, AC 3.1 to 5.0 GHz |
| k_fold | share of the transconductor's current through C_f: abs(Y_b / (Y_tank + Y_b)), Y_b = C_f in series with the pair's LO-on admittance Y_pair = G_on + j w C_on | gain_fold: current into fp/fn, LO off, AC over the band (Y_tank); gain_lo: LO-on transient at 4 GHz (Y_pair); gain_cf: the two MIM units (C_f) |
| k_sw | k_comm * abs(G_on / (G_on + j w C_on)): the switches' conductive share times their commutation | gain_lo: IF current over the current through C_f at 4 GHz |
| Z_IF | 1 / (1/R_L + j w C_IF + Y_buf), R_L and C_IF of the IF node with the LO on | gain_lo: test tones of 40 to 500 MHz into ifp/ifn |
| A_buf | a0 / (1 + j f / f_p), the followers into 1 pF | gain_buf: jolmix_buf and the bias alone, inputs at the IF level |

With an ideal switch k_sw = 2/pi, Z_IF = R_L and the product is the plan's
(2/pi) gm R_L k_fold A_buf. bw_mhz is the IF at which G(4 GHz, f_IF) falls 3 dB under its value at
10 MHz. model_check prints err_db = abs(G_model - G_transistor) at RF 4.000 GHz and IF 10 MHz,
where G_transistor is its own run of the whole mixer (as the mix bench), and the signed error.

### Compression and IIP3
Each stage is a cubic y = a1 x + a3 x^3 with r = a3 / a1 at its own input. Two tones of
amplitude A give IM3 = (3/4) a3 A^3, so a stage's intercept is A_IP3 = sqrt(4 / (3 abs(r))).
The stages cascade to the input as

    r = r_gm + r_quad * g1^2 + r_buf * (g1 * k1)^2

with g1 the transconductance (A/V) and k1 the IF transimpedance (V/A). All three terms are
compressive at every corner, so they add in phase. IIP3 is then A_IP3 referred to the source's EMF
through the input's transfer h_in, in the available power of the 100 ohm differential source,
P = V_emf^2 / (8 * 100 ohm). P1dB solves abs(1 + (3/4) r A^2) = 10^(-1/20) on the same cubic, 9.6 dB
under IIP3. A pair that starves clips harder than a cubic, so the true P1dB is lower.

| Term | Bench |
|---|---|
| r_gm | lin_gm: a 200 MHz sine of 50 and 100 mV on the pins, fundamental and third harmonic of the fold-node current (fold nodes held) |
| r_quad | lin_quad: LO 3.950 GHz, two current tones at 4.000 and 4.010 GHz into fp/fn at 50 and 100 uA, IF tones and IM3 at 40 and 70 MHz |
| r_buf | lin_buf: the followers alone, two tones at 50 and 60 MHz about vref, 100 and 200 mV |
| h_in | lin_input: AC at 4 GHz from the 50 ohm sources |

Every fit requires an IM3 (or third-harmonic) slope of 3 +- 0.3 between its two levels. The
quad's term is the starvation and current division of the pairs: a pair starves when gm v / 2
reaches I_pair, at v_starve = 2 I_pair / gm (85 mV at tt), and its cubic intercept lies about
5 times above that.

### Offset

    sigma_vos^2 = A_buf^2 (vos_quad^2 + vos_load^2) + vos_buf^2

| Term | Equation |
|---|---|
| quad, per pair | (2/pi) V_ref dVt_pair / A_LO, dVt_pair = sqrt(2) A_vt / sqrt(W L), summed over both pairs |
| loads | V_ref sqrt(2) sigma_side, each segment's sigma from the body (2.06 %/sqrt(W L)) and head (6.3 %/sqrt(W)) terms weighted by their resistance, four segments a side |
| buffer | sqrt(2) [A_buf sigma_Vt,follower, gm_source sigma_Vt,source / (gm_f + gds_f + gds_s)] in power |

After a noiseless search the residual lies within one LSB of zero, with the offset's sign,
spread evenly, so its sigma is the LSB over sqrt(3):

    LSB = I_unit R_IF A_buf,    sigma_trim = LSB / sqrt(3)

with I_unit the unit gate diode's current over its 47 fingers (the LO-on run), R_IF the IF node's
resistance with the LO on (gain_lo) and A_buf the followers' DC gain.

The sizes are read from the circuit files and the mismatch coefficients from the kit's
models_global.spice at run time (pfet_01v8 5.86 mV um, pfet_01v8_lvt 10.9 mV um). A_LO, V_ref,
gm and gds come from an LO-on run of the whole mixer (offset_op). The model takes the switches as
hard (slope (2/pi) / A_LO), which reads high against soft steering, and leaves out the LO-rate
square wave on sa that the fold node rectifies, beta mismatch and gradients.

### Noise figure

    F_dsb = 1 + F_rf + F_harmonics + F_switch + F_gate + F_lo + F_if

each part being its added noise at the IF over 2 G^2 4 k T0 R_s, R_s = 100 ohm differential, G the
IF output over the source's EMF, both sidebands carrying the source's noise (so a noiseless mixer
reads 0 dB).

| Part | How it is found |
|---|---|
| F_rf | the transconductor, chokes and pair sources at sa/sb over the source's own noise there, .noise at 4 GHz with the LO off (noise_balance) |
| F_harmonics | the same at 3 and 5 times the LO, weighted by the steering's Fourier coefficients (c_k / c_1)^2 |
| F_switch, F_lo | the switches' channel noise and the LO source's, averaged over 24 static LO phases (white noise: the mean of the static-phase densities) |
| F_gate | the 92 kohm gate resistors, slow behind R_g C_lo: the phase average of their transfer, squared |
| F_if | the loads, the CMFB and the followers, .noise at 10 MHz, with the IF node's LO-on transimpedance |

The phase bench (noise_phase) is built from the switch devices' own instance lines in the quad's
schematic, because the switch gates are AC-coupled inside the extracted core and no static phase
can be set through its ports. Each gate is held through its 92 kohm at vlo +- (A_LO / 2) cos(theta),
with the pair sources at the mixer's vcs. ngspice has no periodic noise analysis, so the figure
is an estimate, not a bound: it leaves out the time variation of the impedance at sa and the
switches' flicker noise.

## Layout

![The drawn IP jolmix_ip, 262 x 437 um (layout/png.py from build/layout/jolmix_ip.gds): the core in the middle, the buffer and the trim DAC above it, the bias on its right beside the supply straps](jolmix_ip_layout.png)

jolmix_ip, the IP's top cell, is drawn by layout/jolmix_ip.tcl. It places the core, the trim DAC,
the buffer and the bias, each drawn by its own script (layout/jolmix_core.tcl with
jolmix_gm.tcl, jolmix_quad.tcl and jolmix_load.tcl; jolmix_trim.tcl; jolmix_buf.tcl;
jolmix_bias.tcl) from the kit's device generators, all with the drawing helpers of
layout/draw.tcl, and wires them with straight metal. `make layout` writes build/layout/CELL.gds
for each cell; no GDS is committed. The IP is 262 x 437 um (114,500 um2); the chokes are not in it.

| Pin | Layer | Where (um from the lower-left corner) |
|---|---|---|
| rfp, rfn | metal3 | bottom edge, x = 61.5 and 114.5, straight under the transconductor's input caps |
| lop, lon | metal4 | bottom edge, x = 11 and 165 |
| fp, fn | metal3 | on the core's tank straps at (83.9, 67) and (92.1, 67): the chokes join there from above (taken to the edge they would add about 5 fF a side) |
| outp, outn | metal4 | top edge, x = 11 and 165 |
| code0 to code7 | metal3 | left edge, y = 362.19 to 367.79, 0.8 um apart |
| en | metal2 | right edge, y = 96.26 |
| vdd, vss | metal4 | two 4 um straps up the right side, x = 252.91 and 258.91, pins at their top ends |

Floorplan. The core (140 x 238 um) sits on the IP's axis (x = 88) with its transconductor at the
bottom. The LO pins leave the core's sides and run down columns 7 um out on both sides. The IF
nodes leave the core's sides into columns 3 um out on both sides and run up to the buffer (50 x
78 um) and the trim DAC (140 x 88 um) above the core, both on the axis; the outputs climb columns
7 um out to the top edge. The bias (63 x 160 um) stands right of the core. Its lines run in
columns 11 to 25 um right of the core: vcs straight across at the core's vcs pin and up to the
DAC; vlo, vref, vbp, enb and vcs into a channel above the core, each line of which crosses both IF
columns alike; vcm, vbt and vbc into a channel below the core, over the vss bus, across both LO
columns. vss is a 4 um metal1 bus along the bottom edge into the core's bottom bus and the vss
strap; the buffer, bias and core take 1 or 2 um taps from the straps, the DAC 0.8 um (it draws
0.1 mA).

Matching. Core: the transconductor pair interdigitated with dummies; the switch row
common-centroid (A1 B2 A2 B1 B1 A2 B2 A1, the pair sources at its ends) with C_f under it; the
loads common-centroid with dummies; the DDA pairs common-centroid. Buffer: the current sources
(ten 28 um fingers each) and the followers (eight 28.1 um fingers each) each in two halves A B B
A with dummies, every follower half in its own n-well tied to its output. Bias: the beta
multiplier's pair as units D B B A B B D (A = XMN1, B = XMN2), its PMOS mirror D A B B A D, the
copies of pcc side by side in one lvt well. Trim DAC: a 4 x 22 array of unit devices (two 1 x 8
um fingers), each bit's devices and the diode's spread in mirrored pairs through the array's
centre, in a ring of dummies; the sign switches at the two ends of the switch row, beside ifp
and ifn.

Extraction (capacitance only, `signoff run signoff/jolmix_ip.toml`): each IF node carries 108 fF
of wiring (ifp 108.2, ifn 108.4 fF; 62 fF of it in the core), each fold node 61 fF, each RF pin
117 fF, each LO pin 239 fF, outp 189.5 and outn 178.9 fF (the buffer's join on outp is longer:
about 1% of the 1 pF load). Against the IP with only the core drawn, the gain at 5 GHz falls by
0.08 to 0.11 dB and the gain at IF 264 MHz under that at 10 MHz grows by 0.24 to 0.53 dB
(`signoff run signoff/jolmix.toml`).

## Testbenches

Each bench is a plain ngspice deck in benches/ (or a command) that signoff runs at each corner;
measure.py turns a deck's waveforms into figures.

| Bench | Prints | Runs |
|---|---|---|
| mix | gain_db, p_mw, v_tail, v_sd_src | RF 4.000 GHz, LO 3.990 GHz, 300 ns; DFTs over 200 to 300 ns |
| conv | gain_db, gain_if264_db, if_dev_db | RF 5.000 GHz with LO 4.990 and 4.736 GHz |
| flat | gain at each RF, var_db | RF 3.1, 3.5, 4.0, 4.5, 5.0 GHz, IF 10 MHz |
| offset | vos_mv | LO on, RF sources at 0 V, one mismatch sample a run; mean over 60 to 100 ns |
| cmfb | pm_deg, ugb_mhz, vcs, cm_err_mv | Tian's method between vcs_o and vcs, LO and RF at 0 |
| startup | t_start_us, i_final_ma, v_sx_mv | 10 ns supply step from 0 V, LO and RF at 0; v_sx_mv is the start-up leg's gate, near vss once the core runs |
| off | i_off_ua, v_out_mv, c_en_ff | en falls at 50 ns from the on state, LO and RF at 0; means over 18 to 20 us (gear) |
| wake | t_start_us, i_final_ma, t_cm_us | en rises at 500 ns from the off state, LO and RF at 0; startup's test from the edge (--t0) |
| wake_short | t_start_us, i_final_ma, t_cm_us, t_rise | from the operating point en falls at 300 ns and rises toff later (0.1 us; `--at toff=...` for others), LO and RF at 0; startup's test from t_rise, en's rising edge at half the supply |
| toggle | d_cm_mv, d_i_pct | recorded (`make toggle`): en 1 us off, 2 us on, ten times, LO and RF at 0; the first 0.5 us (from the operating point) against 1.5 to 2 us after the last wake |
| iso | lo_rf_db | LO 5 GHz, RF sources at 0 V |
| noise | nf_dsb_db and its parts | command: model/noise.py |
| model | iip3_dbm, p1db_dbm, gain_4g_db, bw_mhz, vos_sigma_mv, nf_dsb_db and every part | command: model/jolmix_model.py |
| model_check | err_db, err_signed_db | command: model/jolmix_model.py check |
| twotone | iip3_dbm, im3_slope | recorded (`make twotone CORNER=...`): tones at 4.000 and 4.010 GHz, LO 3.950 GHz, IM3 at 40 and 70 MHz |
| ramp | t_start_us, i_final_ma, v_sx_mv | recorded (`make ramp`): 100 us supply ramp |
| conv over LO levels | gain_db | recorded (`make losweep`): the conv bench at 300 to 900 mVpp, at tt and at ff_hot 1.71 V |
| op | DC levels | recorded (`make op`) |
| pairs | each pair's DC current | recorded (`make pairs`), schematic, 30 samples |
| dac | dnl_lsb, step_min_lsb, lsb_mv | the DAC's transfer from operating points of the whole mixer, LO at rest, at the 27 carry codes 2^j - 1 and 2^j of both signs (every step of a binary DAC is one of its carries); 30 samples at tt |
| dac_fs | fs_pos_mv, fs_neg_mv, fs_min_mv, lsb_mv, fs_pos_signed_mv | LO on, no RF: codes 0, +127 and -127, each a 100 ns run, mean over 60 to 100 ns |
| trim | vres_mv, code, t_search_ns | the logic's RTL in the loop through d_cosim (Icarus) at 100 MHz, N = 1, W = 1, a noiseless comparator after a 1 ns low-pass on the outputs as dc_sign, LO on, no RF; the residual over the last 10 ns in whole LO periods once done; leaves noise out (the ctrl bench covers it) |
| hop | t_settle_ns, step_mv | band 0 at +127 and band 1 at -127 through the logic's mux in d_cosim, the logic's 2 ns as its output delay, code pins from 1 kohm with 0.2 ns edges; band's edge to the last time the mean over one LO period is more than 1 mV from its final value |
| iip2 | im2_uv, iip2_dbm, im2_slope, gain_db, and each at the lower level | tones 4.000 and 4.020 GHz at -35 and -30 dBm each, LO 3.940 GHz, IF tones at 60 and 80 MHz, IM2 at 20 MHz, a DFT over 75 to 125 ns; the IM2 taken along the tones' difference phase at the source and referred to the EMF through the tones' own gain |
| ctrl | residual_pass_pct (and at LSB 0.2 and 0.35 mV), register_failures, hop_failures, reset_failures, x_outputs, search_clocks | command: the RTL under Icarus against a behavioural mixer (seeded offsets of 5 mV sigma, 0.6 mV rms of seeded noise at each dc_sign sample, 10 ns of settling), 1000 cases |
| ctrl_flow | setup_slack_ns, hold_slack_ns, band_code_ns, drc_violations, antenna_violations, cell_count, leakage_ua, netlist_* | command: flow/flow.sh, the OpenROAD flow on sky130_fd_sc_hd and the routed netlist through the ctrl bench's tests |
| trim_records | the 4.0 GHz code's residual at LO 3.1 and 5.0 GHz and at 85 C | recorded (`make trimrecords`): command, seeds 1 to 30 with mismatch at tt |
| iip2_sens | each group's IM2 sensitivity and share of its sigma | recorded (`make iip2sens`): command, schematic without mismatch, one imbalance at a time |
| buf | gain_db, droop_db, cin_ff, v_out, v_if | signoff/jolmix_buf.toml: the buffer alone (extracted) with the bias as schematic, inputs at vref, 1 pF a side; AC at 10 and 264 MHz |
| bias | t_vref_us, i_bias_ua | signoff/jolmix_bias.toml: the bias alone (extracted) from a 10 ns supply step, each line loaded as the mixer loads it; the last time vref is outside 2% of its final value |
| trim_cell | fs_pct and the currents | signoff/jolmix_trim.toml: the DAC alone (extracted), ifp and ifn held at 0.4 V, vcs from a pair-source copy carrying I_pair at its V_SD; the smaller full scale of codes +127 and -127 over I_pair |

The startup bench prints t_start_us only once the supply current is within 5% of its final value
and the IF common mode within 20 mV of vref, and only when the final current lies within 25% of
3.9 mA. The cmfb bench prints pm_deg only while the IF common mode is within 20 mV of vref.
