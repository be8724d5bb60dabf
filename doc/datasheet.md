# jolmix: folded double-balanced down-conversion mixer

jolmix converts RF of 3.1 to 5.0 GHz to a zero IF for the direct-conversion receiver of an
MB-OFDM UWB radio. It is built on SKY130 (sky130_fd_pr devices) and runs from 1.71 to 1.89 V
at -20 to 85 C. An NMOS transconductor drives two fold nodes held at the supply by 10 nH chokes.
From each fold node a MIM cap takes the RF current into one pair of a PMOS LO switching quad, and
each pair has its own small PMOS current source, so the switch current (0.27 mA a pair at tt) is
set apart from the transconductor's 2 mA. Resistive IF loads with a differential-difference
common-mode feedback trim those sources, lvt source followers drive the baseband's 1 pF inputs,
and a temperature-flat bias with start-up feeds every block. The core (transconductor, quad and
IF load with its CMFB) is drawn and signed off as an extracted layout. The chokes are lumped coil
models outside it, and the buffer and bias are schematic. A sign-magnitude current DAC at the IF
nodes trims the IF DC offset, and a small logic block (jolmix_ctrl, through the OpenROAD flow on
sky130_fd_sc_hd) holds a code for each band, finds it from the sign of the outputs, and switches
it with the band in no clock edge. The DAC is schematic; the logic is a separate macro with its own
supply.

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

The subcircuit is `jolmix rfp rfn lop lon outp outn en code0 code1 code2 code3 code4 code5 code6
code7 vdd vss` (ip/jolmix.spice). DC levels come from `make op` (the op bench, 2026-12-25, extracted
core, LO and RF sources at 0 V, code zero). The logic's pins are in the section Offset trim.

| Pin | Type | DC level | Function |
|---|---|---|---|
| rfp, rfn | analog in | none: each pin sees only a 2.07 pF MIM cap to a gate | RF input from a 100 ohm differential source |
| lop, lon | analog in | none: each pin sees two 2.07 pF MIM caps to switch gates | LO input, 600 mVpp differential from 50 ohm a side |
| outp, outn | analog out | 0.93 V at tt; 1.13 V at ss_cold, 0.91 V at ss_hot, 0.73 V at ff_hot; with en low, vss (under 0.1 mV at every corner, off bench) | IF output, differential, into 1 pF each; with en low each is pulled to vss by a minimum NMOS |
| en | digital in, CMOS at vdd | high (vdd) = on, low (vss) = off | power-down; gates only, no DC path: 5.5 to 6.6 fF of switched charge over the corners (6.0 fF at tt, off bench); tie to vdd to keep the mixer on |
| code0 to code6, code7 | digital in, CMOS at vdd | the trim code: magnitude LSB first, then the sign | from the logic's code[7:0]; each pin drives two minimum gates; tie to vss for code zero |
| vdd | supply | 1.71 to 1.89 V | 3.91 mA at tt with the LO off and code zero; with en low 0.039 uA at tt, 0.172 uA at ff_hot (off bench); with the logic's leakage on vddd, the IP draws 2.11 uA at most |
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

Unless a row names a recorded run, every figure comes from `signoff run signoff/jolmix.toml` of
2026-12-25 in .ci/run on a clean clone (the run that `make test` makes), on the extracted core:
jolmix_core drawn by layout/jolmix_core.tcl with its capacitance extracted, the chokes, buffer,
bias and trim DAC as schematic. signoff's own table calls such a run "on the schematic" because
those blocks are. Model figures come from the model bench in the same run, logic figures from the
ctrl and ctrl_flow benches. The trim code is zero in every row but the trim's own. RF and LO come from 50 ohm sources (LO 600
mVpp differential, RF 5 mV peak differential), each output drives 1 pF, and gain is the
differential IF at the outputs over the differential RF at the pins.

