# jolmix: design notes

Each failure met while designing, with its cause and its fix. Figures come from schematic runs
(ngspice, the kit's combined models) unless a line says otherwise; each names the bench or run.

## First circuit (whole mixer on transistors)

### Transconductor tail gave 1.77 mA instead of 2.0 mA
- Seen: the block bench of jolmix_gm at tt, vbt from a plain diode-connected reference: the 2 mA
  tail sink (nfet L=0.5 W=200) carried 1.77 mA.
- Cause: the reference diode runs at V_DS = V_GS (0.81 V) while the sink runs at about 0.22 V;
  the channel-length modulation between the two is 12%.
- Fix: the bias block's vbt/vbc legs set the sink's V_DS near 0.24 V at tt; on the whole mixer
  the tail carries 2.08 mA at tt (bias block bench, jolmix_gm as load).

### The tail lost its headroom at ss_cold with vcm at 1.35 V (DR-7)
- Seen: jolmix_gm bench at ss_cold (ss, 1.71 V, -20 C): the pair's V_GS is 1.03 V, v_tail
  0.338 V, the cascode in triode (V_DS 0.120 V against V_dsat 0.154 V).
- Cause: a fixed vcm ignores that the pair's V_GS rises 0.08 V at the slow, cold corner.
- Fix: vcm from a divider on a replica of the pair's V_GS with a share of the supply (bias block),
  1.36 to 1.40 V over the corners; mix bench at ss_cold: v_tail 0.352 V. The margin is thin
  (2 mV over the 0.35 V target) and is carried to the corner work.

### The fold node carries more capacitance than the plan's 160 fF
- Seen: quad block bench at tt: about 185 fF at sa/sb seen through C_f (130 fF from the two
  12 um2 switches, 24 fF from the I_pair source, 29 fF of wiring), about 245 fF with the
  transconductor's drain.
- Cause: the offset budget sets the switch area (12 um2 a switch); its capacitance alone nearly
  fills the tank budget.
- Fix: none needed yet: on the whole mixer the flatness is 1.01 dB at tt (flat bench, limit 2 dB),
  because the pairs' input resistance damps the tank more than the block bench's fixed 250 ohm.
  The extracted core will add wiring; the switch area stays the lever (offset against flatness).

### The I_pair sources at L=0.15 lost current and RF
- Seen: quad block bench: at L=0.15 the source's current rises 25% from V_SD 0.3 to 0.5 V and
  its 2 kohm output resistance takes about 1 dB of the RF current at sa.
- Cause: DIBL at minimum length.
- Fix: L=0.25, W=60 (ro about 7 kohm, 97% of the current at V_SD 0.25 V, 24 fF of drain).

### The CMFB's PMOS inputs had no headroom at 0.4 V
- Seen: quad/load block bench at ss_cold: with pfet_01v8 inputs (|Vth| 0.91-1.0 V at L >= 0.25)
  and 0.2 V of degeneration, the tail source keeps about 0.2 V at 1.71 V.
- Cause: the kit's pfet_01v8 threshold is high at L >= 0.25.
- Fix: pfet_01v8_lvt inputs, L=0.5: the tail keeps 0.40 V at ss_cold. Their offset only moves the
  common mode.

### The bias started by itself with its start-up leg cut (DR-5)
- Seen: bias block bench at ff_hot, start-up device removed: the bias came up within about 2 us
  from leakage (the weak-inversion core's loop gain at tiny currents is about 4).
- Cause: nothing held the all-off state of the core's gate lines through the supply step.
- Fix: a keeper (XMSK, gate vcm, off once the bias runs) on the PMOS gate line and 0.2 pF MIM caps
  on both gate lines. With the leg cut the bias stays dead at all four corners (bias bench, 2 us;
  10 us at ff_hot), so the start-up leg is what starts it.

### Measures with param= printed 'failed' after a control-section run
- Seen: mix bench under signoff: `.meas tran p_mw param='-isup*vdd*1000'` printed its value, then
  'insertnumber: fails' and 'p_mw = failed' when the .control section's `run` evaluated the
  measures again.
- Cause: ngspice evaluates deck .meas lines twice in a deck with a .control run; the second pass
  fails on param= measures.
- Fix: the means are taken with `meas` in the .control section, the derived figures computed with
  `let` and printed with `echo`; a measure that finds nothing leaves its vector out and the `let`
  then fails the run, so no stale number is printed. The same for the offset bench, whose
  `avg v(outp,outn)` ngspice does not accept (two means, then their difference).

### The noise command read no spectrum
- Seen: noise bench: 'indexing a scalar (onoise_spectrum)', 'no such plot named noise3'.
- Cause: a one-point .noise leaves onoise_spectrum a scalar, and the plots' numbering differs.
- Fix: read onoise_spectrum right after each noise run, from the current plot.

### The supply current left the start-up bench's window at ff_hot; gain at 5 GHz fell under 5 dB
- Seen: first whole `signoff run` (schematic): supply current 2.99 mA at ss_cold, 3.83 mA at tt,
  5.08 mA at ff_hot. At ff_hot the startup bench gave no t_start_us (DR-5: no value unless the
  final current lies within 25% of 3.9 mA), so the startup row failed there and the start-up
  fault could catch nothing; conv gave 4.98 dB at 5 GHz at ff_hot (limit 5), I_pair 0.42 mA
  against 0.305 mA at tt, the switches commutating more softly.
- Cause: every current was mirrored from a weak-inversion beta multiplier, PTAT / R_S; the locked
  corners pair cold with high resistors and hot with low, so both terms moved the same way
  (-22% at ss_cold, +33% at ff_hot).
- Fix: the bias block's reference is now the sum of the PTAT current and a V_GS / R current
  whose temperature slope cancels it (41:59 at tt; 0.1% change from -20 to 85 C at tt); the output
  legs mirror that sum. Whole mixer (startup bench): 3.43 to 4.44 mA over the four corners,
  4.46 mA at the fast-cold crossing; conv at ff_hot 5.13 dB. What is left is the resistor
  corner's 1/R (+15% at ff). The 25% window and the limits are unchanged.

### The start-up fault was not caught although the bias stayed dead
- Seen: `signoff run`, fault startup_leg_cut: "no item went from pass to fail": the faulted
  startup run ended in an error of measure.py, not in a missing figure.
- Cause: with the bias dead, the other blocks' leakage currents are still decaying at 2 us, and
  measure.py ran its settling check (which refuses a current still outside its band at the end)
  before the 25% check of DR-5.
- Fix: measure.py takes the final current first and gives no t_start_us, with no error, when it
  lies outside the 25% window; a test case (a dead bias still decaying) keeps it so.

### The new reference cell latched half on at ss_cold
- Seen: bias rework, mix bench at ss_cold: an operating point with the core dead and the V_GS / R
  cell half on, 0.2 mA in all.
- Cause: the start-up's pull-down XMSN was gated by vbt, which that cell alone could hold up.
- Fix: XMSN's gate on the core's own NMOS gate line ng.

### Gain at 5 GHz under 5 dB at the crossing ff, 1.71 V, 85 C
- Seen: conv bench, one run outside CI during the bias rework (passives low): 4.81 dB.
- Cause: I_pair follows the bias current, which the low resistor corner raises about 15% at the
  fast corners; the switches then commutate more softly with the fixed 600 mVpp LO, and the low
  supply leaves less of it. At the locked ff_hot corner (1.89 V) the margin is 0.13 dB.
- Fix: in the gain-floor step below (vref from the bias's V_GS cell, R_L 1.79 kohm). Lowering vref
  by 10% at ff_hot had given +0.25 dB in a trial. The crossing now reads 6.34 dB on the extracted
  core and is the own row gain_5g_lv.

## Gain floor (second step, schematic)

Each attempt below was run with `signoff sim` on the schematic (estimated wire loads), one bench
at one corner, in a copy of the tree; "ff_lv" is ff_hot at 1.71 V. The trade that matters is the
gain at 5 GHz at ff_lv against the two-tone IIP3 at ss_cold (benches/twotone.sp, -35 and -30 dBm
a tone): the gain floor sits at the fast, hot, low-resistance corner and the IIP3 floor at the
slow, cold, high-resistance one, where the gain is highest.

### Gain at 5 GHz under 5 dB at ff, 1.71 V, 85 C, and no margin for layout
- Seen: conv 5.13 dB at ff_hot and 4.81 dB at ff_lv (schematic); 7.05 and 4.05 dB at tt and
  ff_hot with plausible layout capacitance added (RV-1).
- Cause, from a stage-by-stage probe at 4 GHz (transistor drain currents, DFTs over 200-300 ns):
  transconductance 5.83 mS at tt and 6.01 mS at ff_hot; share of the RF current that reaches the
  switch channels -0.90 and -0.80 dB; commutation (IF current over the channels' RF current)
  0.432 and 0.340 against the ideal 0.637; R_L 1335 and 1178 ohm; buffer -0.49 and -0.71 dB.
  The commutation is the largest loss and the largest spread. It is static: 0.442 with RF at
  1 GHz, and 0.451 with I_pair cut to 0.2 mA. The switches sit in moderate inversion (about
  1.9 uA/um), where the RF current divides between the two switches by their gm, which follows
  the DC division more softly than in weak inversion: the DC division itself would give 0.56.
- Attempts:
  1. Switch width: W=40 gave 8.07 / 4.44 dB (tt / ff_hot, 5 GHz), W=160 gave 5.96 / 3.21 dB,
     against 8.14 / 5.13 at W=80. Sharper switching does not pay for the tank capacitance.
  2. C_f: 1.0, 0.5, 0.3 and 0.2 pF gave 5.70, 6.53, 7.48 and 8.16 dB at ff_hot, but the tank's
     peak moves up and 3.1 GHz falls: flatness 1.26, 2.03 and 3.72 dB for 1.0, 0.5 and 0.3 pF,
     and 1 pF costs 0.7 to 0.8 dB of IIP3 at 4 GHz for 0.4 dB of gain there. Kept at 2 pF.
  3. Transconductor tail 2.3 mA: +0.23 dB only; the L=0.15 pair is velocity-saturated.
  4. vref 0.5 V (a longer R_REF) with R_L 25% longer: ff_hot 6.91 dB with C_f at 1 pF, but
     IIP3 at ss_cold fell to -9.0 dBm (-8.35 dBm with C_f at 2 pF). At 1.89 V the same case
     gave -6.45 dBm: the followers' sources had only 0.24 V of V_SD at ss_cold with the output
     at vref + V_SG. With lvt followers (pfet_01v8_lvt L=0.35) it gave -6.47 dBm at 1.71 V.
  5. Bigger switches with a smaller C_f (W=120 and 160 with 0.5 to 1 pF): more gain at 3.1 to
     4 GHz, none at 5 GHz for the IIP3 spent.
  6. Per-stage IM3 at tt and -30 dBm a tone: the transconductor's drain current is 59 dB under
     the tones, the switch channels' RF current 52 dB, the IF current 47 dB: the commutation,
     whose division changes with the total current of a pair, sets the IIP3.
- Fix: the CMFB's reference vref is now the bias block's CTAT node, the V_GS of an lvt NMOS in
  weak inversion (0.49 V at tt, higher at slow and cold, lower at fast and hot), in place of
  I_REF * R_REF. I_pair = vref / R_L then moves less than 1/R_L over the corners: more current at
  ss_cold, where it buys IIP3, less at ff_hot, where it sharpens the commutation. With R_L
  1.79 kohm (I_pair 0.27 mA at tt), lvt followers and pair sources of W=30 (12 fF less on sa/sb):
  5 GHz gain 7.54 dB at ff_hot, 7.15 dB at ff_lv, 12.28 dB at ss_cold; IIP3 -6.99, -6.62 and
  -7.28 dBm at tt, ss_cold and ff_hot; flatness 1.24 dB; offset 3.17, 3.53 and 3.29 mV at LO 4.0,
  3.1 and 5.0 GHz (30 samples, tt); power 6.88 mW (`signoff run`, schematic, before drawing, with
  each load still one 7 um wide resistor of the same value).

### The IF nodes' common mode settled after the supply current (RV-5)
- Seen: the startup bench took t_start_us from the supply current alone; at ss_cold the IF common
  mode was still 132 mV under vref when the current had settled.
- Fix: t_start_us is the later of the current's settling and the time after which the IF common
  mode stays within 20 mV of vref (measure.py startup; a test case has the common mode settle
  last). ss_cold now gives 0.454 us, set by the common mode.

### The pairs' DC current cannot be probed on an extracted core
- Seen: the offset bench printed each pair's current from device probes, which an extracted
  netlist renumbers.
- Fix: the offset bench prints vos_mv only; benches/pairs.sp prints the pair currents on the
  schematic, run by `make pairs` (30 samples) and recorded.

## Drawn core

The core is drawn by layout/jolmix_core.tcl, which sources one script a block (jolmix_gm.tcl,
jolmix_quad.tcl, jolmix_load.tcl), places the kit's device generators and wires them with
straight metal. `signoff run signoff/jolmix_core.toml` judges DRC (KLayout and Magic), LVS and
the extraction.

### The kit's generators do not draw every schematic size
- Seen: a MIM unit is at most 30 x 30 um, and res_high_po is drawn only at 0.35, 0.69, 1.41,
  2.85 and 5.73 um; the schematic had 32 x 32 um caps, a 45 x 45 um compensation cap and 7 um wide
  loads.
- Fix: each 2 pF cap is two 22.6 um units (2.07 pF), the compensation cap four 22.4 um units
  (4.07 pF), each load two parallel strings of two 5.73 um segments (W*L 694 um2 a side, above the
  150 um2 that the offset budget asks); the schematic carries the same instances.

### sa and sb carried twice the planned wiring
- Seen: the quad's first layout put 68 fF of wiring on each pair's common source besides C_f's
  own plates (planned 29 fF): 28 fF to the IF tracks beside it, 12 fF to vdd, 21 fF from C_f's
  bottom plate to the substrate. At about 0.025 dB a femtofarad at ff_hot, 1 dB of gain at 5 GHz.
- Cause: sa/sb buses ran beside the IF tracks and over the vdd straps, and the generator puts
  full-length metal1 on every finger.
- Fix: C_f moved under the switch row with its bottom-plate strap facing the row, the sa/sb
  buses on met3 under the row away from the IF tracks, metal1 over 70% of each sa/sb finger and a
  short piece on the IF and vdd fingers: 46 fF, of which 21 fF is C_f's own bottom plate (the cap
  alone extracts 22 fF). The fold-node straps are about 6 um of met3, 8 fF a side with the pins
  left on them (moving the pins to the core's edge would add 5 fF a side).

### Inner nets of the extracted core had other names
- Seen: the mix bench's probes of v(xdut.xcore.xgm.vt) and v(xdut.xcore.xquad.sa) gave "no such
  vector" on the extracted core.
- Cause: the extracted core is flat (xgm.vt becomes xgm_vt), and signoff renames schematic paths
  only for a listed cell instantiated in the deck itself; here the core sits inside the top cell.
- Fix: the mix bench probes the flat names; the noise command reads them from its netlist.

### Cost of extraction
- Seen (`signoff run`, extracted core against the schematic before drawing): gain at 5 GHz
  6.73 against 7.54 dB at ff_hot, 9.39 against 10.17 dB at tt; flatness 1.49 against 1.24 dB;
  gain at IF 264 MHz 1.38 against 0.45 dB under that at 10 MHz at ss_hot; offset 3.42, 3.82 and
  3.83 mV against 3.17, 3.53 and 3.29 mV at LO 4.0, 3.1 and 5.0 GHz (the schematic's loads were
  then one 7 um wide resistor a side, with less area than the drawn 2 x 2 segments).
- Cause: the fold and sa/sb wiring above, and 62 fF of wiring on each IF node (edge straps, the
  load's tracks) against 35 fF estimated.
- Fix: none needed for the rows: every one holds on the extracted core, gain_5g with 1.7 dB and
  gain_5g_lv with 1.3 dB of margin.

## Margin at low LO drive

The attempts below ran in copies of the tree, one bench at one corner (`signoff sim`), on the
extracted core unless they say schematic.

### Gain at 5 GHz with a 500 mVpp LO had 0.06 dB of margin at ff, 1.71 V
- Seen: conv at ff_hot, 1.71 V, alo=0.125 (500 mVpp): 4.94 dB against the 5 dB row, the aim
  5.3 dB; 8.19 dB at tt, 1.2 dB under the 600 mVpp figure. Flatness 1.92 dB at ss_hot.
- Cause: the fold tank (10 nH with the fold and sa/sb capacitance) peaks near 3.5 to 4 GHz, so
  5 GHz is the band's lowest gain at every corner; the commutation is soft at this LO level.
- Attempts (`signoff sim`, extracted core, conv at 5 GHz, ff_hot 1.71 V and tt, both alo=0.125;
  the other figures at the corner named):
  1. C_f 1.36 pF (two 19.2 um units a side): 5.25 and 8.49 dB; flatness 1.40 (tt), 1.80 dB
     (ss_hot); offset sigma 3.75 mV at LO 5.0 GHz.
  2. C_f 1.20 pF (two 17.2 um units): 5.46 and 8.69 dB; flatness 1.35 and 1.74 dB; model IIP3
     -7.30 (tt), -6.95 (ss_cold) dBm. Kept.
  3. Switches W=96 (nf=8, 12 um fingers): no extraction, vcs shorted to vdd; the row script
     draws the switches and the pair sources with equal fingers (10 um).
  4. Switches W=120 (nf=12), C_f 1.2 pF: 4.12 and 7.31 dB: the sa/sb capacitance costs more than
     the sharper switching gives, as on the schematic.
  5. Switches W=60 (nf=6), C_f 1.2 pF: 5.49 and 8.80 dB, +0.03 and +0.11 dB for a quarter less
     switch area, which the offset budget holds. Not taken.
  6. C_f 1.00 pF (two 15.7 um units): 5.64 and 8.87 dB; flatness 1.68 dB (ss_hot); model IIP3
     -7.50 dBm at tt. Not taken: 0.2 dB of IIP3 for 0.2 dB of gain once the aim is met.
- Fix: C_f 1.2 pF a side. The smaller series cap lifts the tank's peak, so 5 GHz gains and
  3.1 GHz holds, and C_f's bottom plate on sa/sb shrinks with it. The model's gain_cf bench now
  takes the units' size from ip/jolmix_quad.spice (it drew two 22.6 um units whatever the quad
  held). Extracted: ff_hot 1.71 V at alo=0.125 5.46 dB; at 600 mVpp tt 9.89, ss_cold 12.00,
  ss_hot 9.60, ff_hot 7.25 (6.87 at 1.71 V) dB; flatness 1.35, 1.33, 1.74, 1.33 dB; model IIP3
  -7.30, -6.95, -7.38 dBm at tt, ss_cold, ff_hot; offset sigma 2.97, 3.32, 3.15 mV at LO 4.0,
  3.1, 5.0 GHz (3.68 mV at 5.0 GHz with --seed 2: a 30-sample sigma moves by about 0.5 mV with
  the draw, and a new layout draws anew); power 6.88 mW at tt.
- Open: the LO level still moves the gain at tt by -1.20 and +1.51 dB at 500 and 800 mVpp
  against 600 mVpp (aim within 1 dB), as before: C_f does not touch the commutation. Switch
  width, its lever, was tried here for the gain at 500 mVpp only (attempts 4 and 5).

### The LO level moves the gain at tt by more than 1 dB
- Seen: `make losweep` before the switch change (C_f 1.2 pF, switches W=80 L=0.15): conv at 5 GHz
  at tt 8.69, 9.89 and 11.40 dB at 500, 600 and 800 mVpp, -1.20 and +1.51 dB against 600 mVpp
  (design target within 1 dB).
- Cause: the switches sit in moderate inversion and commutate softly at the sine LO's peak, and
  during the overlap of a pair's switches their output resistance shunts the IF node (1.29 kohm
  with the LO on against R_L 1.79 kohm); the overlap, and so the shunt, follows the LO level.
- Attempts (`signoff sim` conv at tt, 500 / 600 / 800 mVpp, each against the baseline of its own
  netlist; schematic baseline 10.16 / 11.32 / 12.68 dB, -1.16 / +1.36 dB):
  1. A PMOS cascode a side between the switch drains and the IF node (W=40 L=0.15, gate on vss),
     schematic only: 12.14 / 13.02 / 13.97 dB, -0.88 / +0.95 dB, within the target; but the
     offset sigma rose 12 to 17% on the same samples (3.68 / 4.52 / 3.51 mV at LO 4.0 / 3.1 /
     5.0 GHz, schematic). With R_L cut to 1.43 kohm to give the gain back: -1.00 / +1.10 dB and
     3.62 / 4.22 / 3.52 mV. With the switches at L=0.18 too: -0.80 / +0.85 dB (offset not run).
     Not drawn.
  2. Switch length 0.18 um at W=80, extracted: 10.29 / 11.28 / 12.47 dB, -1.00 / +1.19 dB; 7.75 dB
     at ff_hot, 1.71 V, 500 mVpp; model IIP3 -5.85 dBm at tt; but the offset bench read 4.67 and
     5.56 mV at LO 4.0 and 3.1 GHz, while the model's offset terms fell (3.74 against 3.99 mV):
     a term outside the model's offset parts grows with the longer switch. 0.20 um: -0.96 /
     +1.15 dB.
  3. I_pair cut by a fifth (R_L 2.2 kohm), schematic: -1.11 / +1.30 dB: a lower current density
     hardly sharpens the commutation at these levels, and it costs IIP3.
  4. Switches W=100 L=0.18 (next section, attempt 4), extracted: 8.91 / 9.95 dB at 500 / 600 mVpp
     at tt and 1.71 V, -1.04 dB; but the flatness at tt rose to 2.47 dB.
- Open: the target is missed, -1.20 and +1.51 dB at tt (the LO sweep in doc/records.md), and
  stands on signoff/pending. The cascodes of attempt 1 meet it on the schematic; drawing them
  needs the offset back first (next section), since they raise it by 12 to 17%.

### The offset rows read 3.96, 4.51 and 4.26 mV after C_f and the gate resistors changed
- Seen: `make test` with C_f 1.2 pF, 92 kohm gate resistors and the power-down switches: offset
  sigma 3.96, 4.51 and 4.26 mV at LO 4.0, 3.1 and 5.0 GHz (30 samples, tt, extracted), against
  3.42, 3.82 and 3.83 mV before; the row's limit is 5 mV, and this step set out to keep 4 mV.
- Cause: mostly a new draw. The mismatch samples follow the netlist's device order, and a
  changed layout extracts in another order, so each layout draws anew and a 30-sample sigma
  scatters by about 13%. On the schematic, where C_f's size leaves the order alone, LO 3.1 GHz
  read 3.74 mV with C_f 2.07 pF and 3.85 mV with 1.2 pF on the same samples (+3%). The model's
  terms at tt are 3.54 mV from the quad, 0.56 from the loads and 1.77 from the buffer.
- Attempts (`signoff sim` offset, tt, 30 samples, extracted):
  1. Followers at four times the area (lvt W=450 L=0.7): 4.40 mV at LO 3.1 GHz, but if_dev 4.43
     dB at ss_hot (limit 3) and the outputs 0.12 V higher.
  2. Followers at twice the area (lvt W=320 L=0.5): 4.43 mV at LO 3.1 GHz: the buffer's share is
     too small to matter.
  3. Switches W=120 L=0.18 (1.8 times the area): 4.64 mV at LO 3.1 GHz; conv 6.06 dB at ff_hot,
     1.71 V, 500 mVpp and 9.79 dB at tt; if_dev 2.26 dB at ss_hot.
  4. Switches W=100 L=0.18 (1.5 times the area; the longer channel also raises the output
     resistance while a pair's switches overlap): 3.49, 3.72 and 4.10 mV at LO 4.0, 3.1 and
     5.0 GHz and 6.46 dB at ff_hot, 1.71 V, 500 mVpp, but `make test` failed the flatness row at
     tt (2.47 dB: the switches' capacitance moves the tank's peak down) and the model's IM3 at
     ss_hot grew 3.65 dB/dB, which it rejects as not third order. Withdrawn.
- Open: the rows hold at 5 mV; the 4 mV kept before this step is missed at LO 3.1 and 5.0 GHz
  and stands on signoff/pending. The switch area, the lever, costs the tank's capacitance, and
  a term outside the model's offset parts grows with the switch length (previous section,
  attempt 2).

## Model

The model (model/jolmix_model.py with its parts gain.py, linearity.py, offset.py and noise.py)
runs its own block benches at the corner it is given, on the extracted core. Its derivations are
in the datasheet's section on the model. The figures below come from single-corner runs of the
model's parts (`signoff sim`, extracted core) while they were built.

### The IF node measured with the LO off read 945 ohm, not R_L
- Seen: an AC run of the IF node with every switch at its balance point gave 945 ohm at tt; the
  LO-on transient gave 1294 ohm. Composed with the LO-on commutation, the LO-off value put the
  model's gain about 2.8 dB off.
- Cause: at balance, sa is a virtual ground for the differential signal, so the switches' drain
  resistance loads the IF node directly; with the LO on, the switch that conducts is degenerated
  by sa.
- Fix: Z_IF comes from test tones (40 to 500 MHz) injected into ifp/ifn during the LO-on run; the
  LO-off figure is printed (r_if_off_ohm) and not used.

### The fold division with the LO off was 0.7 dB low
- Seen: the share of the transconductor's current that reaches the pair was 1.36 dB with the LO
  off and 2.07 dB in the LO-on transient at tt (the tank is still inductive in the band, so C_f
  carries circulating current and the share exceeds 1).
- Cause: the pair's input admittance differs between the balance point and the time-averaged
  LO-on state.
- Fix: the pair's admittance (3.41 mS with 175 fF at tt) comes from the LO-on run; the tank's
  admittance, which does not depend on the LO, comes from the AC run over the band.

### The band's gains were off by up to 1.4 dB at 3.1 and 5.0 GHz
- Cause: a commutation taken against the whole current through C_f counts the share that the
  pair's source capacitance carries, which is never commutated and grows with frequency.
- Fix: k_sw = k_comm * |G_on / (G_on + j w C_on)|, the switches' conductive share times their
  commutation (0.585 at tt against the ideal 2/pi = 0.637). The model's band gains then lie
  within 0.15 dB of the flat bench at tt.

### No slip in a schematic block moved the model's IIP3 under -10 dBm
- Seen (model at tt unless stated): the CTAT cell's feed at L=10 (vref 0.377 V) gave -7.85 dBm
  (-8.49 at ff_hot); the vref device at W=100, -7.76; the tail's reference at half width, -7.49;
  the vlo drop at ten times, -7.46.
- Cause: I_pair = vref / R_L, R_L lies in the drawn core, vref is a weak-inversion V_GS that a
  tenfold size error moves by only 80 to 110 mV, and the velocity-saturated transconductor gains
  little gm from more tail current.
- Fix: the model's planted fault draws and netlists the IF loads at twice their length
  (tests/faults/load_length_doubled.patch): R_L doubles, I_pair halves, and the model gives
  -11.4 dBm at tt with 15.8 dB of gain.

### The old noise estimate overstated the switch side
- Seen: at tt, holding every switch at its balance point gives the gate resistors a share of F
  of 20.9 and the switches 5.0; weighted over the LO phase they are 3.2 and 1.6.
- Cause: at balance every gate resistor's and switch's noise reaches the IF all the time; with
  the LO on a pair passes it only during its transitions, and the gate resistors' noise, slow
  behind R_g C_lo, survives only as its phase average.
- Fix: model/noise.py averages 24 static phases over half an LO period (and the phase of exact
  balance) on a bench of the quad's own switch devices, because the switch gates are AC-coupled
  inside the extracted core and no static phase can be set through its ports. The noise bench now
  runs it.

### The switches' output resistance takes 2.8 dB of gain
- Seen: with the LO on, the IF node's resistance is 1.29 kohm at tt against the loads' 1.79 kohm;
  the switches' output resistance, about 4.6 kohm a side, lies in parallel with R_L.
- Fix: none in this step. Every row holds; a longer switch or a cascode would raise it, at a cost
  in the fold node's capacitance (RV-1).

## Noise margin

Each attempt below was run with `signoff sim ... noise` on the extracted core at the corner named.

### The gate resistors took 3.2 of F - 1 = 11.6 at tt; nf_dsb over 12 dB at ss_hot and ff_hot
- Seen: noise bench: nf_dsb_db 11.00, 9.75, 12.23 and 12.68 dB at tt, ss_cold, ss_hot and ff_hot;
  share_gate_res 3.19, 1.70, 3.09 and 6.54.
- Cause: each gate's 20 kohm R_g against its 2.07 pF LO cap to the 50 ohm source. At the IF the
  cap is a 7.7 kohm shunt, so the gate's noise, 4 k T R / (1 + (w R C)^2), falls as about 1/R only
  once R outgrows it; at 20 kohm it was still near its peak.
- Attempts:
  1. One segment of L=60 and L=90 in the schematic only (the phase bench; the extracted core kept
     its 20 um): 10.26 and 10.10 dB at tt, 11.64 and 11.39 dB at ff_hot.
  2. Three 30 um segments a gate, drawn (92 kohm at tt): 10.09, 9.11, 11.57 and 11.37 dB;
     share_gate_res 0.80, 0.41, 0.75 and 1.74.
  3. Three 20 um segments a gate, drawn (63 kohm): 10.24, 9.21, 11.68 and 11.62 dB; share_gate_res
     1.18, 0.61, 1.10 and 2.54: a third of the margin at ss_hot and ff_hot.
- Fix: attempt 2. The segments stand side by side in the channel between the LO caps, whose 46 um
  height leaves room for 30 um; the quad grows from 117 to 124 um wide inside the core's 140 um,
  and the core's area is unchanged. conv at 5 GHz holds (9.39 dB at tt, 6.34 dB at ff_hot,
  1.71 V), and so does t_start_us (0.468 us at ss_cold, 0.365 us at ff_hot): the supply current
  and the IF common mode do not wait for the gates. The gates' own bias settles later: within
  10 mV of vlo after 1.28 us at ss_cold and 1.18 us at ff_hot, against 0.41 and 0.50 us with
  about 21 kohm (the startup deck run by hand with the gate nodes saved); the two gates of a pair
  stay within 1 mV of each other after 0.18 us. model/noise.py follows each gate's resistor as a
  chain of segments in series (gate_chains), in the schematic and in the extracted core.

## Power-down (pin en)

en (high = on) turns the bias and buffer off through switches in ip/jolmix_bias.spice and
ip/jolmix_buf.spice; the drawn core is unchanged. Figures below come from `signoff sim` runs of
the off and wake benches on the extracted core (the bias and buffer schematic).

### The CTAT cell stayed half on with en low
- Seen: off bench at tt, with pull-ups on pc, pcc, vbp, vlo and vcs and pull-downs on ng, vbt,
  vbc and sx: pcc stopped at 1.774 V, 26 mV under vdd, and the supply current stayed near 1 uA
  20 us after en fell.
- Cause: the CTAT cell's node a is driven only by XPA (off) and XMC1 (its gate, vref, falling), so
  it decays slowly from 1.24 V; the follower XMC2 on it stays half on and carries pcc's pull-up
  current into XRC2.
- Fix: a pull-down on a (XOA, gate enb). Without it the off current reads 1.25 uA at tt.

### The settled off state's supply current rang from sample to sample
- Seen: off bench, trapezoidal rule: i(vsup) alternated between +0.59 and -0.59 uA at every time
  step after 2 us; every capacitor current rang with it, and the mean was about 1.5 nA.
- Cause: the trapezoidal rule's ringing on a stiff, settled circuit at a 10 ns step.
- Fix: the off bench runs with method=gear (1.5 nA at tt, settled by 2 us at ff_hot).

### The wake took 1.01 us at ss_cold with vlo pulled up
- Seen: wake bench at ss_cold, vlo pulled to vdd while off: t_start_us 1.014, set by the IF common
  mode, which overshot to 0.65 V against vref 0.535 V; 1.1 us after the edge vlo was still 53 mV
  over its level at the run's end.
- Cause: vlo carries the switch gates' 4 x 2 x 2.07 pF of LO coupling through the 20 kohm gate
  resistors, and only the replica's 20 uA sink pulls it down from vdd. While vlo is high the
  switches block the pairs' current, the CMFB drives vcs to 0, and the IF nodes overshoot once
  the switches open. Leaving vlo undriven did not help (0.914 us): in the settled off state XPLO
  carries it up to 1.52 V.
- Fix: vlo pulled to vss (XOLO), as a supply step leaves it, and a series PMOS above XRLO (XLOE,
  gate enb) so that the replica does not conduct into the pull-down; XRLO is shortened from 32.7
  to 32.34 um for XLOE's 0.2 kohm, which puts vlo within 0.25 mV of before at tt, ss_cold and
  ff_hot (op bench). The wake is then 0.370, 0.458, 0.458 and 0.385 us at tt, ss_cold, ss_hot and
  ff_hot, within 20 ns of the supply-step start-up.

### XLOE leaked into vlo's pull-down at ff_hot
- Seen: off bench at ff_hot, XLOE at L=0.15, W=20: 0.40 uA against 0.17 uA without the vlo
  pull-down.
- Cause: XLOE's off-state leakage at 1.89 V and 85 C flows through XRLO and XPLO into XOLO.
- Fix: L=0.35, W=40 (the same 0.2 kohm on): 0.142 uA at ff_hot.

### Each off switch, checked by leaving it out
Off bench, i_off_ua at tt and ff_hot, the circuit less one switch (a series switch is shorted;
run with the 20 kohm gate resistors): none 0.011 / 0.142; XMSE 2.39 / 5.47; XMSD 0.011 / 61.1;
XOCS 415 / 486; XLOE 47.9 / 67.6; XOA 1.25 / 0.25; XOBT 0.080 / 0.946; XOBP 0.104 / 0.250 (outputs at 0.1 mV); XONG 0.017 /
0.148; XOPCC 0.013 / 0.142; XOPC 0.011 / 0.142; XOLO 0.011 / 0.141 (needed for the wake, above);
XOP and XON 0.011 / 0.142 (outputs at 41 uV and 0.2 uV: the followers carry them down slowly).
- XOPC changes nothing here because the keeper XMSK holds pc once vcm falls; it stays so that
  pc is at vdd from en's edge, and XPCM (gate pc) cannot hold vcm up through its leakage.
- The pull-down on vbc was dropped: it changed nothing at tt or ff_hot (0.0120 and 0.401 uA with
  it, 0.0120 and 0.400 without, before XLOE's change), because vbc's own load takes it down and
  the tail's lower device is off with vbt.
- The planted fault leaves XOCS out (tests/faults/vcs_off_switch_missing.patch): with the switch
  gates at vss, the pair sources that vcs leaves on drive the IF loads, 347 to 499 uA in `make
  test`. Leaving XMSE out was the first candidate, but it read only 0.19 uA at ss_cold.

### The wake after a short power-down took 2.83 us at ss_cold
- Seen: the wake_short bench (the mixer running from its operating point, en low 0.1 us, the
  startup bench's test counted from en's rising edge) read 2.83 us at ss_cold on the drawn IP
  (limit 1 us) and 1.42 us on the schematic (`signoff sim`, 2026-12-26). The wake bench starts
  from the settled off state and read 0.569 us, so it could not show this.
- Cause: en low stopped the core and pulled sx to vss, but the leg's PMOS XMSP takes its gate from
  vcm, which carries the RF pair's gate nodes (2 x 4.1 pF behind 14.7 kohm) and discharges only
  through XRB and XNCM. On the schematic at ss_cold vcm was still 1.08 V at en's edge, which left
  XMSP too little V_SG at 1.71 V: sx stayed under 0.06 V for 0.4 us after the edge, and the
  supply current settled only 1.4 us after it.
- Fix (the first attempt): the leg no longer waits for vcm. While en is low XMSD, now a PMOS (gate
  en), sets sx to vdd, and XMSG, a minimum NMOS (gate en) in XMSU's source, keeps the set leg
  from joining pc's pull-up to ng's pull-down. At en's edge XMSU conducts at once, and XMSN (gate
  ng) clears sx as the core comes up; after a long power-down XMSP still holds sx up until vcm
  rises. XMSE, the series PMOS that kept XMSP from pulling sx up against the old pull-down, had no
  purpose left and is gone. In the layout XMSU and XMSG sit at the left end of the NMOS leg row,
  XMSD at the left end of the mirror row, each by sx's trunk.
- Result, drawn IP (`signoff sim`, 2026-12-26): wake_short 0.273, 0.386, 0.305 and 0.305 us at tt,
  ss_cold, ss_hot and ff_hot; at ss_cold 0.355 to 0.559 us for en low 10 ns to 4 us, and at most
  0.386 us at the twelve ends of supply and temperature with each process (`make wakeoff`). The
  wake from the settled off state reads 0.400, 0.561, 0.495 and 0.397 us, the supply-step start-up
  0.372, 0.531, 0.464 and 0.367 us, the off current 0.046, 0.044, 0.051 and 0.178 uA, all within
  0.01 us or 0.001 uA of before.
- Cost: sx carries 20.2 fF of wiring against 17.6 fF, and the bias row (vref within 2% after a
  supply step, the bias alone) reads 0.380 us at ss_cold against 0.361 us (limit 0.5 us). en's
  switched charge at the off bench is 42.9 fF at tt against 27.9 fF: two more gates and en's
  tracks to them across the bias.
- Draws: `make test` on a clean clone of 67b9c72 gave the same start-up, wake and off figures.
  Its mismatch samples differ from the run before, because the IP's devices are numbered anew once
  the bias gains and loses a device. The offset rows read 4.08, 4.64 and 4.39 mV (4.12, 4.64 and
  4.41 before). The trim's worst residuals are 0.31, 0.63 and 0.71 mV (0.49, 0.25 and 0.66), and
  IIP2 at 3 sigma is +26.1 dBm (+24.3). Every row holds on the new draw, as on the old one.

## Offset trim

The trim DAC (ip/jolmix_trim.spice, written by tools/trim_netlist.py), the control logic
(rtl/jolmix_ctrl*.sv) and the benches that join them. Figures come from `signoff sim` runs on the
extracted core with the chokes, buffer, bias and DAC as schematic, from the logic bench (benches/ctrl)
and from the flow (flow/flow.sh), as each line says.

### The DAC's 127 separate units doubled every transient of the mixer
- Seen: the first DAC held each unit (pfet W=1 L=8) as its own instance and each bit its own three
  switches and two NAND gates: 211 devices. One offset sample at tt took 37.4 s of CPU against 16.8 s
  without the DAC, run side by side; every bench of the whole mixer pays the same.
- Cause: device evaluation dominates each time step, and the DAC tripled the mixer's count of MOS.
- Attempt: one device a bit (W=2^k nf=2^k). ngspice stopped: the kit bins a device by its total
  width, so bit 2 (W=4 L=8) fell in a bin whose parameters are invalid there (Vsat negative), and the
  bits would sit in different bins from the one-finger LSB.
- Fix: two unit fingers a device (W=2 nf=2 stays in the LSB's bin; the kit draws a device's threshold
  with sigma over the square root of its whole area, so a device of two fingers carries the same
  statistics as two units), and one sign pair for the whole magnitude: each bit's current goes to a
  node mag or to vss, and mag into ifp or ifn. 100 devices; the same offset sample took 26.2 s
  against 37.4 s, and its vos_mv was the same to 0.1 uV. DNL on 30 samples: worst 0.458 LSB against
  0.386 LSB with the separate units, smallest step 0.542 LSB.

### The LSB carries the spread of one small copy device
- Seen: dac bench, 30 samples at tt: the LSB moves with a sigma of 3.6%, mostly from XCOPY, the
  W=4 L=0.25 copy of the pair source on vcs.
- Cause: the copy must be small to load vcs (the CMFB's dominant node) with a few fF only.
- Left as it is: at 3 sigma the full scale at ff_hot falls to about 26.2 mV and the LSB at ss_cold
  rises to about 0.346 mV, inside both limits. The full-scale rows run on the nominal devices.

### The DAC settles 0.87 us after en rises
- Seen: a wake run at code +127 (tt): the DAC's output within 1 mV of its final value 0.87 us after
  en's edge, within one LSB after 1.17 us, while the mixer's own supply current and common mode
  settle in 0.37 us (wake row).
- Cause: the unit gate line (about 7 pF of unit gates) slews from vdd on the mirror's 11 uA.
- Left as it is: within the wake row's 1 us for a full-scale code; the datasheet gives it. A 2:1
  mirror would halve it for 11 uA more.

### A majority of N samples at the trial code missed the logic bench's 99%
- Seen: logic bench, 1000 cases, noise 0.6 mV rms, N = 255, LSB 0.27 mV: 94.2% within one LSB
  (92.4% at LSB 0.2 mV).
- Cause: a successive approximation ends with a residual just under one LSB, so any noise near the
  last thresholds tips the result just over it; the miss rate falls only as 1/sqrt(N).
- Fix: each decision's N samples are split, 2^s at the trial code and 2^s - 1 one LSB under it, so
  the majority decides half an LSB lower and only errors beyond half an LSB miss. 100% at LSB 0.27 mV
  and 99.6% at 0.2 mV with N = 255; 98.4% with N = 63 and 99.7% with N = 127. With N = 1 the
  search is the plain one.

### The logic's leakage left 3% of its limit
- Seen: flow, power report with ff_100C_1v95: 1.937 uA against 2 uA, with 39 reset latches holding
  the codes and the control register and 62 flops.
- Cause: the synchronisers (two flops an input), the serial port and the search engine's state.
- What was done: synthesis maps against a run-time copy of the slow library whose cell areas are
  the fast corner's leakage, leaky cells (mux4, ha, fa, strong buffers) are left out, and clk drives
  the flops with no tree (a nine-buffer tree leaked about 60 nA). The logic has little room to grow.

### The flow's mapper aimed at a 10 ps clock
- Seen: the default synthesis put slow, leaky cells in every path.
- Cause: the flow reads the SDC's period (ns) as picoseconds for abc.
- Fix: ABC_CLOCK_PERIOD_IN_PS = 8000 in flow/config.mk.

### The trim search on transistors took 515 ns a run at 66 MHz
- Seen: trim bench, 30 samples at each LO: about 120 s of CPU a run at 538 ns, so the 90 runs alone
  would take most of CI's 30 minutes on 8 cores.
- Cause: each decision takes four clocks (the latch gate opens and closes, one clock of settling,
  one sample), and the LO at 4 GHz holds the time step at 10 ps.
- Fix: the bench runs the logic at 100 MHz, where the flow closes timing, so each decision gets 10 ns
  of settling instead of 15 ns (the DAC and IF settle in about 3 ns): 340 ns a search, 365 ns a run.
- Tried and not kept: a 25 ps step limit moved one sample's residual by 47 uV with the same code,
  the same error that it gives the offset bench.

## IIP2

### The switches' threshold mismatch sets the IM2
- Seen: iip2 bench (tones 4.000 and 4.020 GHz at -30 dBm each, LO 3.940 GHz, IM2 at 20 MHz), 8
  samples at tt on the extracted core: the signed IM2 referred to the input spreads with a sigma of
  19.6 uV and lies between -66 and +52 uV at 3 sigma, IIP2 +22.6 dBm at 3 sigma against the +30 dBm
  aimed at; without mismatch it reads 1.6 uV (IIP2 +55 dBm).
- Cause, from `make iip2sens` (the same bench on the schematic without mismatch, one imbalance at a
  time; each sensitivity times its devices' sigma from the kit): a 1 mV threshold shift on one switch
  moves the IM2 by 4.3 uV, and the four switches (1.69 mV each) give 14.7 uV of sigma. Every other
  group is under 1 uV: the CMFB's inputs 0.70 uV, the loads 0.68 uV (one side 1% long: 5.5 uV), the
  buffer's sources 0.40 uV, the followers 0.14 uV, the transconductor 0.05 uV and the pair sources
  0.02 uV. A switch's threshold error moves its pair's switching instants, so the pair's low-frequency
  current (the tones' squared envelope at sa and sb) reaches the IF nodes unevenly; the pair sources'
  and the transconductor's imbalance stay common mode, C_f keeps the transconductor's own IM2
  current out of the quad. The total, 14.7 uV, lies under the samples' 19.6 uV, within the scatter of
  a sigma from 8 samples (about 25%).
- Open: the stretch row stays unmet and on signoff/pending. The lever is the switches' matching
  against the LO's slope at the gates: switch area costs the fold node's capacitance (gain at 5 GHz),
  and the plan's later step trims one gate's bias in each pair, which nulls this term and the
  switches' share of the offset together.

### The model's IIP3 fell by 0.25 dB at ff_hot with the DAC at code zero
- Seen: model bench in `make test`: IIP3 -7.58 dBm at ff_hot and -6.33 dBm at ss_hot against -7.33
  and -6.20 dBm before the DAC; tt and ss_cold within 0.01 dB. The row's limit is -10 dBm and the
  margin step's own target -8 dBm, both still met.
- Cause: not isolated. At code zero the sign switch for code7 = 0 is on and joins the DAC's common
  node mag (the off bit switches' and the other sign switch's junctions) to ifp alone, so the two IF
  nodes are loaded unevenly; that is one candidate, not shown on a bench.
- Open: a sign switch pair that is off at code zero would need a gate on the seven magnitude bits.

## The rest drawn

The buffer, the bias and the trim DAC are drawn by one Magic script each (layout/jolmix_buf.tcl,
jolmix_bias.tcl, jolmix_trim.tcl), and the IP's top cell jolmix_ip by layout/jolmix_ip.tcl, which
places the core, the DAC, the buffer and the bias and wires them; every block script, the core's
too, draws with the helpers of layout/draw.tcl. Each cell has its configuration of kind analog
(signoff/jolmix_buf.toml, jolmix_bias.toml, jolmix_trim.toml, jolmix_ip.toml) with DRC, LVS,
extraction and one row. In signoff/jolmix.toml the flat extraction of jolmix_ip serves every deck
that includes ip/jolmix.spice, and the extracted leaf cells serve the benches that wire the blocks
themselves. Figures come from `signoff run` of each configuration in the work tree, from `signoff
sim` runs at tt, and from the whole run of signoff/jolmix.toml, as each line says.

### The bias's start-up line made vref settle in 0.56 us at ss_cold
- Seen: the bias row (vref within 2% of its final value after a 10 ns supply step, the bias alone
  and extracted, its lines loaded as in the mixer) read 0.558 us at ss_cold in the first layout
  (limit 0.5 us, from the start-up budget); the schematic reads 0.198 us.
- Cause: the start-up leg's gate line sx carried 38 fF of wiring, and the minimum-size XMSN that
  discharges it passes only nA until the core's ng rises.
- Fix: the start-up devices moved to the left ends of their rows beside sx's trunk: 17.6 fF, and
  0.361 us at ss_cold (0.055 us at tt, 0.118 us at ff_hot).

### The kit's resistor snake read long, and its short two-finger device contacts a gate below
- Seen: LVS of the bias failed on XRC2 (178.7 um), XRC and XRA drawn as the generator's snakes:
  Magic reads a two-finger snake 1.6 to 1.8% long. The generator's two-finger L=0.15 PMOS (XPCM,
  XPLO) puts one gate contact under the device, where the row's drain and source connections leave.
- Fix: the long resistors are straight res_high_po segments in series (XRC2 six of 28.84 um, XRC
  two of 30.43 um, XRA two of 33.22 um); each segment adds a head of about 523 ohm equivalent, so
  the segments are shorter than the single resistor's share and the totals agree within 0.2% at
  -20, 27 and 85 C (82.72 kohm for XRC2 at 27 C). The schematic carries the same segments. XPCM
  and XPLO are two single fingers each, with the junction areas of what is drawn.

### The buffer's 150 fingers made every transient of the mixer slower
- Seen: Magic's extraction, as signoff runs it, gives one device a finger. The first buffer
  (sources nf=50 of 5 um, followers nf=24 of 9.4 um) extracted to 160 transistors against 6 in the
  schematic; with the top cell extracted the mix bench took 190 s at tt against 67 s with the core
  alone drawn.
- Fix: sources of ten 28 um fingers and followers of eight 28.1 um fingers, each device still two
  halves A B B A with dummies and each follower half in its own n-well: 48 transistors.
- Then seen: with 25 um fingers beside the bias's 5 um vbp diode the sources carried 11.5% less
  (428 against 483.6 uA at tt, schematic): the narrow-width effect, smooth over the finger count
  (438 uA at nf=20). Fix: W=280 in place of 250 (140 um2): 477.7, 390.6 and 597.1 uA at tt,
  ss_cold and ff_hot against 483.6, 400.4 and 599.7 before; the sources keep 0.59 V at ss_cold.

### The DAC's extraction undoes its two-finger devices
- Seen: the DAC's schematic holds two unit fingers a device (123 devices), but the extraction
  gives one a finger: 326 transistors, 112 of them the dummy ring's fingers with every terminal on
  vdd. The diode XDIODE (47 fingers) had to become 24 devices to spread over the array.
- Fix: the dummies beside the array keep only the finger next to it (the edge units see the same
  neighbour), those above and below stay whole units: 278 transistors, 64 of them dummies.
  The unit fingers themselves (174) are what the DAC is; the offset trim's note on its first DAC
  (211 devices) holds again for its simulation time.

### The top cell's first routes
- Seen: Magic's DRC found metal4 spacing errors at the core's top pins (vcs_o, vref, vbp): the
  via3 pads at the pins sat 0.2 um from the core's metal4 under its top edge. LVS then found the
  DDA's output apart from vcs: vcs's column ran only from the channel above the core up to the DAC.
- Fix: metal3 risers out of the core before the via to metal4; the column from the core's and
  the bias's vcs pins up to the DAC.

### Device probes do not reach extracted cells
- Seen: the model's LO-on bench probed @m.xbuf.xfp...[gm] and the DAC's diode [id], and the
  startup and ramp benches @m.xdut.xbias.xmsu...[id]; signoff numbers an extracted cell's devices
  anew, so each probe names nothing.
- Fix: the model puts copies of the buffer's and the DAC's schematics on the mixer's own nodes
  (ifp, ifn, vbp and vcs through unit-gain sources, so each device sits at its operating point
  and loads nothing) and probes those; the DAC's unit current is the sum of the diode's devices
  over its 47 fingers. The startup and ramp benches print v_sx_mv, the start-up leg's gate
  (near vss once the core runs, so the leg is off), in place of the leg's current.

### The drawn IP took three times as long to simulate as the IP with the core alone drawn
- Seen: the mix bench at tt took 190 s with the drawn IP (the first buffer, the DAC's whole
  dummy units) against 67 s with only the core drawn; the model bench at tt took 12 min. The first
  whole run of signoff/jolmix.toml on the drawn IP had not finished its trim rows after 52 min
  (each trim search 230 to 270 s, 16 runs on 8 cores). Magic's netlist holds 501 transistors,
  one a finger, against 338 devices in the schematics.
- Cause: device evaluation sets the time of every step, and the extraction splits every
  multi-finger device of the schematic into its fingers and keeps every dummy.
- Fix: `make extracted` takes each cell's netlist from `signoff extract` (Magic's, matched against
  the schematic) and joins its parallel fingers into the schematic's devices (tools/merge_fingers.py):
  fingers of one model, length and finger width on the same gate, bulk and pair of source and
  drain nets become devices of as many fingers as the schematic's devices of that size have,
  their junction areas summed; transistors whose four terminals are one net (the dummies) are
  left out, and every capacitor stays. signoff/jolmix.toml simulates those netlists
  (extracted = build/extracted/CELL.merged.spice); signoff checks that each still matches the
  schematic and holds Magic's capacitance. The IP's netlist falls from 501 transistors to 188.
  A joined device draws one mismatch sample for its whole area, as the schematic's does, and the
  kit sets its sigma by that area, so the spread of parallel fingers is the same. The mix bench
  read 11.165 dB on the joined netlist and 11.224 dB on Magic's finger by finger (tt, the same
  layout), and took 142 s against 462 s, both beside a whole run on the same cores.

### The drawn buffer and routes cost 0.5 dB of IF droop at ss_hot
- Seen (`signoff run signoff/jolmix.toml`, drawn IP, against the run with the core alone drawn):
  the gain at IF 264 MHz under that at 10 MHz reads 0.92, 1.44, 2.04 and 0.50 dB at tt, ss_cold,
  ss_hot and ff_hot against 0.60, 1.04, 1.51 and 0.26 dB; the gain at 5 GHz falls by 0.08 to
  0.11 dB (9.80, 11.92, 9.51 and 7.15 dB), inside the 0.3 dB that the step allows for wiring.
- Cause: the buffer's extracted inputs take 83 fF at tt (the schematic's estimate was 58 fF of
  gate and 10 fF of wiring), each IF node carries 108 fF of wiring in the IP (62 fF of it in the
  core), and the followers' pole into 1 pF sits near 540 MHz (model), under the plan's 800 MHz.
- Open: the row holds with 0.96 dB to spare at ss_hot; nothing was changed for it in this step.

### The trim's worst residual at LO 5.0 GHz reads 0.66 mV
- Seen: on the drawn IP the trim rows read sigma 0.14, 0.13 and 0.21 mV and worst 0.49, 0.25 and
  0.66 mV at LO 3.1, 4.0 and 5.0 GHz (limit 1 mV), against worst 0.29, 0.26 and 0.28 mV with the
  core alone drawn (on other draws). Sample 26 at 5.0 GHz ends at code 16, about 2.4 LSB from
  zero, where a noiseless search should end within one LSB.
- Cause: not isolated. Candidates: a decision taken on the LO ripple that passes the bench's 1 ns
  low-pass at 5 GHz, or outputs not settled within the one clock a decision waits, with the drawn
  IF capacitance.
- Open: the rows hold; the ctrl bench's default wait (W = 8 clocks) and majority (N = 255) are
  what the receiver runs, and the transistor bench runs the shortest (W = 1, N = 1).

### The model bench ran out of time in CI, and the IIP3 row failed with it
- Seen: `make test` in CI on a clean clone of 7caa98d (2026-12-26, 6023 s) ended SIGNOFF FAIL for
  jolmix: the spec check failed, and the faults check could not judge load_length_doubled, since
  the IIP3 row (a figure of the model bench) failed without the fault too. The part of CI's
  output that was kept does not hold the spec rows' lines.
- Cause (inferred from the run folders of the clean clone of 34a7ed8, not seen in CI's own): the
  model bench's folders span 28.4 to 29.1 min a corner under make test's load, against signoff's
  30 min time-out, and a bench that times out gives no figure. Its longest thread ran the
  linearity transients lin_gm, lin_quad and lin_buf one after another (118, 154 and 38 s alone
  at ff_hot); CI's whole run took 20% longer than the local clean clone of 67b9c72.
- Fix: model/linearity.py runs the three transients side by side. Alone at ff_hot the model bench
  took 2.5 min against 5.5 min; the 30 figures that `signoff sim` shows on its summary line
  were the same in both runs (the other 68 were not compared). The model and conv benches have
  60 min (conv's folders span 18 to 19 min a corner under the same load).
- Result: `.ci/run` on a clean clone of 337e9d1 with an empty HOME exited 0 in 4700 s; jolmix
  passed 54 of 54 spec items (IIP3 -7.49 dBm at ff_hot, model) and 5 of 5 faults. Under make
  test's load the model bench's folders spanned 16.8 to 17.1 min a corner, conv's 17.7 to 18.6 min
  and flat's at tt 20.4 min.
