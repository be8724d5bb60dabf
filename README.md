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
Every block is drawn by a script and the IP's top cell jolmix_ip (core, trim DAC, buffer and bias
with the wiring between them) is signed off extracted; the chokes stay lumped coils outside it.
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
| mixer (the IP and its chokes) | ip/jolmix.spice | rfp rfn lop lon outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss |
| IP, top cell (drawn: layout/jolmix_ip.tcl) | ip/jolmix_ip.spice | rfp rfn lop lon fp fn outp outn en code0 code1 code2 code3 code4 code5 code6 code7 vdd vss |
| core (drawn: layout/jolmix_core.tcl) | ip/jolmix_core.spice | rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss |
| transconductor | ip/jolmix_gm.spice, layout/jolmix_gm.tcl | rfp rfn fp fn vcm vbt vbc vss |
| choke (coil model) | ip/jolmix_choke.spice | a b |
| switching quad | ip/jolmix_quad.spice, layout/jolmix_quad.tcl | fp fn lop lon ifp ifn vcs vlo vdd vss |
| IF load and CMFB | ip/jolmix_load.spice, layout/jolmix_load.tcl | ifp ifn vcs_o vref vbp vdd vss |
| buffer | ip/jolmix_buf.spice, layout/jolmix_buf.tcl | ifp ifn outp outn vbp enb vdd vss |
| bias | ip/jolmix_bias.spice, layout/jolmix_bias.tcl | vcm vbt vbc vbp vlo vref vcs en enb vdd vss |
| trim DAC | ip/jolmix_trim.spice (written by tools/trim_netlist.py), layout/jolmix_trim.tcl | ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs |
| control logic | rtl/jolmix_ctrl.sv and its submodules, flow/ | clk rst_n sclk sen sdi sdo band[1:0] cal dc_sign code[7:0] en busy done; supply vddd vssd |

The drawn IP jolmix_ip is 262 x 437 um (114,500 um2): the core (140 x 238 um) in the middle with
the RF and LO pins on the bottom edge, the buffer (50 x 78 um) and the trim DAC (140 x 88 um)
above it with the outputs on the top edge and the code pins on the left, and the bias (63 x 160
um) on its right beside the vdd and vss straps. The IF nodes leave the core at both sides and run
up columns that mirror each other to the buffer and the DAC; the fold nodes fp and fn are pins on
the core's tank straps, where the chokes join from outside (doc/jolmix_ip_layout.png, made from
the built GDS by layout/png.py, `make layout-png`). The logic's macro (flow/) stays apart from it;
its pins are in the datasheet.

## Results

