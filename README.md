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

RESULTS_TABLE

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
