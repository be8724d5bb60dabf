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

### Gain at 5 GHz under 5 dB at the crossing ff, 1.71 V, 85 C (open)
- Seen: conv bench, one run outside CI during the bias rework (passives low): 4.81 dB.
- Cause: I_pair follows the bias current, which the low resistor corner raises about 15% at the
  fast corners; the switches then commutate more softly with the fixed 600 mVpp LO, and the low
  supply leaves less of it. At the locked ff_hot corner (1.89 V) the margin is 0.13 dB.
- Fix: not yet; it stands on signoff/pending. Lowering vref by 10% at ff_hot gave +0.25 dB in a
  trial; a vref that does not follow the resistor corner is the next thing to try.
