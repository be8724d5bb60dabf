# jolmix: recorded runs

Runs too long or too broad for CI, made by the make targets named with each table, and kept here
with their failures. Every figure says whether it comes from the schematic (junction areas and
estimated wire loads) or from the extracted core (the drawn jolmix_core with its extracted
capacitance, the chokes, buffer and bias as schematic).

## Two-tone IIP3, extracted core

`make twotone CORNER=tt` (and ss_cold, ff_hot), 2026-12-25, on the extracted core (chokes, buffer
and bias as schematic), the same bench and levels as below.

| Corner | IIP3 at -35 dBm (dBm) | IIP3 at -30 dBm (dBm) | IM3 slope | Tone slope | iip3_dbm | Model iip3_dbm | Model less two-tone (dB) |
|---|---|---|---|---|---|---|---|
| tt | -6.82 | -6.81 | 2.98 | 0.98 | -6.82 | -6.93 | -0.11 |
| ss_cold | -6.54 | -6.55 | 2.99 | 0.98 | -6.55 | -6.64 | -0.09 |
| ff_hot | -7.05 | -7.02 | 2.97 | 0.98 | -7.04 | -6.77 | +0.27 |

The model's figures come from the model bench of `signoff run signoff/jolmix.toml`, 2026-12-25,
at the same corners on the same extracted core. Its cascade is built from separate block benches,
so it does not see the transconductor's drain moving with the fold node's swing, nor its
second-order products mixing again in the quad, which is the likely cause of the largest gap,
0.27 dB at ff_hot; that cause was not simulated on its own.

## Supply ramp, extracted core

`make ramp`, 2026-12-25, on the extracted core (chokes, buffer and bias as schematic): the supply
ramps from 0 to its corner's value over 100 us, every node starting from 0 V, LO and RF at 0.
The start-up measure is the startup bench's: t_start_us is counted from the start of the ramp, so
it follows the ramp itself, and it is printed only when the final supply current lies within 25%
of 3.9 mA. The bias started at every corner, and the start-up leg carries no current at the end.

| Corner | Final supply current (mA) | Supply current within 5% and IF common mode within 20 mV of vref (us) | IF common mode within 20 mV of vref (us) | Start-up leg at the end |
|---|---|---|---|---|
| tt | 3.82 | 90.7 | 69.6 | under 1 fA |
| ss_cold | 3.49 | 91.5 | 78.3 | under 1 fA |
| ss_hot | 3.36 | 91.7 | 67.8 | under 1 fA |
| ff_hot | 4.32 | 90.3 | 62.7 | under 1 fA |

## Gain over the band at every corner, extracted core

`make curves`, 2026-12-25, on the extracted core: the flat bench at the four locked corners (the
flatness row itself runs at tt only). The figures are conversion gain in dB at IF 10 MHz.

| Corner | 3.1 GHz | 3.5 GHz | 4.0 GHz | 4.5 GHz | 5.0 GHz | var_db |
|---|---|---|---|---|---|---|
| tt | 10.17 | 10.86 | 10.88 | 10.29 | 9.39 | 1.49 |
| ss_cold | 12.40 | 13.00 | 12.97 | 12.38 | 11.53 | 1.47 |
| ss_hot | 10.12 | 10.96 | 10.96 | 10.16 | 9.04 | 1.92 |
| ff_hot | 7.45 | 8.18 | 8.25 | 7.65 | 6.73 | 1.52 |

## DC levels, extracted core

`make op`, 2026-12-25: the operating point with the LO and RF sources at 0 V.