| Parameter | Conditions | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain | RF 4.000 GHz, IF 10 MHz (mix) | >= 5 dB at tt | 11.24 | 13.33 | 11.34 | 8.59 | extracted |
| Conversion gain | RF 5.000 GHz, IF 10 MHz (conv) | >= 5 dB | 9.90 | 12.00 | 9.60 | 7.26 | extracted |
| Conversion gain, ff_hot at 1.71 V | RF 5.000 GHz, IF 10 MHz (own row gain_5g_lv) | >= 5 dB | | | | 6.87 | extracted |
| Conversion gain, LO 500 mVpp, ff_hot at 1.71 V | RF 5.000 GHz, IF 10 MHz (own row gain_5g_lo500) | >= 5 dB | | | | 5.46 | extracted |
| Conversion gain, LO 500 mVpp | RF 5.000 GHz, IF 10 MHz (`signoff sim` conv at alo=0.125; ss_cold from `make crossings`; before the trim DAC) | - | 8.69 | 10.98 | 8.47 | 5.84 (5.46 at 1.71 V) | extracted (dB) |
| Gain change with the LO level | 500 and 800 mVpp against 600 mVpp, RF 5 GHz (`make losweep`, before the trim DAC) | - | -1.20, +1.51 | | | -1.41, +1.88 at 1.71 V | extracted (dB) |
| Gain variation | RF 3.1 to 5.0 GHz, IF 10 MHz (flat) | <= 2 dB at tt | 1.35 | 1.33 | 1.74 | 1.34 | extracted; ss_cold, ss_hot, ff_hot from `make curves`, before the trim DAC |
| Gain at IF 264 MHz less gain at IF 10 MHz | RF 5.000 GHz, LO 4.736 and 4.990 GHz (conv) | <= 3 dB | 0.60 | 1.04 | 1.51 | 0.26 | extracted |
| IIP3 | tones 4.000 and 4.010 GHz, LO 3.950 GHz, available power of the 100 ohm source | >= -10 dBm | -7.30 | -6.96 | -6.33 | -7.58 | model |
| IIP3, two-tone | the same, -35 and -30 dBm a tone (`make twotone`, before the trim DAC) | - | -7.21 | -6.88 | not run | -7.42 | extracted |
| Input 1 dB compression | RF 4 GHz, from the model's cubic | - | -16.8 | -16.5 | -15.5 | -16.8 | model (dBm) |
| Model against transistors | gain at RF 4.000 GHz, abs(model - transistor) (model_check) | <= 0.5 dB | 0.071 | 0.074 | 0.044 | 0.065 | model and extracted |
| IF bandwidth | -3 dB from IF 10 MHz, RF 4 GHz | - | 409 | 373 | 326 | 452 | model (MHz) |
| Offset sigma | LO 4.0 GHz, no RF, 30 mismatch samples, code zero (offset) | <= 5 mV at tt | 3.96 (3.74 on a second draw) | | | | extracted |
| Offset sigma | LO 3.1 and 5.0 GHz (own rows offset_lo31, offset_lo50) | <= 5 mV at tt | 4.51, 4.26 (4.29, 4.04 on a second draw) | | | | extracted |
| Offset sigma | from sizes and the kit's mismatch coefficients | - | 3.99 | 4.33 | 3.87 | 3.65 | model (mV) |
| Offset after the trim search | LO 3.1 / 4.0 / 5.0 GHz, 30 samples, noiseless comparator, N = 1 (trim, rows trim_sigma_*, trim_worst_*) | sigma <= 0.5 mV, every sample within 1 mV | sigma 0.15 / 0.17 / 0.16, worst 0.29 / 0.26 / 0.28 | | | | extracted, RTL in the loop (mV) |
| Offset after the trim search, sigma | LSB / sqrt(3) | - | 0.17 | 0.19 | 0.17 | 0.14 | model (mV) |
| CMFB phase margin | loop broken between vcs_o and vcs (cmfb) | >= 50 deg | 86.2 | 86.2 | 86.5 | 86.6 | extracted |
| CMFB phase margin, fast and cold | ff, 1.89 V, -20 C (cmfb_pm_fc) | >= 50 deg | | | | 85.7 | extracted |
| CMFB unity gain | | - | 6.1 | 5.7 | 4.6 | 5.8 (8.1 at -20 C) | extracted (MHz) |
| IF common mode less vref | operating point (own row cmfb_cm) | within 20 mV | -0.3 | -2.2 | 0.0 | 2.1 | extracted (mV) |
| Start-up time | 10 ns supply step, from 0 V (startup) | <= 1 us | 0.363 | 0.471 | 0.450 | 0.367 | extracted |
| Start-up on a 100 us ramp | supply current and IF common mode settled, from the ramp's start (`make ramp`, before the trim DAC) | - | 90.7 | 91.5 | 91.7 | 90.3 | extracted (us) |
| Supply current, en low | mean of 18 to 20 us after en falls, LO and RF at 0 (off, own row off_current) | <= 1 uA | 0.039 | 0.037 | 0.042 | 0.172 | extracted (uA) |
| Start-up from en | en rises from a settled off state, counted from its edge, the startup bench's test (wake, own row wake) | <= 1 us | 0.373 | 0.463 | 0.463 | 0.384 | extracted |
| Return after ten en cycles | IF common mode and supply current against the first operating point (`make toggle`, before the trim DAC) | - | -0.06 mV, 0.002% | 0.03 mV, -0.001% | -0.13 mV, 0.005% | -0.03 mV, 0.001% | extracted |
| Supply power | LO on, mean over 200 to 300 ns, code zero (mix) | <= 12 mW at tt | 7.03 | 6.10 | 5.86 | 8.33 | extracted |
| DSB noise figure | IF 10 MHz, estimate from .noise, the trim DAC at full code (noise) | <= 12 dB, stretch | 9.97 | 9.01 | 11.45 | 11.22 | model |
| LO-to-RF isolation | LO 5 GHz, differential (iso) | >= 40 dB, stretch | 101.2 | 101.7 | 99.9 | 100.8 | extracted |
| Trim DAC full scale | the smaller of codes +127 and -127 against code 0, LO on (dac_fs, row trim_fs) | >= 26 mV | 34.97 | 39.89 | 35.73 | 29.19 | extracted (mV) |
| Trim DAC LSB | codes +127 to -127 over 254, LO on (row trim_lsb) | <= 0.35 mV | 0.275 | 0.314 | 0.281 | 0.230 | extracted (mV) |
| Trim DAC LSB | I_unit R_IF A_buf | - | 0.287 | 0.332 | 0.295 | 0.237 | model (mV) |
| Trim DAC DNL | largest over every code, LO at rest, 30 samples (dac, rows trim_dnl, trim_monotonic) | <= 1 LSB, monotonic | 0.46 (smallest step 0.54) | | | | extracted (LSB) |
| Band hop | band 0 at +127 to band 1 at -127, band's edge to the IF DC within 1 mV, logic delay 2 ns (hop) | <= 9.5 ns | 4.82 | 5.11 | 5.45 | 4.54 | extracted, RTL in the loop |
| Trim after en rises | code +127, the DAC's output within 1 mV of its final value, counted from en's edge (a wake run with the DAC's first cut of 127 one-finger devices, whose gate line carries the same 127 fingers) | - | 0.87 | | | | extracted (us) |
| IIP2 | tones 4.000 and 4.020 GHz at -30 dBm each, LO 3.940 GHz, IM2 at 20 MHz, 8 samples (iip2, stretch row) | >= +30 dBm at 3 sigma, stretch | +22.6 at 3 sigma; samples +25.7 to +44.1 | | | | extracted (dBm) |
| IM2 slope | -35 against -30 dBm a tone, every sample | - | 1.89 to 2.07 | | | | extracted |
| Logic: searches within one LSB | 1000 seeded cases, offsets of 5 mV sigma, 0.6 mV rms of noise at dc_sign, N = 255 (ctrl) | >= 99% | 100% (99.6% at LSB 0.2 mV, 100% at 0.35 mV) | | | | logic |
| Logic: timing | setup at 100 MHz (ss_n40C_1v60), hold (ff_100C_1v95), band to code (ss_n40C_1v60) (ctrl_flow) | >= 0 ns, >= 0 ns, <= 2 ns | +0.218, +0.183, 1.782 | | | | logic, routed |
| Logic: leakage | power report with ff_100C_1v95 (ctrl_flow) | <= 2 uA | 1.937 | | | | logic, routed |
| Logic: cells, DRC and antenna violations | 513 cells (39 latches, 62 flops), 120 x 120 um die | 0 violations | 0, 0 | | | | logic, routed |
| IP off current | transistors with en low (off) plus the logic's leakage | within 2.5 uA | 2.11 at ff_hot | | | | extracted and logic (uA) |
| I_pair source V_SD | LO on (own row src_headroom) | >= 0.2 V | 0.377 | 0.328 | 0.378 | 0.455 | extracted |
| Tail's common source | LO on (own row tail_headroom) | >= 0.3 V | 0.408 | 0.361 | 0.377 | 0.469 | extracted |

Every row holds at every corner it names, except the stretch row IIP2: at 3 sigma it reads
+22.6 dBm against the +30 dBm aimed at, set by the switches' threshold mismatch (doc/design-notes.md,
IIP2), and stands on signoff/pending. The LO level moves the gain at tt by more than the 1 dB that
was aimed at, and the offset rows at LO 3.1 and 5.0 GHz read over the 4 mV kept before the
power-down step (their limit is 5 mV); both stand on signoff/pending with their attempts
(doc/design-notes.md, Margin at low LO drive). With the trim DAC at code zero the offset rows read
as before it, sample by sample within 0.7 uV: the DAC is the last instance of the top, so every
other device keeps its mismatch draw. The two-tone run was not made at ss_hot. The crossings, the
ramp and the ten en cycles in doc/records.md were run before the trim DAC was added.