The figures below come from the run of signoff/jolmix.toml that `make test` made in .ci/run on a
clean clone of 67b9c72 (2026-12-26), on the **drawn IP**: jolmix_ip as drawn, capacitance extracted, its
parallel fingers joined into the schematic's devices (`make extracted`), so every block and the
wiring between them is extracted; the chokes are the coil's lumped model outside it. signoff's
own tables call such a run "on the schematic" because the chokes are. Rows marked model come from
the Python model (model/), whose parameters come from block benches run at the same corner on the
same extracted blocks; rows marked logic from the logic bench (RTL under Icarus) or the flow.
Every configuration ends SIGNOFF PASS. doc/datasheet.md holds the full table and the plots;
doc/records.md holds the recorded runs.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Gain, RF 4.000 GHz, IF 10 MHz (dB) | >= 5 at tt | 11.17 | 13.27 | 11.26 | 8.51 | extracted |
| Gain, RF 5.000 GHz, IF 10 MHz (dB) | >= 5 | 9.80 | 11.92 | 9.51 | 7.15 (6.76 at 1.71 V) | extracted |
| Gain, RF 5.000 GHz, LO 500 mVpp, ff_hot at 1.71 V (dB) | >= 5 | | | | 5.35 | extracted |
| Gain variation, 3.1 to 5.0 GHz (dB) | <= 2 at tt | 1.37 | | | | extracted |
| Gain at IF 264 MHz under IF 10 MHz (dB) | <= 3 | 0.92 | 1.44 | 2.04 | 0.50 | extracted |
| IIP3 (dBm, available power of 100 ohm) | >= -10 | -7.27 | -6.94 | -6.15 | -7.49 | model |
| Model gain at 4 GHz against transistors (dB) | <= 0.5 | 0.070 | 0.074 | 0.042 | 0.064 | model and extracted |
| Offset sigma before trim, 30 samples, LO 4.0 / 3.1 / 5.0 GHz (mV) | <= 5 at tt | 4.08 / 4.64 / 4.39 | | | | extracted |
| Offset after the trim search, sigma and worst of 30 samples, LO 3.1 / 4.0 / 5.0 GHz (mV) | sigma <= 0.5, each within 1 | 0.16 / 0.22 / 0.24, worst 0.31 / 0.63 / 0.71 | | | | extracted, RTL in the loop |
| Trim DAC full scale, smaller of +-127 (mV) | >= 26 | 34.90 | 40.05 | 35.84 | 29.01 | extracted |
| Trim DAC LSB (mV) | <= 0.35 | 0.275 | 0.315 | 0.282 | 0.228 | extracted |
| Trim DAC worst DNL and smallest step, 30 samples (LSB) | DNL <= 1, step > 0 | 0.32, 0.68 | | | | extracted |
| Band hop, full-scale sign flip, band's edge to within 1 mV (ns) | <= 9.5 | 5.65 | 6.23 | 6.62 | 5.22 | extracted, RTL in the loop |
| Searches within 1 LSB, 1000 noisy cases, LSB 0.27 / 0.2 mV (%) | >= 99 | 100 / 99.6 | | | | logic |
| Logic leakage, ff_100C_1v95 (uA) | <= 2 | 1.937 | | | | logic, flow |
| Logic setup slack at 100 MHz (ss_n40C_1v60), hold slack (ff_100C_1v95) (ns) | >= 0 | +0.218, +0.183 | | | | logic, flow |
| CMFB phase margin (deg) | >= 50 | 86.2 | 86.3 | 86.6 | 86.7 (85.8 at -20 C) | extracted |
| Start-up after a 10 ns supply step (us) | <= 1 | 0.372 | 0.531 | 0.464 | 0.367 | extracted |
| Supply current with en low (uA) | <= 1 | 0.046 | 0.044 | 0.051 | 0.178 | extracted |
| Start-up from en's rising edge, settled off (us) | <= 1 | 0.400 | 0.561 | 0.495 | 0.397 | extracted |
| Start-up from en's rising edge, en low 0.1 us from running (us) | <= 1 | 0.273 | 0.386 | 0.305 | 0.305 | extracted |
| Supply power, LO on (mW) | <= 12 at tt | 7.01 | 6.09 | 5.88 | 8.30 | extracted |
| DSB noise figure, IF 10 MHz, trim DAC at full code (dB) | <= 12, stretch | 9.99 | 9.02 | 11.46 | 11.27 | model, estimate from .noise |
| LO-to-RF isolation at 5 GHz (dB) | >= 40, stretch | 101.3 | 101.8 | 100.1 | 101.0 | extracted |
| IIP2 at 3 sigma, 8 samples (dBm) | >= +30, stretch | +26.1 (worst sample +30.7) | | | | extracted |

The drawn cells' own configurations add one row each, on the cell alone and extracted: the
buffer's gain at IF 10 MHz into 1 pF (-0.65, -0.53 and -0.80 dB at tt, ss_cold and ff_hot; at
least -0.915 dB, the budget's A_buf of 0.9), the bias's vref settling after a supply step (0.059,
0.380 and 0.124 us; at most 0.5 us), the DAC's full-scale current over I_pair (10.97, 10.62 and
11.05%; at least 9.6%, DR-16's 26 mV), the IP's gain at RF 4 GHz on Magic's netlist finger by
finger (11.22, 13.30 and 8.57 dB; at least 5 dB), and the core's CMFB phase margin (86.2, 86.3
and 86.7 deg; at least 50 deg).

