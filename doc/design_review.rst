jolmix: design review record
============================

Every finding of the reviews of jolmix, with the case that failed, its severity, the fix (or the
reason for none) and the test or run that now covers it. The plan was reviewed before any
circuit existed (DR-1 to DR-12), the plan again for the offset across the band (SR-1), and the
first circuit after it ran (RV-1 to RV-7). The reviews themselves are *jolmix: design review of
the plan* and its section *Review of the first circuit*.

Results come from ``signoff run signoff/jolmix.toml`` and ``signoff run signoff/jolmix_core.toml``
of 2026-12-25 on the **extracted core** (jolmix_core drawn by layout/jolmix_core.tcl, capacitance
extracted; chokes, buffer and bias as schematic), unless the entry says schematic or names a
recorded run (doc/records.md). Severities: *blocks* (a row fails or a check passes falsely),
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
     - 3.42 mV; pairs 0.256 to 0.291 mA, sigma 8.8 uA (schematic)
   * - DR-2
     - Offset budget used pair coefficients where the kit gives per-device ones
     - blocks
     - Per-device figures times sqrt(2); loads 694 um2 a side, switches 12 um2, LO caps 2.07 pF
     - offset rows; the model's offset terms (model bench)
     - 3.42 / 3.82 / 3.83 mV at LO 4.0 / 3.1 / 5.0 GHz; model 3.99 mV at tt (3.66 to 4.33 over the corners)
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
     - 0.328 V at ss_cold; 0.323 V or more at every crossing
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
     - 0.469 us worst (ss_cold); the ramp starts at every corner
   * - DR-7
     - Tail node at 0.15 to 0.25 V at ss_cold, cascode in triode
     - blocks
     - vcm 1.39 V from a replica of the pair's V_GS with a share of the supply
     - row tail_headroom (>= 0.3 V), every corner; ``make crossings``
     - 0.361 V at ss_cold
   * - DR-8
     - Linearity budget: starvation taken for the linear limit, dBm at the pins 6 dB high
     - blocks
     - IIP3 in the available power of the 100 ohm source; the model's starvation from an LO-on bench
     - iip3 row (model); ``make twotone`` (recorded)
     - model -5.77 to -6.93 dBm; two-tone -6.55 to -7.04 dBm on the extracted core
   * - DR-9
     - Quad input resistance below its floor; fold share spreads 2.1 to 2.7 dB over the band
     - blocks
     - I_pair near 0.3 mA, tank near the band's centre, fold-node capacitance budgeted
     - row flatness; flat prints the gain at each RF
     - 1.49 dB at tt
   * - DR-10
     - Gain target contradicted the offset and IIP3 budgets
     - margin
     - Gain target 9.5 to 10.5 dB at tt; gain_5g budgeted at the worst corner after extraction
     - rows gain_5g, gain_5g_lv
     - 6.73 dB at ff_hot, 6.34 dB at ff_hot and 1.71 V
   * - DR-11
     - The CMFB's worst corner (fast, cold) was not among the four
     - blocks
     - Locked row cmfb_pm_fc
     - row cmfb_pm_fc
     - 84.9 deg
   * - DR-12
     - Bench plan cost: 400k-point start-up runs, 90 offset runs
     - minor
     - LO at 0 in start-up; offset samples at tt only
     - CI's wall time, printed by make test
     - make test 326 s on 8 cores (.ci/run, clean clone)
   * - SR-1
     - Offset checked only at LO 4 GHz, while the fold tank's impedance, and with it the rectified
       switch-threshold term, changes across the band
     - margin
     - Same limit held at the band's LO edges
     - own rows offset_lo31, offset_lo50
     - 3.82 and 3.83 mV
   * - RV-1
     - Gain at 5 GHz 4.05 dB at ff_hot once layout capacitance is added (fold node 245 fF)
     - blocks
     - Schematic gain raised to 7.5 dB at ff_hot; sa/sb and fold straps kept short in the layout
       (sa 46 fF of wiring, fp 8 fF); sources W=30
     - row gain_5g on the extracted core
     - 6.73 dB at ff_hot (schematic 7.54)
   * - RV-2
     - Commutation 0.43 of 2/pi at tt, 0.33 at ff_hot; I_pair follows 1/R_L up at the fast corner
     - margin
     - vref from the bias's V_GS cell, so I_pair moves less than 1/R_L over the corners
     - row gain_5g_lv (ff_hot at 1.71 V); ``make crossings``
     - 6.34 dB; the lowest of the crossings too (7.15 dB on the schematic)
   * - RV-3
     - Gain bought with a smaller switch current costs IIP3 one for one
     - margin
     - IIP3 held at -8 dBm or better while raising gain: the V_GS-referenced vref gives ss_cold more
       I_pair, where the IIP3 floor is; lvt followers keep the buffer's headroom at 0.49 to 0.53 V
     - iip3 row (model) and its fault load_length_doubled; ``make twotone`` at tt, ss_cold, ff_hot (recorded)
     - two-tone -6.82, -6.55, -7.04 dBm, model -6.93, -6.64, -6.77 dBm; the fault gives -10.4 to -11.5 dBm
   * - RV-4
     - The DSB noise estimate is not a bound in either direction
     - margin (stretch row)
     - The model's noise figure: switch, gate-resistor and LO noise averaged over 24 static LO
       phases, noise at 3 and 5 times the LO folded with the steering's harmonics, each part printed
     - nf_dsb (stretch) and the model bench; tests/test_model_noise.py
     - 9.7 to 12.7 dB (estimate); misses the stretch limit at ss_hot and ff_hot, on pending
   * - RV-5
     - Start-up time read from the supply current while the IF common mode was still 132 mV off
     - minor
     - t_start_us also waits for the IF common mode within 20 mV of vref; a test covers it
     - row startup; tests/test_measure.py
     - 0.469 us at ss_cold, set by the common mode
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