The drawn core's own configuration, signoff/jolmix_core.toml, ends SIGNOFF PASS: zero DRC errors
in KLayout and Magic, LVS matched, and core_cmfb_pm 86.2 to 86.6 deg at tt, ss_cold and ff_hot.
The planted faults are caught: the start-up leg cut fails the startup row at every corner, the
loads drawn at twice their length put the model's IIP3 at -11.4 to -12.3 dBm, the pair sources'
gate line vcs left without its off switch puts the off current at 395 to 566 uA, a switch's drain
strapped to the wrong IF node fails LVS, the DAC's sign switches swapped put code +127 at
-35.0 mV (trim_sign), and a search that keeps each bit without reading dc_sign leaves no search
of the ctrl bench within one LSB.

### Model against transistors

| Corner | Gain at 4 GHz, model (dB) | Gain at 4 GHz, transistors (dB) | IIP3, model (dBm) | IIP3, two-tone before the trim DAC (dBm) |
|---|---|---|---|---|
| tt | 11.17 | 11.24 | -7.30 | -7.21 |
| ss_cold | 13.25 | 13.33 | -6.96 | -6.88 |
| ss_hot | 11.30 | 11.34 | -6.33 | not run |
| ff_hot | 8.53 | 8.59 | -7.58 | -7.42 |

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