Every row is met at every corner it names, except the stretch row IIP2, which gates nothing and
stands on signoff/pending with its figure: the switches' threshold mismatch sets it. Against the
IP with only the core drawn (the step before), the drawn IP's wiring and blocks take 0.08 to 0.11
dB of gain at 5 GHz and add 0.24 to 0.53 dB to the IF droop at 264 MHz (2.04 dB at ss_hot against
1.51). The extracted netlist draws its mismatch samples anew, so the offset rows before trim read
4.08, 4.64 and 4.39 mV (3.96, 4.51 and 4.26 with the core alone drawn), under 5 mV but over the
4 mV aimed at since the power-down step; that stands on signoff/pending with a second draw (2.96,
3.41 and 3.21 mV, on the IP before the bias's start-up change). At
tt the LO level moves the gain at 5 GHz by -1.20 and +1.51 dB at 500 and 800 mVpp against
600 mVpp (`make losweep`, with the core alone drawn), more than the 1 dB aimed at; that stands on
signoff/pending too. The logic's own supply stays on with en low: the IP's off current,
transistors plus the logic's leakage with the fast library, is 2.12 uA at most (limit 2.5 uA).
The planted faults are caught: the start-up leg cut, the IF loads drawn at twice their length (the
model's IIP3, -12.1 dBm), the pair sources' gate line vcs left without its off switch (406 to 575
uA with en low), a switch's drain strapped to the wrong IF node (LVS of the core), the wire from
the channel's enb line into the buffer left out of the top cell (LVS of the IP), the trim DAC's
sign steered into the wrong node (code +127 reads -34.9 mV) and the search keeping each bit
without reading dc_sign (0% of searches within one LSB). The start-up leg, the vcs off switch
and the sign steering are cut in the netlist and the layout alike, since the mixer simulates the
drawn blocks.

## Use

    make          # the benches at the typical corner, one at a time, and their results tables
    make layout   # every drawn cell, build/layout/CELL.gds (never committed)
    make extracted  # each cell's extraction, its parallel fingers joined (build/extracted)
    make rtl      # the control logic and the d_cosim wrapper, compiled for the trim and hop decks
    make ctrl     # the logic bench (Icarus): searches in noise, registers, hops, reset
    make flow     # the logic's OpenROAD flow into build/flow, with its figures
    make test     # what CI runs: the tests, the layout, every sign-off configuration, pending

Recorded runs outside CI, each into build/records:

    make twotone CORNER=tt   # transistor two-tone IIP3 at one corner
    make curves              # the flat bench at the four corners
    make losweep             # conv over LO levels of 300 to 900 mVpp, at tt and at ff_hot 1.71 V
    make toggle              # en toggled ten times, at the four corners
    make wakeoff             # the wake after en low 10 ns to 4 us (ss_cold), and after 0.1 us at the crossings
    make ramp                # a 100 us supply ramp at the four corners
    make op                  # DC levels at the four corners
    make crossings           # each block's shortest bench at the crossings
    make pairs               # each switch pair's DC current over mismatch (schematic)
    make trim                # the trim search on transistors (as CI's trim rows)
    make trimrecords         # the 4.0 GHz code held at LO 3.1 and 5.0 GHz and at 85 C, 30 samples
    make hop                 # the band hop at the four corners
    make iip2                # the IIP2 bench at the four corners, and at tt with two tones of -23 dBm
    make iip2sens            # the IM2's sensitivity to each group's imbalance (schematic)
    make layout-png          # doc/jolmix_core_layout.png and doc/jolmix_ip_layout.png from the GDS
    python3 tools/plots.py   # the datasheet's other plots, from build/signoff/jolmix and build/records (matplotlib)
    python3 tools/trim_netlist.py   # writes ip/jolmix_trim.spice

`make test` builds the layouts and their extractions, then runs `signoff run` on every
configuration under signoff/: jolmix_ip.toml (the drawn IP), jolmix_core.toml, jolmix_buf.toml,
jolmix_bias.toml and jolmix_trim.toml (the drawn blocks) side by side, then jolmix.toml (the mixer)
alone. This project needs the `signoff` command (the sign-off tool of this
workplace) besides ngspice (with its Icarus co-simulation library), Icarus Verilog, Magic, Netgen,
KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A kit under
$PDK_ROOT; `.ci/run` installs the rest. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure stands on signoff/pending with its reason.

## Files

- ip/: one block a file, hand-written SPICE subcircuits on the kit's devices, with the reason for
  each size beside the device and junction areas on every MOS. Every block is drawn, so none
  carries estimated wire loads (their wiring is extracted). ip/jolmix_ip.spice is the drawn IP
  (the blocks and the wiring between them), ip/jolmix.spice the IP with its two chokes.
  ip/jolmix_trim.spice is written by tools/trim_netlist.py.
- rtl/: the control logic, synthesisable SystemVerilog, one module a file (jolmix_ctrl.sv, the
  top; _synchroniser, _serial, _search, _decode, _hop).
- flow/: the logic's OpenROAD flow on sky130_fd_sc_hd (config.mk, constraint.sdc, synthesis,
  clock and report scripts) and flow.sh, which runs it into build/flow and prints its figures.
- layout/: one Magic script a drawn cell (jolmix_ip.tcl, the top cell; jolmix_core.tcl with
  jolmix_gm.tcl, jolmix_quad.tcl and jolmix_load.tcl; jolmix_buf.tcl; jolmix_bias.tcl;
  jolmix_trim.tcl), the drawing helpers that they share (draw.tcl), build.tcl (run by `make
  layout` for each cell) and png.py (a PNG of a GDS).
- benches/: plain ngspice decks, one per bench, drive.spice (the 50 ohm RF and LO sources and the
  1 pF loads, en tied to vdd), rest.spice (the pins at rest and the loads, for the power-down
  decks that drive en), and measure.py (DFT gain, flatness, start-up time, Tian loop gain,
  isolation, two-tone intercept, IM2, DAC transfer and hop settling, run after a deck).
  cosim.spice and cosim_ctrl.sv put the logic in a deck through d_cosim (trim and hop);
  ctrl/ holds the logic bench (a testbench, a behavioural mixer and run.py). buf.sp, bias.sp and
  trim_cell.sp are the drawn blocks' own benches, each with the block alone.
- model/: the Python model. jolmix_model.py is the command of the model and model_check benches;
  gain.py, linearity.py, offset.py and noise.py hold each part's equations and block benches
  (noise.py is also the noise bench); spice.py runs a block bench at signoff's corner.
- signoff/: jolmix.toml (the mixer: cells, benches, own rows, faults; kind models),
  jolmix_ip.toml, jolmix_core.toml, jolmix_buf.toml, jolmix_bias.toml and jolmix_trim.toml (the
  drawn cells, each with DRC, LVS, extraction and one row of its own; kind analog), jolmix.limits.toml (the locked limits, an equal
  copy), records/crossings.toml (the crossing corners, for `make crossings` only), pending (what
  is not met, with reasons).
- tests/: tests of measure.py, of each part of the model and of the logic bench's scripts, their
  inputs (cases/), and the planted faults (faults/).
- tools/gmid.py: gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps (`make gmid`; the
  tables are generated into build/gmid and not committed). tools/plots.py: the datasheet's plots.
  tools/trim_netlist.py: the trim DAC's netlist. tools/merge_fingers.py: joins an extraction's
  parallel fingers into the schematic's devices (make extracted). tools/iip2_sens.py and tools/trim_records.py:
  recorded runs (make iip2sens, make trimrecords).
- doc/: datasheet.md, design-notes.md (each failure: cause and fix), design_review.rst (every
  review finding, its severity, fix and the test that covers it), records.md (the recorded runs),
  and the plots, which tools/plots.py and layout/png.py generate.
