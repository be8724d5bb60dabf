# jolmix

A folded double-balanced down-conversion mixer for the direct-conversion receiver of an MB-OFDM
UWB radio, in SKY130: RF 3.1 to 5.0 GHz to a zero IF, 1.71 to 1.89 V, -20 to 85 C. An NMOS
transconductor drives two fold nodes held at the supply by 10 nH chokes; from each fold node a
MIM cap takes the RF current into one pair of a PMOS LO switching quad, and each pair has its own
small PMOS current source. So the switch current (0.27 mA a pair at tt) is set apart from the
transconductor's 2 mA, and each pair is current-fed: a switch's threshold error moves its
switching instants, not its DC current. Resistive IF loads with a differential-difference CMFB
that trims the pairs' sources, lvt source-follower buffers into the baseband's 1 pF, and a
constant-gm bias with start-up complete it. The CMFB's reference vref is the V_GS of a
weak-inversion lvt NMOS in the bias (0.49 V at tt), higher at slow and cold corners and lower at
fast and hot ones, so the pair current vref / R_L moves less over the corners than 1/R_L would.
The core (transconductor, quad, load with CMFB) is drawn by a script and signed off extracted.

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
   bias: constant-gm + start-up, replica for vlo ─► vcm vbt vbc vbp vlo vref ─► all blocks