![Gain against RF at each corner: extracted points (make curves), model lines](gain_rf.png)

![Gain against IF at RF 5 GHz: extracted points at 10 and 264 MHz (conv), model lines](gain_if.png)

![Gain at RF 5 GHz against the LO level at tt, tt at 1.71 V and ff_hot at 1.71 V (make losweep), extracted](gain_lo.png)

![Two-tone: extracted tone and IM3 at -35 and -30 dBm a tone (make twotone), model lines through the low level's tone](twotone.png)

![Offset at LO 4 GHz, tt: 30 mismatch samples of the extracted core, and the model's sigma](offset.png)

![Offset after the trim search at LO 3.1, 4.0 and 5.0 GHz, tt: 30 mismatch samples of the extracted core with the logic's RTL in the loop (trim rows of `make test`)](trim_residual.png)

![CMFB loop gain by Tian's method at each corner and fast-cold](cmfb_loop.png)

![Supply current after a 10 ns step (startup) and during a 100 us ramp (make ramp)](startup.png)

![The drawn core, 141 x 239 um (layout/png_core.py from build/layout/jolmix_core.gds)](jolmix_core_layout.png)

## Operation

DC levels in this section come from `make op` and the headroom, loop and IF-node figures from
the signoff run and the model bench named above, all with the extracted core. The reference
current's split and its spread over temperature and corners are schematic figures of the bias
block from its own runs while it was designed (doc/design-notes.md); the bias and buffer stay
schematic in every run.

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
Each output is a pfet_01v8_lvt source follower (W=225 um, L=0.35 um) in its own n-well tied to
its source, fed with 0.5 mA by a pfet_01v8 source (W=250 um, L=0.5 um) mirrored from vbp. The
output sits at vref plus the follower's V_SG, 0.73 to 1.13 V over the corners, and drives the
baseband's 1 pF.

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

A start-up leg injects a few uA into the beta multiplier while vcm is low, and is off (its gate
held at vss) once the core runs. A keeper holds the PMOS gate line at vdd against leakage while
the core is off, and 0.2 pF decoupling on each gate line keeps a supply step from starting the
core by itself, so the start-up leg is needed, and the planted fault that cuts it is caught.

### Power-down
en (high = on) drives a minimum inverter in the bias for enb. With en low, PMOS pull-ups (gate
en) hold pc, pcc, vbp and vcs at vdd, so the beta multiplier's PMOS line, the CTAT cell's and
the lvt mirrors' line, the buffer and CMFB sources and the pair sources are off. NMOS pull-downs
(gate enb) hold ng, vbt (the tail and the vlo replica's sink), the CTAT cell's node a (else its
follower stays half on from pcc's pull-up into the 85 kohm) and vlo at vss; a series PMOS cuts
the vlo replica's path from vdd, so vlo's pull-down draws nothing and the switches are on at wake,
as after a supply step. The start-up leg is held off by a series PMOS in its source and a
pull-down on its gate line sx, because vcm falls to about 0.4 V with the core off and would turn
its PMOS on. In the buffer a minimum NMOS pulls each output to vss. vbc, vref and vcm are not
driven: vbc and vref fall through their own loads, and vcm, left near 0.4 to 0.5 V, keeps the
keeper on. With en high the off switches are off: gain in mix and conv at tt and ff_hot moves by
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
current reaches the IF nodes, and the DAC adds its sign switches' junctions and 5 fF of
estimated wiring to each. With en low, vcs is at vdd and the
DAC is off.

The code reaches the DAC from four static registers through a combinational mux on band[1:0], so a
band hop needs no clock edge: a full-scale sign flip settles within 1 mV in 4.8 ns from band's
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
core, the chokes, buffer and bias (`python3 model/jolmix_model.py` is the bench model,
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

jolmix_core is drawn by layout/jolmix_core.tcl, which sources one Magic script a block
(jolmix_gm.tcl, jolmix_quad.tcl, jolmix_load.tcl); `make layout` writes
build/layout/jolmix_core.gds, which is never committed. Devices come from the kit's generators
and are wired with straight metal. The transconductor pair is interdigitated with dummies. The
switch row is common-centroid (A1 B2 A2 B1 B1 A2 B2 A1, the pair sources at its ends), with C_f
under it so the sa/sb straps stay short. The loads are common-centroid with dummies, the DDA
pairs common-centroid, and every group has its guard ring. The cell is 141 x 239 um.

Extraction (capacitance only) adds about 46 fF to each pair's common source, 8 fF to each fold
node strap and 62 fF to each IF node. Against the schematic with estimated wire loads it costs
0.8 dB of gain at 5 GHz at tt and ff_hot and 0.25 dB of flatness.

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
| startup | t_start_us, i_final_ma, i_leg_ua | 10 ns supply step from 0 V, LO and RF at 0 |
| off | i_off_ua, v_out_mv, c_en_ff | en falls at 50 ns from the on state, LO and RF at 0; means over 18 to 20 us (gear) |
| wake | t_start_us, i_final_ma, t_cm_us | en rises at 500 ns from the off state, LO and RF at 0; startup's test from the edge (--t0) |
| toggle | d_cm_mv, d_i_pct | recorded (`make toggle`): en 1 us off, 2 us on, ten times, LO and RF at 0; the first 0.5 us (from the operating point) against 1.5 to 2 us after the last wake |
| iso | lo_rf_db | LO 5 GHz, RF sources at 0 V |
| noise | nf_dsb_db and its parts | command: model/noise.py |
| model | iip3_dbm, p1db_dbm, gain_4g_db, bw_mhz, vos_sigma_mv, nf_dsb_db and every part | command: model/jolmix_model.py |
| model_check | err_db, err_signed_db | command: model/jolmix_model.py check |
| twotone | iip3_dbm, im3_slope | recorded (`make twotone CORNER=...`): tones at 4.000 and 4.010 GHz, LO 3.950 GHz, IM3 at 40 and 70 MHz |
| ramp | t_start_us, i_final_ma | recorded (`make ramp`): 100 us supply ramp |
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

The startup bench prints t_start_us only once the supply current is within 5% of its final value
and the IF common mode within 20 mV of vref, and only when the final current lies within 25% of
3.9 mA. The cmfb bench prints pm_deg only while the IF common mode is within 20 mV of vref.