| Corner | Supply current (mA) | outp, outn (V) | ifp, ifn (V) | vref (V) | fp, fn (V) | vcm (V) | vlo (V) | vcs (V) | vbp (V) | vbt (V) | vbc (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.82 | 0.928 | 0.489 | 0.489 | 1.767 | 1.389 | 0.669 | 0.630 | 0.680 | 0.826 | 1.120 |
| ss_cold | 3.49 | 1.125 | 0.533 | 0.535 | 1.679 | 1.396 | 0.452 | 0.438 | 0.513 | 0.849 | 1.133 |
| ss_hot | 3.36 | 0.910 | 0.474 | 0.474 | 1.681 | 1.387 | 0.615 | 0.627 | 0.675 | 0.819 | 1.127 |
| ff_hot | 4.32 | 0.730 | 0.444 | 0.442 | 1.854 | 1.387 | 0.915 | 0.843 | 0.861 | 0.808 | 1.117 |

## Crossings, extracted core

`make crossings`, 2026-12-25, on the extracted core, the same benches and corners as below. Every
row met at every crossing; the lowest gain at 5 GHz is again at ff_lv_hot, 6.34 dB.

| Corner | gain 5 GHz (dB) | gain 4 GHz (dB) | if_dev (dB) | cmfb pm (deg) | start-up (us) | v_sd_src (V) | v_tail (V) | cm_err (mV) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 11.53 | 12.97 | 0.94 | 85.6 | 0.469 | 0.328 | 0.361 | -2.2 | 5.96 |
| ff_lv_hot | 6.34 | 7.89 | 0.29 | 86.1 | 0.403 | 0.413 | 0.400 | 1.6 | 7.02 |
| ss_lv_hot_plow | 7.47 | 9.00 | 0.39 | 85.9 | 0.311 | 0.373 | 0.367 | -1.0 | 7.57 |
| ff_lv_hot_phigh | 7.69 | 9.68 | 1.08 | 86.2 | 0.617 | 0.420 | 0.404 | 2.6 | 5.29 |
| ff_hot_phigh | 8.12 | 10.08 | 0.94 | 86.1 | 0.556 | 0.462 | 0.471 | 3.0 | 6.13 |
| ss_cold_plow | 9.78 | 10.97 | 0.26 | 85.9 | 0.332 | 0.323 | 0.351 | -3.4 | 7.90 |
| ff_cold | 9.66 | 10.81 | 0.08 | 84.9 | 0.287 | 0.389 | 0.471 | -0.5 | 8.42 |

## Two-tone IIP3, schematic

`make twotone CORNER=tt` (and ss_cold, ff_hot), 2026-12-24, on the schematic of the gain-floor
design. Tones at 4.000 and 4.010 GHz, LO 3.950 GHz, IM3 at 40 and 70 MHz (the larger of the two
is taken), -35 and -30 dBm a tone in the available power of the 100 ohm differential source.
iip3_dbm is the mean of the two levels' intercepts and is printed only where the IM3 slope is
3 +- 0.3.

| Corner | IIP3 at -35 dBm (dBm) | IIP3 at -30 dBm (dBm) | IM3 slope | Tone slope | iip3_dbm |
|---|---|---|---|---|---|
| tt | -6.98 | -7.01 | 2.99 | 0.98 | -6.99 |
| ss_cold | -6.59 | -6.64 | 3.00 | 0.98 | -6.62 |
| ff_hot | -7.27 | -7.28 | 2.99 | 0.98 | -7.28 |

The first circuit gave -5.69 dBm at tt and -6.15 dBm at ss_cold on the same bench: the gain-floor
design spends 1.3 dB of IIP3 at tt for 2.0 dB of gain at 5 GHz (tt) and 2.4 dB at ff_hot.

## Crossings, schematic

`make crossings`, 2026-12-24, on the schematic of the gain-floor design: the benches mix, conv,
cmfb and startup (the shortest bench of each block: mix for the transconductor's tail and the
pair sources, conv for the buffer, cmfb for the load and its CMFB, startup for the bias) at
slow-cold and at each crossing of signoff/records/crossings.toml. "Passives" are the res and cap
corners. Every row met at every crossing.

| Corner | Process, supply, temperature, passives | gain 5 GHz (dB) | gain 4 GHz (dB) | if_dev (dB) | cmfb pm (deg) | start-up (us) | v_sd_src (V) | v_tail (V) | cm_err (mV) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -20 C, high | 12.28 | 13.17 | 0.42 | 85.5 | 0.454 | 0.329 | 0.363 | -2.2 | 5.98 |
| ff_lv_hot | ff, 1.71 V, 85 C, low | 7.15 | 8.08 | 0.01 | 86.0 | 0.384 | 0.413 | 0.398 | 1.6 | 7.01 |
| ss_lv_hot_plow | ss, 1.71 V, 85 C, low | 8.25 | 9.23 | 0.01 | 85.9 | 0.297 | 0.374 | 0.369 | -1.0 | 7.58 |
| ff_lv_hot_phigh | ff, 1.71 V, 85 C, high | 8.74 | 9.89 | 0.61 | 86.2 | 0.594 | 0.420 | 0.402 | 2.6 | 5.27 |
| ff_hot_phigh | ff, 1.89 V, 85 C, high | 9.17 | 10.28 | 0.48 | 86.0 | 0.534 | 0.462 | 0.469 | 3.0 | 6.12 |
| ss_cold_plow | ss, 1.71 V, -20 C, low | 10.38 | 11.16 | 0.03 | 85.8 | 0.319 | 0.324 | 0.352 | -3.4 | 7.92 |
| ff_cold | ff, 1.89 V, -20 C, low | 10.27 | 10.94 | 0.11 | 84.8 | 0.275 | 0.389 | 0.469 | -0.5 | 8.40 |

The lowest gain at 5 GHz is at ff_lv_hot, which is kept as the row gain_5g_lv.

## Pair currents, schematic

`make pairs`, 2026-12-24, tt, 30 mismatch samples, LO 4 GHz, no RF: pair A 0.256 to 0.291 mA
(sigma 8.8 uA), pair B 0.255 to 0.283 mA (sigma 7.5 uA).