```

| Block | File | Ports |
|---|---|---|
| top | ip/jolmix.spice | rfp rfn lop lon outp outn en vdd vss |
| core (drawn: layout/jolmix_core.tcl) | ip/jolmix_core.spice | rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss |
| transconductor | ip/jolmix_gm.spice, layout/jolmix_gm.tcl | rfp rfn fp fn vcm vbt vbc vss |
| choke (coil model) | ip/jolmix_choke.spice | a b |
| switching quad | ip/jolmix_quad.spice, layout/jolmix_quad.tcl | fp fn lop lon ifp ifn vcs vlo vdd vss |
| IF load and CMFB | ip/jolmix_load.spice, layout/jolmix_load.tcl | ifp ifn vcs_o vref vbp vdd vss |
| buffer | ip/jolmix_buf.spice | ifp ifn outp outn vbp enb vdd vss |
| bias | ip/jolmix_bias.spice | vcm vbt vbc vbp vlo vref vcs en enb vdd vss |

The drawn core is 140 x 243 um (34,400 um2): transconductor at the bottom, the quad with C_f
under its common-centroid switch row in the middle, the loads and CMFB on top
(doc/jolmix_core_layout.png, made from the built GDS by layout/png_core.py, `make layout-png`).

## Results

The figures below come from `signoff run signoff/jolmix.toml` of 2026-12-25 (the run that
`make test` makes) on the **extracted core**: jolmix_core as drawn, capacitance extracted, with
the chokes, buffer and bias as schematic. signoff's own tables call such a run "on the
schematic" because those three blocks are. Rows marked model come from the Python model
(model/), whose parameters come from block benches run at the same corner on the same netlists.
Both configurations end SIGNOFF PASS, in the work tree and in .ci/run on a clean clone, with
the same figures. doc/datasheet.md holds the full table, the plots and the
recorded runs' figures; doc/records.md holds the recorded runs.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain, RF 4.000 GHz, IF 10 MHz (dB) | >= 5 at tt | 10.88 | 12.97 | 10.96 | 8.25 | extracted |
| Gain, RF 5.000 GHz, IF 10 MHz (dB) | >= 5 | 9.39 | 11.53 | 9.04 | 6.73 (6.34 at 1.71 V) | extracted |
| Gain variation, 3.1 to 5.0 GHz (dB) | <= 2 at tt | 1.49 | | | | extracted |
| Gain at IF 264 MHz under IF 10 MHz (dB) | <= 3 | 0.52 | 0.94 | 1.38 | 0.21 | extracted |
| IIP3 (dBm, available power of 100 ohm) | >= -10 | -6.93 | -6.64 | -5.77 | -6.77 | model |
| Model gain at 4 GHz against transistors (dB) | <= 0.5 | 0.072 | 0.074 | 0.044 | 0.069 | model and extracted |
| Offset sigma, 30 samples, LO 4.0 / 3.1 / 5.0 GHz (mV) | <= 5 at tt | 3.42 / 3.82 / 3.83 | | | | extracted |
| CMFB phase margin (deg) | >= 50 | 85.4 | 85.6 | 85.8 | 85.9 (84.9 at -20 C) | extracted |
| Start-up after a 10 ns supply step (us) | <= 1 | 0.363 | 0.469 | 0.449 | 0.367 | extracted |
| Supply current with en low (uA) | <= 1 | 0.011 | 0.012 | 0.013 | 0.142 | extracted, signoff sim |
| Start-up from en's rising edge (us) | <= 1 | 0.370 | 0.458 | 0.458 | 0.385 | extracted, signoff sim |
| Supply power, LO on (mW) | <= 12 at tt | 6.88 | 5.96 | 5.74 | 8.16 | extracted |
| DSB noise figure, IF 10 MHz (dB) | <= 12, stretch | 11.0 | 9.7 | 12.2 | 12.7 | model, estimate from .noise |
| LO-to-RF isolation at 5 GHz (dB) | >= 40, stretch | 101.7 | 102.2 | 100.5 | 101.3 | extracted |

The noise figure misses its stretch limit at ss_hot and ff_hot, which gates nothing and stands on
signoff/pending. The transistor two-tone IIP3 (`make twotone`) reads -6.82, -6.55 and -7.04 dBm at
tt, ss_cold and ff_hot, within 0.3 dB of the model. The planted faults are caught: the start-up
leg cut, the IF loads drawn at twice their length (the model's IIP3 falls to -10.4 to -11.5 dBm),
and a switch's drain strapped to the wrong IF node (LVS). The two power-down rows (pin en, high =
on) come from one-bench `signoff sim` runs of the off and wake benches on the extracted core, not
from the dated full run; the fault that removes the start-up leg's series switch puts the off
current at 2.39, 1.51 and 5.47 uA at tt, ss_hot and ff_hot (0.19 uA at ss_cold).

## Use

    make          # the benches at the typical corner, one at a time, and their results tables
    make layout   # the drawn core, build/layout/jolmix_core.gds (never committed)
    make test     # what CI runs: the tests, the layout, every sign-off configuration, pending

Recorded runs outside CI, each into build/records:

    make twotone CORNER=tt   # transistor two-tone IIP3 at one corner
    make curves              # the flat bench at the four corners
    make ramp                # a 100 us supply ramp at the four corners
    make op                  # DC levels at the four corners
    make crossings           # each block's shortest bench at the crossings
    make pairs               # each switch pair's DC current over mismatch (schematic)
    make layout-png          # doc/jolmix_core_layout.png from the GDS
    python3 tools/plots.py   # the datasheet's other plots, from build/signoff/jolmix and build/records

`make test` builds the layout, then runs `signoff run` on signoff/jolmix_core.toml and
signoff/jolmix.toml. This project needs the `signoff` command (the sign-off tool of this
workplace) besides ngspice, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT;
`.ci/run` installs the rest. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure stands on signoff/pending with its reason.

## Files

- ip/: one block a file, hand-written SPICE subcircuits on the kit's devices, with the reason for
  each size beside the device and junction areas on every MOS. The blocks of the drawn core carry
  no estimated wire loads (their wiring is extracted); the buffer and bias keep theirs (Cw_*).
- layout/: the core's Magic script (jolmix_core.tcl), one script a block, build.tcl (run by
  `make layout`) and png_core.py.
- benches/: plain ngspice decks, one per bench, drive.spice (the 50 ohm RF and LO sources and the
  1 pF loads), and measure.py (DFT gain, flatness, start-up time, Tian loop gain, isolation and
  two-tone intercept, run after a deck).
- model/: the Python model. jolmix_model.py is the command of the model and model_check benches;
  gain.py, linearity.py, offset.py and noise.py hold each part's equations and block benches
  (noise.py is also the noise bench); spice.py runs a block bench at signoff's corner.
- signoff/: jolmix.toml (the mixer: cells, benches, own rows, faults; kind models),
  jolmix_core.toml (the drawn core; kind analog), jolmix.limits.toml (the locked limits, an equal
  copy), records/crossings.toml (the crossing corners, for `make crossings` only), pending (what
  is not met, with reasons).
- tests/: tests of measure.py and of each part of the model, their inputs (cases/), and the
  planted faults (faults/).
- tools/gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps (`make gmid`; the
  tables are generated into build/gmid and not committed). tools/plots.py: the datasheet's plots.
- doc/: datasheet.md, design-notes.md (each failure: cause and fix), design_review.rst (every
  review finding, its severity, fix and the test that covers it), records.md (the recorded runs),
  and the plots, which tools/plots.py and layout/png_core.py generate.
