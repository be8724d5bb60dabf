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
A pin en (CMOS at vdd, high = on) powers the mixer down: with en low, switches in the bias and
buffer hold every bias line at its off rail, the pair sources' gate line vcs at vdd and the
outputs at vss, and the supply draws under 1 uA.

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

The drawn core is 141 x 239 um (33,650 um2): transconductor at the bottom, the quad with C_f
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
| Gain, RF 4.000 GHz, IF 10 MHz (dB) | >= 5 at tt | 11.24 | 13.33 | 11.34 | 8.59 | extracted |
| Gain, RF 5.000 GHz, IF 10 MHz (dB) | >= 5 | 9.90 | 12.00 | 9.60 | 7.26 (6.87 at 1.71 V) | extracted |
| Gain, RF 5.000 GHz, LO 500 mVpp, ff_hot at 1.71 V (dB) | >= 5 | | | | 5.46 | extracted |
| Gain variation, 3.1 to 5.0 GHz (dB) | <= 2 at tt | 1.35 | 1.33 | 1.74 | 1.34 | extracted; ss_cold, ss_hot, ff_hot from `make curves` |
| Gain at IF 264 MHz under IF 10 MHz (dB) | <= 3 | 0.53 | 0.96 | 1.41 | 0.22 | extracted |
| IIP3 (dBm, available power of 100 ohm) | >= -10 | -7.29 | -6.96 | -6.20 | -7.33 | model |
| Model gain at 4 GHz against transistors (dB) | <= 0.5 | 0.071 | 0.074 | 0.044 | 0.065 | model and extracted |
| Offset sigma, 30 samples, LO 4.0 / 3.1 / 5.0 GHz (mV) | <= 5 at tt | 3.96 / 4.51 / 4.26 | | | | extracted |
| CMFB phase margin (deg) | >= 50 | 86.2 | 86.3 | 86.6 | 86.7 (85.8 at -20 C) | extracted |
| Start-up after a 10 ns supply step (us) | <= 1 | 0.363 | 0.471 | 0.451 | 0.365 | extracted |
| Supply current with en low (uA) | <= 1 | 0.007 | 0.007 | 0.009 | 0.138 | extracted |
| Start-up from en's rising edge (us) | <= 1 | 0.373 | 0.463 | 0.461 | 0.384 | extracted |
| Supply power, LO on (mW) | <= 12 at tt | 6.88 | 5.96 | 5.74 | 8.16 | extracted |
| DSB noise figure, IF 10 MHz (dB) | <= 12, stretch | 9.9 | 9.0 | 11.4 | 11.2 | model, estimate from .noise |
| LO-to-RF isolation at 5 GHz (dB) | >= 40, stretch | 101.2 | 101.7 | 99.9 | 100.8 | extracted |

Every row is met at every corner it names. The gain at 5 GHz with the LO at 500 mVpp is an own row
at the lowest corner (ff_hot at 1.71 V); at tt the LO level moves the gain at 5 GHz by -1.20 and
+1.51 dB at 500 and 800 mVpp against 600 mVpp (`make losweep`, doc/gain_lo.png), more than the
1 dB that this step aimed at, and that stands on signoff/pending. So does the offset: its rows
hold at 5 mV, but LO 3.1 and 5.0 GHz read over the 4 mV that the step set out to keep. The
transistor two-tone IIP3 (`make twotone`) reads -7.21, -6.88 and -7.42 dBm at tt, ss_cold and
ff_hot, within 0.1 dB of the model. en toggled ten times (`make toggle`) returns the IF common
mode within 0.14 mV and the supply current within 0.01% of the first operating point at every
corner. The planted faults are caught: the start-up leg cut, the IF loads drawn at twice their
length (the model's IIP3 falls to -11.4 to -12.2 dBm), the pair sources' gate line vcs left
without its off switch (347 to 499 uA with en low), and a switch's drain strapped to the wrong IF
node (LVS).

## Use

    make          # the benches at the typical corner, one at a time, and their results tables
    make layout   # the drawn core, build/layout/jolmix_core.gds (never committed)
    make test     # what CI runs: the tests, the layout, every sign-off configuration, pending

Recorded runs outside CI, each into build/records:

    make twotone CORNER=tt   # transistor two-tone IIP3 at one corner
    make curves              # the flat bench at the four corners
    make losweep             # conv over LO levels of 300 to 900 mVpp, at tt and at ff_hot 1.71 V
    make toggle              # en toggled ten times, at the four corners
    make ramp                # a 100 us supply ramp at the four corners
    make op                  # DC levels at the four corners
    make crossings           # each block's shortest bench at the crossings
    make pairs               # each switch pair's DC current over mismatch (schematic)
    make layout-png          # doc/jolmix_core_layout.png from the GDS
    python3 tools/plots.py   # the datasheet's other plots, from build/signoff/jolmix and build/records (matplotlib)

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
  1 pF loads, en tied to vdd), rest.spice (the pins at rest and the loads, for the power-down
  decks that drive en), and measure.py (DFT gain, flatness, start-up time, Tian loop gain,
  isolation and two-tone intercept, run after a deck).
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
