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
outputs at vss, and the supply draws under 1 uA. A sign-magnitude current DAC at the IF nodes
trims the IF DC offset: its unit is a copy of the pair current, so the code's voltage follows
vref as the offset does. A logic block (jolmix_ctrl, SystemVerilog through the OpenROAD flow on
sky130_fd_sc_hd) holds a code for each MB-OFDM band in latches, selects it with band[1:0] through
a combinational mux, finds it on cal from the sign of the outputs, and takes its registers over a
3-wire serial port.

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
   trim DAC: copy of I_pair (vcs) ─► 7-bit magnitude ─► ifp or ifn by the sign ◄─ code7..code0
   logic jolmix_ctrl (vddd, vssd): 4 codes in latches ─► mux on band[1:0] ─► code, en;
            search on cal from dc_sign; serial port sclk sen sdi sdo
```

| Block | File | Ports |
|---|---|---|
| top | ip/jolmix.spice | rfp rfn lop lon outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss |
| core (drawn: layout/jolmix_core.tcl) | ip/jolmix_core.spice | rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss |
| transconductor | ip/jolmix_gm.spice, layout/jolmix_gm.tcl | rfp rfn fp fn vcm vbt vbc vss |
| choke (coil model) | ip/jolmix_choke.spice | a b |
| switching quad | ip/jolmix_quad.spice, layout/jolmix_quad.tcl | fp fn lop lon ifp ifn vcs vlo vdd vss |
| IF load and CMFB | ip/jolmix_load.spice, layout/jolmix_load.tcl | ifp ifn vcs_o vref vbp vdd vss |
| buffer | ip/jolmix_buf.spice | ifp ifn outp outn vbp enb vdd vss |
| bias | ip/jolmix_bias.spice | vcm vbt vbc vbp vlo vref vcs en enb vdd vss |
| trim DAC | ip/jolmix_trim.spice (written by tools/trim_netlist.py) | ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs |
| control logic | rtl/jolmix_ctrl.sv and its submodules, flow/ | clk rst_n sclk sen sdi sdo band[1:0] cal dc_sign code[7:0] en busy done; supply vddd vssd |

The drawn core is 141 x 239 um (33,650 um2): transconductor at the bottom, the quad with C_f
under its common-centroid switch row in the middle, the loads and CMFB on top
(doc/jolmix_core_layout.png, made from the built GDS by layout/png_core.py, `make layout-png`).

## Results

The figures below come from `signoff run signoff/jolmix.toml` of 2026-12-25 in .ci/run on a clean
clone (the run that `make test` makes) on the **extracted core**: jolmix_core as drawn,
capacitance extracted, with the chokes, buffer, bias and trim DAC as schematic. signoff's own
tables call such a run "on the schematic" because those blocks are. Rows marked model come from the
Python model (model/), whose parameters come from block benches run at the same corner on the same
netlists; rows marked logic from the logic bench (RTL under Icarus) or the flow. Both
configurations end SIGNOFF PASS. doc/datasheet.md holds the full table and the plots;
doc/records.md holds the recorded runs.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain, RF 4.000 GHz, IF 10 MHz (dB) | >= 5 at tt | 11.24 | 13.33 | 11.34 | 8.59 | extracted |
| Gain, RF 5.000 GHz, IF 10 MHz (dB) | >= 5 | 9.90 | 12.00 | 9.60 | 7.26 (6.87 at 1.71 V) | extracted |
| Gain, RF 5.000 GHz, LO 500 mVpp, ff_hot at 1.71 V (dB) | >= 5 | | | | 5.46 | extracted |
| Gain variation, 3.1 to 5.0 GHz (dB) | <= 2 at tt | 1.35 | | | | extracted |
| Gain at IF 264 MHz under IF 10 MHz (dB) | <= 3 | 0.60 | 1.04 | 1.51 | 0.26 | extracted |
| IIP3 (dBm, available power of 100 ohm) | >= -10 | -7.30 | -6.96 | -6.33 | -7.58 | model |
| Model gain at 4 GHz against transistors (dB) | <= 0.5 | 0.071 | 0.074 | 0.044 | 0.065 | model and extracted |
| Offset sigma before trim, 30 samples, LO 4.0 / 3.1 / 5.0 GHz (mV) | <= 5 at tt | 3.96 / 4.51 / 4.26 | | | | extracted |
| Offset after the trim search, sigma and worst of 30 samples, LO 3.1 / 4.0 / 5.0 GHz (mV) | sigma <= 0.5, each within 1 | 0.15 / 0.17 / 0.16, worst 0.29 / 0.26 / 0.28 | | | | extracted, RTL in the loop |
| Trim DAC full scale, smaller of +-127 (mV) | >= 26 | 34.97 | 39.89 | 35.73 | 29.19 | extracted |
| Trim DAC LSB (mV) | <= 0.35 | 0.275 | 0.314 | 0.281 | 0.230 | extracted |
| Trim DAC worst DNL and smallest step, 30 samples (LSB) | DNL <= 1, step > 0 | 0.46, 0.54 | | | | extracted |
| Band hop, full-scale sign flip, band's edge to within 1 mV (ns) | <= 9.5 | 4.82 | 5.11 | 5.45 | 4.54 | extracted, RTL in the loop |
| Searches within 1 LSB, 1000 noisy cases, LSB 0.27 / 0.2 mV (%) | >= 99 | 100 / 99.6 | | | | logic |
| Logic leakage, ff_100C_1v95 (uA) | <= 2 | 1.937 | | | | logic, flow |
| Logic setup slack at 100 MHz (ss_n40C_1v60), hold slack (ff_100C_1v95) (ns) | >= 0 | +0.218, +0.183 | | | | logic, flow |
| CMFB phase margin (deg) | >= 50 | 86.2 | 86.2 | 86.5 | 86.6 (85.7 at -20 C) | extracted |
| Start-up after a 10 ns supply step (us) | <= 1 | 0.363 | 0.471 | 0.450 | 0.367 | extracted |
| Supply current with en low (uA) | <= 1 | 0.039 | 0.037 | 0.042 | 0.172 | extracted |
| Start-up from en's rising edge (us) | <= 1 | 0.373 | 0.463 | 0.463 | 0.384 | extracted |
| Supply power, LO on (mW) | <= 12 at tt | 7.03 | 6.10 | 5.86 | 8.33 | extracted |
| DSB noise figure, IF 10 MHz, trim DAC at full code (dB) | <= 12, stretch | 9.97 | 9.01 | 11.45 | 11.22 | model, estimate from .noise |
| LO-to-RF isolation at 5 GHz (dB) | >= 40, stretch | 101.2 | 101.7 | 99.9 | 100.8 | extracted |
| IIP2 at 3 sigma, 8 samples (dBm) | >= +30, stretch | +22.6 (worst sample +25.7) | | | | extracted |

Every row is met at every corner it names, except the stretch row IIP2, which gates nothing and
stands on signoff/pending with its figure: the switches' threshold mismatch sets it. The offset
rows before trim hold at 5 mV, but LO 3.1 and 5.0 GHz read over the 4 mV kept before the power-down
step; they read the same, sample by sample, as before the trim DAC was added (it is the last
instance, so the other devices keep their draws), and 3.74, 4.29 and 4.04 mV on a second draw. At
tt the LO level moves the gain at 5 GHz by -1.20 and +1.51 dB at 500 and 800 mVpp against
600 mVpp (`make losweep`), more than the 1 dB aimed at; that stands on signoff/pending too. The
logic's own supply stays on with en low: the IP's off current, transistors plus the logic's
leakage with the fast library, is 2.11 uA at most (limit 2.5 uA). The planted faults are caught:
the start-up leg cut, the IF loads drawn at twice their length (the model's IIP3), the pair
sources' gate line vcs left without its off switch (396 to 566 uA with en low), a switch's drain
strapped to the wrong IF node (LVS), the trim DAC's sign steered into the wrong node (code +127 reads
-35.0 mV) and the search keeping each bit without reading dc_sign (0% of searches within one
LSB).

## Use

    make          # the benches at the typical corner, one at a time, and their results tables
    make layout   # the drawn core, build/layout/jolmix_core.gds (never committed)
    make rtl      # the control logic and the d_cosim wrapper, compiled for the trim and hop decks
    make ctrl     # the logic bench (Icarus): searches in noise, registers, hops, reset
    make flow     # the logic's OpenROAD flow into build/flow, with its figures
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
    make trim                # the trim search on transistors (as CI's trim rows)
    make trimrecords         # the 4.0 GHz code held at LO 3.1 and 5.0 GHz and at 85 C, 30 samples
    make hop                 # the band hop at the four corners
    make iip2                # the IIP2 bench at the four corners, and at tt with two tones of -23 dBm
    make iip2sens            # the IM2's sensitivity to each group's imbalance (schematic)
    make layout-png          # doc/jolmix_core_layout.png from the GDS
    python3 tools/plots.py   # the datasheet's other plots, from build/signoff/jolmix and build/records (matplotlib)
    python3 tools/trim_netlist.py   # writes ip/jolmix_trim.spice

`make test` builds the layout, then runs `signoff run` on signoff/jolmix_core.toml and
signoff/jolmix.toml. This project needs the `signoff` command (the sign-off tool of this
workplace) besides ngspice (with its Icarus co-simulation library), Icarus Verilog, Magic, Netgen,
KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A kit under
$PDK_ROOT; `.ci/run` installs the rest. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure stands on signoff/pending with its reason.

## Files

- ip/: one block a file, hand-written SPICE subcircuits on the kit's devices, with the reason for
  each size beside the device and junction areas on every MOS. The blocks of the drawn core carry
  no estimated wire loads (their wiring is extracted); the buffer, bias and trim DAC keep theirs
  (Cw_*). ip/jolmix_trim.spice is written by tools/trim_netlist.py.
- rtl/: the control logic, synthesisable SystemVerilog, one module a file (jolmix_ctrl.sv, the
  top; _synchroniser, _serial, _search, _decode, _hop).
- flow/: the logic's OpenROAD flow on sky130_fd_sc_hd (config.mk, constraint.sdc, synthesis,
  clock and report scripts) and flow.sh, which runs it into build/flow and prints its figures.
- layout/: the core's Magic script (jolmix_core.tcl), one script a block, build.tcl (run by
  `make layout`) and png_core.py.
- benches/: plain ngspice decks, one per bench, drive.spice (the 50 ohm RF and LO sources and the
  1 pF loads, en tied to vdd), rest.spice (the pins at rest and the loads, for the power-down
  decks that drive en), and measure.py (DFT gain, flatness, start-up time, Tian loop gain,
  isolation, two-tone intercept, IM2, DAC transfer and hop settling, run after a deck).
  cosim.spice and cosim_ctrl.sv put the logic in a deck through d_cosim (trim and hop);
  ctrl/ holds the logic bench (a testbench, a behavioural mixer and run.py).
- model/: the Python model. jolmix_model.py is the command of the model and model_check benches;
  gain.py, linearity.py, offset.py and noise.py hold each part's equations and block benches
  (noise.py is also the noise bench); spice.py runs a block bench at signoff's corner.
- signoff/: jolmix.toml (the mixer: cells, benches, own rows, faults; kind models),
  jolmix_core.toml (the drawn core; kind analog), jolmix.limits.toml (the locked limits, an equal
  copy), records/crossings.toml (the crossing corners, for `make crossings` only), pending (what
  is not met, with reasons).
- tests/: tests of measure.py, of each part of the model and of the logic bench's scripts, their
  inputs (cases/), and the planted faults (faults/).
- tools/gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps (`make gmid`; the
  tables are generated into build/gmid and not committed). tools/plots.py: the datasheet's plots.
  tools/trim_netlist.py: the trim DAC's netlist. tools/iip2_sens.py and tools/trim_records.py:
  recorded runs (make iip2sens, make trimrecords).
- doc/: datasheet.md, design-notes.md (each failure: cause and fix), design_review.rst (every
  review finding, its severity, fix and the test that covers it), records.md (the recorded runs),
  and the plots, which tools/plots.py and layout/png_core.py generate.
