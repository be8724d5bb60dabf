# jolmix

A folded double-balanced down-conversion mixer for the direct-conversion receiver of an MB-OFDM
UWB radio, in SKY130: RF 3.1 to 5.0 GHz to a zero IF, 1.71 to 1.89 V, -20 to 85 C. An NMOS
transconductor drives two fold nodes held at the supply by 10 nH chokes; from each fold node a
MIM cap takes the RF current into one pair of a PMOS LO switching quad, and each pair has its own
small PMOS current source. So the switch current (0.3 mA a pair) is set apart from the
transconductor's 2 mA, and each pair is current-fed: a switch's threshold error moves its
switching instants, not its DC current. Resistive IF loads with a differential-difference CMFB
that trims the pairs' sources, source-follower buffers into the baseband's 1 pF, and a
constant-gm bias with start-up complete it.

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
| core (to be drawn) | ip/jolmix_core.spice | rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss |
| transconductor | ip/jolmix_gm.spice | rfp rfn fp fn vcm vbt vbc vss |
| choke (coil model) | ip/jolmix_choke.spice | a b |
| switching quad | ip/jolmix_quad.spice | fp fn lop lon ifp ifn vcs vlo vdd |
| IF load and CMFB | ip/jolmix_load.spice | ifp ifn vcs_o vref vbp vdd vss |
| buffer | ip/jolmix_buf.spice | ifp ifn outp outn vbp vdd vss |
| bias | ip/jolmix_bias.spice | vcm vbt vbc vbp vlo vref vdd vss |

## Results

All figures below come from one run, `signoff run signoff/jolmix.toml` of 2026-12-24 (the
whole mixer on transistors, **schematic** with junction areas and estimated wire loads, the kit's
combined models at each locked corner; verdict SIGNOFF OPEN). No figure here is extracted or from
a model yet: the drawn core and the model are on signoff/pending. Corners: tt 1.8 V 27 C;
ss_cold ss 1.71 V -20 C; ss_hot ss 1.71 V 85 C; ff_hot ff 1.89 V 85 C (passives high at ss, low
at ff); fast-cold is ff 1.89 V -20 C.

