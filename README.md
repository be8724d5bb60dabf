# jolmix

A folded double-balanced down-conversion mixer for the direct-conversion receiver of an MB-OFDM
UWB radio, in SKY130: RF 3.1 to 5.0 GHz to a zero IF, 1.71 to 1.89 V, -20 to 85 C. An NMOS
transconductor drives two fold nodes held at the supply by 10 nH chokes; from each fold node a
MIM cap takes the RF current into one pair of a PMOS LO switching quad, and each pair has its own
small PMOS current source. So the switch current (0.3 mA a pair) is set apart from the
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
| top | ip/jolmix.spice | rfp rfn lop lon outp outn vdd vss |
| core (drawn: layout/jolmix_core.tcl) | ip/jolmix_core.spice | rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss |
| transconductor | ip/jolmix_gm.spice, layout/jolmix_gm.tcl | rfp rfn fp fn vcm vbt vbc vss |
| choke (coil model) | ip/jolmix_choke.spice | a b |
| switching quad | ip/jolmix_quad.spice, layout/jolmix_quad.tcl | fp fn lop lon ifp ifn vcs vlo vdd vss |
| IF load and CMFB | ip/jolmix_load.spice, layout/jolmix_load.tcl | ifp ifn vcs_o vref vbp vdd vss |
| buffer | ip/jolmix_buf.spice | ifp ifn outp outn vbp vdd vss |
| bias | ip/jolmix_bias.spice | vcm vbt vbc vbp vlo vref vdd vss |

The drawn core is 140 x 243 um (34,400 um2): transconductor at the bottom, the quad with C_f
under its common-centroid switch row in the middle, the loads and CMFB on top
(doc/jolmix_core_layout.png, made from the built GDS by layout/png_core.py, `make layout-png`).

## Results

The figures below come from `signoff run signoff/jolmix.toml` of 2026-12-25 on the **extracted
core** (jolmix_core as drawn, capacitance extracted, with the chokes, buffer and bias as
schematic; signoff's own tables call such a run "on the schematic" because those three blocks
are), at each locked corner with the kit's combined models, as `make test` ran it in .ci/run on a
clean clone (326 s on 8 cores). `signoff run signoff/jolmix_core.toml` (DRC in KLayout and Magic, LVS, extraction,
its row and its layout fault) ends SIGNOFF PASS; the mixer's run ends SIGNOFF OPEN, the model's
rows and parts being on signoff/pending. No figure here comes from a model. Corners: tt tt 1.8 V
27 C; ss_cold ss 1.71 V -20 C; ss_hot ss 1.71 V 85 C; ff_hot ff 1.89 V 85 C (passives high at ss,
low at ff); fast-cold is ff 1.89 V -20 C.

| Bench: figure | Limit | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|---|
| conv: gain_db, RF 5.000 GHz, IF 10 MHz | >= 5 dB | 9.39 | 11.53 | 9.04 | 6.73 | gain_5g met |
| conv: gain_db at 1.71 V | >= 5 dB (own row) | | | | 6.34 | gain_5g_lv met |
| conv: if_dev_db, IF 264 MHz against 10 MHz | <= 3 dB | 0.52 | 0.94 | 1.38 | 0.21 | if_264 met |
| flat: gain at 3.1 / 3.5 / 4.0 / 4.5 / 5.0 GHz (dB) | - | 10.17 / 10.86 / 10.88 / 10.28 / 9.39 | | | | - |
| flat: var_db | <= 2 dB (tt) | 1.49 | | | | flatness met |
| mix: gain_db, RF 4.000 GHz, IF 10 MHz | >= 5 dB (tt) | 10.88 | 12.97 | 10.96 | 8.25 | mix_tt met |
| mix: p_mw, supply power, LO on | <= 12 mW (tt) | 6.88 | 5.96 | 5.74 | 8.16 | power met |
| mix: v_sd_src, I_pair source V_SD (V) | >= 0.2 V (own row, DR-4) | 0.376 | 0.328 | 0.378 | 0.455 | src_headroom met |
| mix: v_tail, pair's common source (V) | >= 0.3 V (own row, DR-7) | 0.408 | 0.361 | 0.377 | 0.469 | tail_headroom met |
| offset: vos_mv sigma, 30 samples, LO 4.0 / 3.1 / 5.0 GHz | <= 5 mV (tt) | 3.42 / 3.82 / 3.83 | | | | offset, offset_lo31, offset_lo50 met |
| cmfb: pm_deg | >= 50 deg | 85.4 | 85.6 | 85.8 | 85.9; 84.9 fast-cold | cmfb_pm, cmfb_pm_fc met |
| cmfb: ugb_mhz | - | 6.11 | 5.77 | 4.58 | 5.81; 8.12 fast-cold | - |
| cmfb: vcs (V) | - | 0.630 | 0.438 | 0.627 | 0.843; 0.653 fast-cold | - |
| cmfb: cm_err_mv | within 20 mV (own row, DR-3) | -0.33 | -2.20 | -0.01 | 2.07; -0.45 fast-cold | cmfb_cm met |
| startup: t_start_us (supply current and IF common mode settled) | <= 1 us | 0.363 | 0.469 | 0.449 | 0.367 | startup met |
| startup: i_final_ma | within 25% of 3.9 mA for a value | 3.82 | 3.49 | 3.36 | 4.32 | - |
| noise: nf_dsb_db (estimate from .noise) | <= 12 dB (stretch) | 13.4 | 12.4 | 14.3 | 14.6 | nf_dsb missed (stretch, on pending) |
| iso: lo_rf_db, differential | >= 40 dB (stretch) | 101.7 | 102.2 | 100.5 | 101.3 | lo_rf_iso met |

