jolmix: design review record
============================

Every finding of the reviews of jolmix, with the case that failed, its severity, the fix (or the
reason for none) and the test or run that now covers it. The plan was reviewed before any
circuit existed (DR-1 to DR-12), the plan again for the offset across the band (SR-1), the
first circuit after it ran (RV-1 to RV-7), the drawn core and the model (RV-8 to RV-13), the
plan's additions for power-down, margin, trim and the rest drawn (DR-13 to DR-17), the power-down
and margin step (RV-14, RV-15), and the plan's IIP2, I/Q pair and views (DR-18 to DR-22). The
reviews themselves are *jolmix: design review of the plan* and its sections *Review of the first
circuit*, *Review of the drawn core and the model*, *Review of the plan's additions*, *Review of
the power-down and the margin step* and *Review of the plan's IIP2, I/Q pair and views*. The
step that drew the rest adds what was found while drawing (DW-1 to DW-4), and a later check of the
drawn IP's power-down adds RV-16; no reviewer has read those steps yet.

Results come from ``signoff run`` of signoff/jolmix.toml and of each drawn cell's configuration,
2026-12-25, on the **drawn IP** (jolmix_ip drawn by layout/jolmix_ip.tcl with every block and the
wiring between them, capacitance extracted, parallel fingers joined; the chokes as their coil
model), unless the entry says schematic, names a recorded run (doc/records.md) or says the core
alone was drawn (the step before); RV-16's result comes from the run that ``make test`` made in
.ci/run on a clean clone of 67b9c72, 2026-12-26. Severities: *blocks* (a row fails or a check passes falsely),
*margin* (a row holds with too little room), *minor*.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 28 16 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR-1
     - Voltage-fed pairs: each switch's V_SG sets its DC current, offset sigma 10 to 21 mV
     - blocks
     - Each pair has its own PMOS I_pair source and takes RF through C_f; the CMFB trims the sources
     - offset row (30 samples); ``make pairs`` prints each pair's current (schematic, device probes)
     - 4.12 mV; pairs 0.256 to 0.291 mA, sigma 8.8 uA (schematic, before C_f 1.2 pF)
   * - DR-2
     - Offset budget used pair coefficients where the kit gives per-device ones
     - blocks
     - Per-device figures times sqrt(2); loads 694 um2 a side, switches 12 um2, LO caps 2.07 pF
     - offset rows; the model's offset terms (model bench)
     - 4.12 / 4.64 / 4.41 mV at LO 4.0 / 3.1 / 5.0 GHz; model 3.99 mV at tt (3.66 to 4.33 over the corners)
   * - DR-3
     - One-stage DDA cannot reach the control voltage; the loop saturates
     - blocks
     - DDA with a PMOS mirror output reaching vdd - 0.15 V
     - cmfb prints vcs and cm_err_mv; row cmfb_cm (within 20 mV); no pm_deg beyond 20 mV
     - cm_err -2.2 to 2.1 mV
   * - DR-4
     - One fixed switch gate bias starves the pair sources at one end of the corners
     - blocks
     - vlo from a replica: a 0.3 V drop from vdd, then a diode switch replica
     - row src_headroom (V_SD >= 0.2 V), every corner; ``make crossings``
     - 0.328 V at ss_cold; 0.324 V or more at every crossing
   * - DR-5
     - The start-up bench passed a dead bias
     - blocks
     - No t_start_us unless the final supply current is within 25% of 3.9 mA
     - fault startup_leg_cut (fails row startup)
     - caught
   * - DR-6
     - Start-up set by the CMFB's slew, 0.9 to 3.9 us
     - blocks
     - Compensation returned to vdd, DDA degenerated, LO at 0 in the start-up bench
     - row startup; ``make ramp`` (100 us supply ramp, recorded)
     - 0.522 us worst (ss_cold); the ramp starts at every corner (core alone drawn)
   * - DR-7
     - Tail node at 0.15 to 0.25 V at ss_cold, cascode in triode
     - blocks
     - vcm 1.39 V from a replica of the pair's V_GS with a share of the supply
     - row tail_headroom (>= 0.3 V), every corner; ``make crossings``
     - 0.363 V at ss_cold
   * - DR-8
     - Linearity budget: starvation taken for the linear limit, dBm at the pins 6 dB high
     - blocks
     - IIP3 in the available power of the 100 ohm source; the model's starvation from an LO-on bench
     - iip3 row (model); ``make twotone`` (recorded)
     - model -6.15 to -7.49 dBm on the drawn IP; two-tone -6.88 to -7.42 dBm on the extracted core before the trim DAC
   * - DR-9
     - Quad input resistance below its floor; fold share spreads 2.1 to 2.7 dB over the band
     - blocks
     - I_pair near 0.3 mA, tank near the band's centre, fold-node capacitance budgeted
     - row flatness; flat prints the gain at each RF
     - 1.37 dB at tt
   * - DR-10
     - Gain target contradicted the offset and IIP3 budgets
     - margin
     - Gain target 9.5 to 10.5 dB at tt; gain_5g budgeted at the worst corner after extraction
     - rows gain_5g, gain_5g_lv
     - 7.15 dB at ff_hot, 6.76 dB at ff_hot and 1.71 V
   * - DR-11
     - The CMFB's worst corner (fast, cold) was not among the four
     - blocks
     - Locked row cmfb_pm_fc
     - row cmfb_pm_fc
     - 85.8 deg
   * - DR-12
     - Bench plan cost: 400k-point start-up runs, 90 offset runs
     - minor
     - LO at 0 in start-up; offset samples at tt only
     - CI's wall time, printed by make test
     - make test 2221 s on 8 cores (.ci/run, clean clone, with the trim); over the 30 minutes aimed
       at, on signoff/pending
   * - SR-1
     - Offset checked only at LO 4 GHz, while the fold tank's impedance, and with it the rectified
       switch-threshold term, changes across the band
     - margin
     - Same limit held at the band's LO edges
     - own rows offset_lo31, offset_lo50
     - 4.64 and 4.41 mV
   * - RV-1
     - Gain at 5 GHz 4.05 dB at ff_hot once layout capacitance is added (fold node 245 fF)
     - blocks
     - Schematic gain raised to 7.5 dB at ff_hot; sa/sb and fold straps kept short in the layout
       (sa 46 fF of wiring, fp 8 fF); sources W=30
     - row gain_5g on the extracted core
     - 7.15 dB at ff_hot on the drawn IP (7.26 with the core alone drawn; 6.73 with C_f 2.07 pF; schematic 7.54)
   * - RV-2
     - Commutation 0.43 of 2/pi at tt, 0.33 at ff_hot; I_pair follows 1/R_L up at the fast corner
     - margin
     - vref from the bias's V_GS cell, so I_pair moves less than 1/R_L over the corners
     - row gain_5g_lv (ff_hot at 1.71 V); ``make crossings``
     - 6.76 dB on the drawn IP (6.87 with the core alone drawn, the lowest of the crossings too)
   * - RV-3
     - Gain bought with a smaller switch current costs IIP3 one for one
     - margin
     - IIP3 held at -8 dBm or better while raising gain: the V_GS-referenced vref gives ss_cold more
       I_pair, where the IIP3 floor is; lvt followers keep the buffer's headroom at 0.49 to 0.53 V
     - iip3 row (model) and its fault load_length_doubled; ``make twotone`` at tt, ss_cold, ff_hot (recorded)
     - two-tone -7.21, -6.88, -7.42 dBm before the trim DAC, model -7.30, -6.96, -7.58 dBm with it; the fault gives -11.4 to -12.3 dBm
   * - RV-4
     - The DSB noise estimate is not a bound in either direction
     - margin (stretch row)
     - The model's noise figure: switch, gate-resistor and LO noise averaged over 24 static LO
       phases, noise at 3 and 5 times the LO folded with the steering's harmonics, each part printed
     - nf_dsb (stretch) and the model bench; tests/test_model_noise.py
     - 9.0 to 11.5 dB (estimate) with the 92 kohm gate resistors (RV-10); 9.7 to 12.7 dB before
   * - RV-5
     - Start-up time read from the supply current while the IF common mode was still 132 mV off
     - minor
     - t_start_us also waits for the IF common mode within 20 mV of vref; a test covers it
     - row startup; tests/test_measure.py
     - 0.522 us at ss_cold, set by the common mode
   * - RV-6
     - The quad returned its resistor bodies and wire loads to node 0
     - blocks
     - vss port on jolmix_quad, passed from jolmix_core
     - LVS of jolmix_core
     - match
   * - RV-7
     - The review record was not where the specification puts it, without severities
     - minor
     - This file
     - this file
     - done
   * - RV-8
     - Gain at 5 GHz 4.94 dB at ff_hot and 1.71 V with the LO at 500 mVpp (6.34 at 600 mVpp);
       1.2 dB lost at tt for 1.6 dB less LO
     - margin
     - C_f cut from 2.07 to 1.2 pF a side, so the fold tank peaks higher (design notes, Margin at
       low LO drive); the LO-level target at tt is missed and stands on signoff/pending
     - own row gain_5g_lo500; ``make losweep`` (recorded, 300 to 900 mVpp at tt and at ff_hot 1.71 V)
     - 5.35 dB at ff_hot, 1.71 V, 500 mVpp (5.46 with the core alone drawn); at tt -1.20 / +1.51 dB at 500 / 800 mVpp, target missed,
       on signoff/pending
   * - RV-9
     - Offset sigma 3.64 to 4.26 mV at ss_hot, samples out to +11.6 mV, ahead of 40 to 60 dB of
       baseband gain
     - margin
     - The offset trim: a sign-magnitude current DAC at the IF nodes (full scale at least +-26 mV),
       the control logic's search for each band's code
     - the trim rows (residual at LO 3.1, 4.0, 5.0 GHz), the DAC's full-scale rows
     - residual sigma 0.15 to 0.17 mV, every sample within 0.29 mV; full scale 29.2 mV or more
   * - RV-10
     - Noise figure estimate 12.2 dB at ss_hot and 12.7 dB at ff_hot; the gate resistors take
       3.19 of F - 1 = 11.6 at tt
     - margin (stretch row)
     - Gate resistors 92 kohm (three 30 um segments in series a gate): the gate's noise falls
       as the resistor outgrows the LO cap's 7.7 kohm at the IF
     - nf_dsb at every corner; the model's noise parts (share_gate_res)
     - 9.0 to 11.5 dB (estimate), met at every corner; gate resistors 0.74 of F - 1 = 8.84 at tt
   * - RV-11
     - Flatness 1.92 dB at ss_hot (limit 2 dB, at tt)
     - margin
     - C_f 1.2 pF (as RV-8): the tank's peak moves up, toward 5 GHz
     - ``make curves`` (recorded)
     - 1.33 to 1.74 dB at the four corners (core alone drawn); 1.37 dB at tt on the drawn IP
   * - RV-12
     - No power-down and no trim: the IP cannot sit in a duty-cycled receiver
     - blocks (use)
     - Pin en: bias held off, start-up leg disabled, gate lines at their off rails, vcs at vdd,
       outputs pulled to vss; the offset trim with its logic (RV-9)
     - own rows off_current and wake; fault vcs_off_switch_missing; ``make toggle`` (recorded);
       the trim rows
     - 0.179 uA and 0.569 us at worst on the drawn IP; the fault reads 406 to 575 uA; ten cycles
       return within 0.14 mV and 0.01% (before the DAC)
   * - RV-13
     - A fresh clone's ``make`` stopped at the missing GDS of the drawn core
     - blocks (use)
     - Every make target that simulates the drawn core builds the layout first
     - ``make`` on a clean clone with an empty HOME
     - the typical table printed, exit 0 (clean clone, empty HOME, 2026-12-25)
   * - DR-13
     - Single sign decisions near zero are coin tosses in the output's noise (0.5 mV rms at tt,
       1 to 1.4 LSB); a noiseless transistor bench would pass them
     - blocks (check passes falsely)
     - Each bit decided by a majority of N sign samples after a settling wait (register fields),
       the samples split between the trial code and one LSB under it; the logic bench adds seeded
       Gaussian noise of the worst corner's output rms (0.6 mV, ss_cold); the transistor bench
       keeps N = 1, noiseless, and says so
     - rows ctrl_residual (1000 cases), ctrl_residual_lsb020 and _lsb035; rows trim_sigma_* and
       trim_worst_*; fault ctrl_sign_ignored
     - 100% within one LSB at 0.27 mV, 99.6% at 0.2 mV (N = 255); the fault reads 0%
   * - DR-14
     - A registered band-to-code path misses the 9.47 ns guard interval on about half the hops at
       66 MHz
     - blocks
     - band[1:0] to the code through a combinational mux of static latches, 2 ns at the slow
       corner in the flow
     - row hop_settle (d_cosim, from band's edge, the logic's 2 ns as the bridge's delay) at every
       corner; row ctrl_band_code
     - hop 5.2 to 6.6 ns over the corners (9.5 ns limit); band to code 1.78 ns at ss_n40C_1v60
   * - DR-15
     - The off-current row cannot see the logic's leakage (about 1 uA at 85 C for 80 flops and
       300 gates), which stays powered with en low
     - blocks (check passes falsely)
     - vdd's off current at most 1 uA on transistors; the logic's leakage from the flow's power
       report with the fast library, codes in latches, flops kept few (limit revised by DR-21)
     - row off_current; row ctrl_leakage
     - 0.179 uA at ff_hot; the logic 1.937 uA; the IP 2.12 uA
   * - DR-16
     - The trim's full scale (22 mV) is short of 5 sigma at 500 mVpp of LO (about 25 mV)
     - margin
     - Full scale at least +-26 mV at every corner, LSB at most 0.35 mV, seven magnitude bits; the
       unit current a copy of I_pair, so of vref / R_L
     - rows trim_fs, trim_lsb, trim_sign (dac_fs, LO on, every corner); fault trim_sign_swapped
     - full scale 29.0 mV (ff_hot) to 40.1 mV (ss_cold); LSB 0.23 to 0.32 mV; the fault reads -34.9 mV
   * - DR-17
     - A DNL check without mismatch reads zero; 0.6 um2 units give about 0.7 LSB of sigma at
       mid-scale
     - blocks (check passes falsely)
     - The DAC bench on 30 mismatch samples at tt; units of 8 um2 (1.7% current sigma)
     - rows trim_dnl, trim_monotonic
     - worst DNL 0.41 LSB, smallest step 0.63 LSB
   * - RV-14
     - The offset rows hang on the draw: a 30-sample sigma has a standard error near 13%, and a
       changed netlist draws anew
     - margin
     - The DAC is instanced after every other block, so the other devices keep their draws; the
       offset rows are recorded on a second draw
     - the offset rows at code zero on the DAC's netlist; ``signoff sim ... offset --seed 2``
       (recorded)
     - with the core alone drawn, every sample as before the DAC within 0.3 uV (3.96, 4.51,
       4.26 mV; second draw 3.74, 4.29, 4.04 mV); the drawn IP draws anew: 4.12, 4.64, 4.41 mV,
       second draw 2.96, 3.41, 3.21 mV
   * - RV-15
     - Nothing measured IIP2, zero-IF's second-order intercept: +25.7 dBm worst of 8 samples
     - margin (use)
     - An IIP2 bench on mismatch samples; the mechanism found on the bench (the switches'
       threshold mismatch)
     - stretch row iip2; ``make iip2`` and ``make iip2sens`` (recorded)
     - +24.3 dBm at 3 sigma on the drawn IP (worst sample +29.8 dBm; +22.6 with the core alone
       drawn), unmet, on signoff/pending
   * - DR-18
     - One bias for two paths leaves the second path running with en low (about 0.5 mA)
     - blocks
     - planned for the I/Q pair: a second pull-up output vcsq, a supply pin a path
     - planned: off current and wake on each path's supply; the off-switch fault on vcsq
     - open (the I/Q pair is not built)
   * - DR-19
     - A worst of 8 samples bounds IIP2 at about 1.7 sigma; -20 dBm starves the pairs, where an
       intercept from -35 and -30 dBm says nothing
     - blocks (check passes falsely)
     - The row judges the signed IM2 along the tones' difference phase with the 3-sigma statistic;
       the slope shown at two levels; a recorded run at -23 dBm a tone
     - stretch row iip2 (3sigma of 8 samples); ``make iip2`` (recorded at -23 dBm a tone)
     - slope 1.89 to 2.06 on every sample; the -23 dBm run in doc/records.md
   * - DR-20
     - Image rejection stated for an ideal LO, on a mixer whose gain follows the LO
     - blocks (check passes falsely)
     - planned for the I/Q pair: the LO's amplitude balance in the recorded sweeps
     - planned: the I/Q bench with the Q LO 0.25 dB low
     - open (the I/Q pair is not built)
   * - DR-21
     - Eight codes in flops cannot meet the logic's leakage target (64 dfrtp_1 take 1.16 uA)
     - budget
     - Codes and control in latches, flops few, leaky cells out of synthesis and no clock tree;
       the logic's row at most 2 uA, the IP's off current within 2.5 uA
     - row ctrl_leakage; the datasheet's off current as the sum
     - 1.937 uA with ff_100C_1v95 (39 latches, 62 flops, 513 cells); the IP 0.179 + 1.937 = 2.12 uA
   * - DR-22
     - The behavioural view claims parts that nothing feeds or checks
     - blocks (check passes falsely)
     - planned for the views: IIP2 from the iip2 row, the offset as a parameter, the code's
       transfer from the DAC bench, tanh inputs, noise for .noise only
     - planned: the view against the transistors
     - open (the views are not built)
   * - DW-1
     - The plan's text lags the design: the IF nodes and vref at 0.4 V (the design's vref is the
       CTAT cell's V_GS, 0.44 to 0.53 V), the bias without vcs, en and enb, the followers' pole
       near 800 MHz (the drawn buffer's is near 540 MHz)
     - minor
     - none in the project: the plan is not the project's to edit; the datasheet states the
       design's figures
     - signoff/pending, row plan_text
     - open
   * - DW-2
     - The drawn buffer takes 69 to 101 fF on each IF node and its pole into 1 pF falls near
       540 MHz: the IF droop at 264 MHz grows from 1.51 to 2.04 dB at ss_hot
     - margin
     - none yet; the row holds with 0.96 dB (limit 3 dB). A follower of less gate area, or a
       source current restored above 0.5 mA, would win some back at the cost of offset or power
     - row if_264 on the drawn IP
     - 0.92 / 1.44 / 2.04 / 0.50 dB at tt / ss_cold / ss_hot / ff_hot
   * - DW-3
     - Magic's extraction splits every multi-finger device into its fingers and keeps every dummy:
       the drawn IP simulated three times as slowly as with the core alone drawn
     - margin (CI's time)
     - tools/merge_fingers.py joins parallel fingers into the schematic's devices and leaves out
       the dummies (all four terminals on one net); signoff/jolmix.toml simulates those netlists
       and signoff checks each against the schematic and Magic's capacitance
     - ``make extracted``; tests/test_merge_fingers.py; the whole run of signoff/jolmix.toml
     - 501 transistors to 188 in the IP; mix at tt 11.165 dB joined against 11.224 dB finger by
       finger; the whole run 1796 s on 8 cores
   * - DW-4
     - The trim search's worst residual at LO 5.0 GHz reads 0.66 mV on the drawn IP (0.28 mV with
       the core alone drawn, on other draws): about 2.4 LSB, where a noiseless search should end
       within one
     - margin
     - none yet; the cause is not isolated (candidates: a decision on the LO ripple that passes
       the comparator's 1 ns low-pass at 5 GHz; the outputs' settling within one clock with the
       drawn IF capacitance)
     - rows trim_worst_lo50 (every sample within 1 mV) and trim_sigma_lo50
     - sigma 0.21 mV, worst 0.66 mV (sample 26, code 16): met
   * - RV-16
     - en low 0.1 us from running: wake 2.83 us at ss_cold; vcm, still high, held the start-up
       PMOS off
     - blocks
     - sx set to vdd while off; the leg opened by a series NMOS
     - row wake_short
     - 0.386 us at ss_cold