| Bench: figure | Limit | tt | ss_cold | ss_hot | ff_hot | Row |
|---|---|---|---|---|---|---|
| mix: gain_db, RF 4.000 GHz, IF 10 MHz | >= 5 dB (tt) | 9.14 | 11.30 | 9.23 | 6.11 | mix_tt met |
| mix: p_mw, supply power, LO on | <= 12 mW (tt) | 6.94 | 5.93 | 5.86 | 8.38 | power met |
| mix: v_sd_src, I_pair source V_SD (V) | >= 0.2 V (own row, DR-4) | 0.379 | 0.341 | 0.372 | 0.438 | src_headroom met |
| mix: v_tail, pair's common source (V) | >= 0.3 V (own row, DR-7) | 0.408 | 0.363 | 0.378 | 0.468 | tail_headroom met |
| conv: gain_db, RF 5.000 GHz, IF 10 MHz | >= 5 dB | 8.14 | 10.28 | 7.94 | 5.13 | gain_5g met on the schematic |
| conv: gain_if264_db, IF 264 MHz | - | 8.24 | 10.33 | 7.81 | 5.22 | - |
| conv: if_dev_db | <= 3 dB | 0.10 | 0.05 | 0.13 | 0.09 | if_264 met on the schematic |
| flat: gain at 3.1 / 3.5 / 4.0 / 4.5 / 5.0 GHz (dB) | - | 8.28 / 8.96 / 9.14 / 8.79 / 8.14 | | | | - |
| flat: var_db | <= 2 dB (tt) | 1.01 | | | | flatness met on the schematic |
| offset: vos_mv sigma, 30 samples, LO 4.0 GHz | <= 5 mV (tt) | 2.86 (mean -0.08) | | | | offset met |
| offset: vos_mv sigma, 30 samples, LO 3.1 GHz | <= 5 mV (tt, own row) | 3.25 | | | | offset_lo31 met |
| offset: vos_mv sigma, 30 samples, LO 5.0 GHz | <= 5 mV (tt, own row) | 3.06 | | | | offset_lo50 met |
| offset: i_pair_a_ma / i_pair_b_ma, mean (sigma) of 30 samples | - | 0.302 (0.015) / 0.302 (0.016) | | | | - |
| cmfb: pm_deg | >= 50 deg | 84.6 | 84.7 | 85.1 | 85.1 | cmfb_pm met |
| cmfb: pm_deg at fast-cold | >= 50 deg | | | | 83.9 (fast-cold) | cmfb_pm_fc met |
| cmfb: ugb_mhz | - | 6.90 | 6.48 | 5.23 | 6.78; 9.15 fast-cold | - |
| cmfb: vcs (V) | - | 0.708 | 0.525 | 0.701 | 0.907; 0.734 fast-cold | - |
| cmfb: cm_err_mv | within 20 mV (own row, DR-3) | 2.98 | 1.70 | 3.06 | 5.10; 3.11 fast-cold | cmfb_cm met |
| startup: t_start_us | <= 1 us | 0.341 | 0.452 | 0.400 | 0.308 | startup met |
| startup: i_final_ma | within 25% of 3.9 mA for a value | 3.85 | 3.47 | 3.43 | 4.44 | - |
| startup: i_leg_ua, start-up leg after start | - | 2e-17 | 1e-18 | 2e-14 | 8e-14 | - |
| noise: nf_dsb_db (estimate from .noise) | <= 12 dB (stretch) | 14.2 | 12.8 | 15.2 | 16.2 | nf_dsb missed (stretch, on pending) |
| iso: lo_rf_db, differential | >= 40 dB (stretch) | 294 | 310 | 307 | 300 | lo_rf_iso met on the schematic |
| iso: lo_rf_cm_db, common mode | - | 121.2 | 121.6 | 123.5 | 121.7 | - |

The differential LO leak at the RF pins of the perfectly symmetric schematic is at ngspice's
numerical floor, so lo_rf_db (294 to 310 dB) says nothing yet about the product: the drawn core's
asymmetry and mismatch set it. iip3 and model_match are not measured: the model is not built.
The planted fault "start-up leg cut" is caught (the startup row fails with it). What is not met
or not built stands in signoff/pending with its reason.

## Use

    make          # the benches at the typical corner, one at a time, and their results table
    make test     # what CI runs: measurement tests, the whole sign-off, the pending list, wall time

`make test` ends with `signoff run signoff/jolmix.toml`. This project needs the `signoff`
command (the sign-off tool of this workplace) besides ngspice and the sky130A kit under
$PDK_ROOT; `.ci/run` installs the rest. Only a last line of SIGNOFF PASS is signed off:
SIGNOFF OPEN means that every failure stands on signoff/pending with its reason, and this
circuit is not signed off while it says so.

## Files

- ip/: one block a file, hand-written SPICE subcircuits on the kit's devices, the reason for each
  size beside the device; junction areas on every MOS and estimated wire loads (Cw_*).
- benches/: plain ngspice decks, one per bench of the sign-off (mix, conv, flat, offset, cmfb,
  startup, iso), drive.spice (the 50 ohm RF and LO sources and the 1 pF loads), measure.py (the
  DFT gain, flatness, start-up time, Tian loop gain and isolation, run after a deck) and noise.py
  (the noise estimate, a command bench).
- signoff/: jolmix.toml (cells, benches, own rows, faults), jolmix.limits.toml (the locked
  limits, an equal copy), pending (what is not met, with reasons).
- tests/: tests of measure.py (test_measure.py), their inputs (cases/), planted faults (faults/).
- tools/gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps (make gmid; the
  tables are generated into build/gmid and not committed).
- docs/: design-notes.md (each failure: cause and fix), review.md (each finding of the design
  review and what answers it).