The drawn core's own row, core_cmfb_pm (the CMFB loop broken between the core's vcs_o and vcs),
gives 85.4 to 85.9 deg at tt, ss_cold and ff_hot. The planted faults are caught: the start-up leg
cut fails the startup row, and switch A2's drain strapped to ifp in the quad's script fails LVS.
Before drawing, the schematic with estimated wire loads gave 10.17 / 12.28 / 7.54 dB at 5 GHz at
tt / ss_cold / ff_hot and 7.15 dB at ff_hot and 1.71 V (doc/design-notes.md). The transistor
two-tone IIP3 and the crossings are recorded in doc/records.md; the model and its rows are not
built yet and stand on signoff/pending.

## Use

    make          # the benches at the typical corner, one at a time, and their results tables
    make layout   # the drawn core, build/layout/jolmix_core.gds (never committed)
    make test     # what CI runs: measurement tests, the layout, every sign-off configuration, pending
    make twotone CORNER=tt   # recorded runs outside CI: two-tone IIP3 at a corner,
    make crossings           # each block's shortest bench at the crossings,
    make pairs               # each switch pair's DC current over mismatch (schematic)

`make test` builds the layout, then runs `signoff run` on signoff/jolmix_core.toml and
signoff/jolmix.toml. This project needs the `signoff` command (the sign-off tool of this
workplace) besides ngspice, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT;
`.ci/run` installs the rest. Only a last line of SIGNOFF PASS is signed off: SIGNOFF OPEN means
that every failure stands on signoff/pending with its reason, and this circuit is not signed off
while it says so.

## Files

- ip/: one block a file, hand-written SPICE subcircuits on the kit's devices, the reason for each
  size beside the device; junction areas on every MOS. The blocks of the drawn core carry no
  estimated wire loads (their wiring is extracted); the buffer and bias keep theirs (Cw_*).
- layout/: the core's Magic script (jolmix_core.tcl), one script a block, build.tcl (run by
  `make layout`) and png_core.py.
- benches/: plain ngspice decks, one per bench (mix, conv, flat, offset, cmfb, startup, iso, and
  twotone and pairs for the recorded runs), drive.spice (the 50 ohm RF and LO sources and the
  1 pF loads), measure.py (the DFT gain, flatness, start-up time, Tian loop gain, isolation and
  two-tone intercept, run after a deck) and noise.py (the noise estimate, a command bench).
- signoff/: jolmix.toml (the mixer: cells, benches, own rows, faults; kind models),
  jolmix_core.toml (the drawn core; kind analog), jolmix.limits.toml (the locked limits, an equal
  copy), records/crossings.toml (the crossing corners, for `make crossings` only), pending (what
  is not met, with reasons).
- tests/: tests of measure.py (test_measure.py), their inputs (cases/), planted faults (faults/).
- tools/gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps (make gmid; the
  tables are generated into build/gmid and not committed).
- doc/: design-notes.md (each failure: cause and fix), design_review.rst (every review finding,
  its severity, fix and the test that covers it), records.md (the recorded runs),
  jolmix_core_layout.png.
