# jolmix: answers to the design review

Each finding of the plan's design review (jolmix: design review of the plan, DR-1 to DR-12),
what answers it in this project, and its result. Results are from `signoff run
signoff/jolmix.toml` of 2026-12-24 on the **schematic** (junction areas, estimated wire loads);
none is extracted or from the model yet.

| Finding | What answers it | Result (schematic) |
|---|---|---|
| DR-1 voltage-fed pairs make the offset too large | each pair has its own PMOS I_pair source and takes RF through C_f (ip/jolmix_quad.spice); offset row, 30 samples; the offset bench prints each pair's DC current | vos sigma 2.86 mV at tt (limit 5); pair currents 0.302 mA each, sigma 15-16 uA over the samples |
| DR-2 per-device mismatch coefficients | loads 192 um2 (W 7 um), followers 40.5 um2, switches 12 um2, LO caps 2 pF; offset row | 2.86 mV at tt; the model's offset terms beside the 30-sample sigma come with the model (pending) |
| DR-3 the CMFB output could not reach the control voltage | DDA with a PMOS mirror output reaching vdd - 0.15 V (ip/jolmix_load.spice); cmfb prints vcs and cm_err_mv at every corner and gives no pm_deg beyond 20 mV; own row cmfb_cm | vcs 0.525 to 0.907 V, cm_err 1.7 to 5.1 mV over the four corners, 3.1 mV fast-cold |
| DR-4 one fixed switch gate bias | vlo from the replica in the bias block (0.3 V drop, diode switch replica at the switches' density); mix prints v_sd_src at every corner; own row src_headroom >= 0.2 V | 0.341 V (ss_cold) to 0.438 V (ff_hot); the crossings are not run yet |
| DR-5 the start-up bench passed a dead bias | startup prints t_start_us only when the final supply current is within 25% of 3.9 mA, and i_leg_ua; fault startup_leg_cut (tests/faults/startup_leg_cut.patch) | caught: the startup row fails with the leg cut; clean: 0.31 to 0.45 us, leg current 1e-18 to 8e-14 uA |
| DR-6 start-up set by the CMFB's slew | compensation returned to vdd, DDA degenerated, LO at 0 in the startup bench | 0.45 us worst (ss_cold, limit 1 us); the 100 us supply ramp is not recorded yet |
| DR-7 no tail headroom at ss_cold | vcm from a replica of the pair's V_GS with a share of the supply (bias block); mix prints v_tail at every corner; own row tail_headroom >= 0.3 V | 0.363 V at ss_cold, 0.408 V at tt |
| DR-8 the linearity budget | I_pair 0.3 mA, IIP3 in available power; answered with the model (iip3 row) and recorded two-tone runs | not built yet (pending: model) |
| DR-9 the quad's input resistance below its floor | I_pair 0.3 mA, tank near the band's centre; flat prints the gain at each RF | 8.28 / 8.96 / 9.14 / 8.79 / 8.14 dB at 3.1 / 3.5 / 4.0 / 4.5 / 5.0 GHz, var 1.01 dB (limit 2) at tt |
| DR-10 gain against offset and IIP3 | gain 9.1 dB at tt (budget 9.5 to 10.5); gain_5g at every corner | 5 GHz: 8.14 tt, 10.28 ss_cold, 7.94 ss_hot, 5.13 ff_hot: margin 0.13 dB at ff_hot, under the 7 dB budgeted for the extracted ss_hot |
| DR-11 the CMFB's worst corner | locked row cmfb_pm_fc (ff, 1.89 V, -20 C) | 83.9 deg, unity gain 9.15 MHz |
| DR-12 the bench plan's cost | LO at 0 in startup; offset samples at tt only; CI prints its wall time | the whole `signoff run` took 106 s on 8 cores (CI's own total is printed by `make test`) |

DR-2 and DR-8 are answered in full with the model, which is not built yet; they stand on
signoff/pending under "model".

The plan's bias section describes a constant-gm beta multiplier; the bias block now adds a
V_GS / R current to that PTAT current so that the mirrored currents stay flat over temperature
(jolmix: design notes, "The supply current left the start-up bench's window at ff_hot"). Start-up, the replica for vlo and the vcm
leg are as the plan says.

## Second review of the plan

Cases found by reading the plan and the specification, simulated here.

**1. Offset checked only at LO 4 GHz.** A switch's threshold error also puts an LO-rate square
wave on its pair's source; through C_f the fold node turns it into a current that the pair
rectifies, and the fold tank's impedance, so that term, changes across the band. The case held:
with the same 30 mismatch samples the sigma is 2.86 mV at LO 4.0 GHz, 3.25 mV at 3.1 GHz and
3.06 mV at 5.0 GHz (signoff run, schematic, tt): 14% more at the band's low edge. All stay under
5 mV. Kept as the project's own rows offset_lo31 and offset_lo50 (signoff/jolmix.toml), same
limit, 30 samples at tt.
