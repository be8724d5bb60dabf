# jolmix: recorded runs

Runs too long or too broad for CI, made by the make targets named with each table, and kept here
with their failures. Every figure says whether it comes from the schematic (junction areas and
estimated wire loads) or from the extracted core (the drawn jolmix_core with its extracted
capacitance, the chokes, buffer and bias as schematic).

## Two-tone IIP3, extracted core

`make twotone CORNER=tt` (and ss_cold, ff_hot), 2026-12-25, on the extracted core (chokes, buffer
and bias as schematic) with C_f 1.2 pF and the 92 kohm gate resistors, the same bench and levels
as below.

| Corner | IIP3 at -35 dBm (dBm) | IIP3 at -30 dBm (dBm) | IM3 slope | Tone slope | iip3_dbm | Model iip3_dbm | Model less two-tone (dB) |
|---|---|---|---|---|---|---|---|
| tt | -7.21 | -7.21 | 2.98 | 0.98 | -7.21 | -7.29 | -0.08 |
| ss_cold | -6.87 | -6.89 | 2.99 | 0.98 | -6.88 | -6.96 | -0.08 |
| ff_hot | -7.43 | -7.42 | 2.98 | 0.98 | -7.42 | -7.33 | +0.09 |

The model's figures come from the model bench of `signoff run signoff/jolmix.toml`, 2026-12-25,
at the same corners on the same extracted core. With C_f at 2.07 pF the same runs gave -6.82,
-6.55 and -7.04 dBm: the smaller C_f spends 0.3 to 0.4 dB of IIP3 at 4 GHz for its gain at
5 GHz.

## Supply ramp, extracted core

`make ramp`, 2026-12-25, on the extracted core (chokes, buffer and bias as schematic, en tied to
vdd): the supply ramps from 0 to its corner's value over 100 us, every node starting from 0 V, LO
and RF at 0. The start-up measure is the startup bench's: t_start_us is counted from the start of
the ramp, so it follows the ramp itself, and it is printed only when the final supply current
lies within 25% of 3.9 mA. The bias started at every corner, and the start-up leg carries no
current at the end.

| Corner | Final supply current (mA) | Supply current within 5% and IF common mode within 20 mV of vref (us) | IF common mode within 20 mV of vref (us) | Start-up leg at the end |
|---|---|---|---|---|
| tt | 3.82 | 90.7 | 69.6 | under 1 fA |
| ss_cold | 3.49 | 91.5 | 78.6 | under 1 fA |
| ss_hot | 3.36 | 91.7 | 67.7 | under 1 fA |
| ff_hot | 4.32 | 90.3 | 68.8 | under 1 fA |

## Gain over the band at every corner, extracted core

`make curves`, 2026-12-25, on the extracted core with C_f 1.2 pF: the flat bench at the four
locked corners (the flatness row itself runs at tt only). The figures are conversion gain in dB
at IF 10 MHz. With C_f at 2.07 pF var_db read 1.49, 1.47, 1.92 and 1.52 dB.

| Corner | 3.1 GHz | 3.5 GHz | 4.0 GHz | 4.5 GHz | 5.0 GHz | var_db |
|---|---|---|---|---|---|---|
| tt | 10.14 | 11.02 | 11.24 | 10.75 | 9.90 | 1.35 |
| ss_cold | 12.42 | 13.20 | 13.33 | 12.82 | 12.00 | 1.33 |
| ss_hot | 10.01 | 11.08 | 11.34 | 10.69 | 9.60 | 1.74 |
| ff_hot | 7.35 | 8.29 | 8.59 | 8.13 | 7.26 | 1.34 |

## Gain against the LO level, extracted core

`make losweep`, 2026-12-25, on the extracted core: the conv bench (RF 5.000 GHz, IF 10 MHz) with the
LO from 300 to 900 mVpp differential, at tt (1.8 and 1.71 V) and at ff_hot at 1.71 V. The figures
are conversion gain in dB; doc/gain_lo.png draws them. The target of this step, within 1 dB of
the 600 mVpp figure over 500 to 800 mVpp at tt, is missed (-1.20 and +1.51 dB) and stands on
signoff/pending.

| LO (mVpp) | 300 | 400 | 500 | 600 | 700 | 800 | 900 |
|---|---|---|---|---|---|---|---|
| tt | 4.57 | 6.99 | 8.69 | 9.90 | 10.76 | 11.40 | 11.88 |
| tt at 1.71 V | 4.40 | 6.82 | 8.52 | 9.73 | 10.60 | 11.24 | 11.72 |
| ff_hot at 1.71 V | 1.06 | 3.59 | 5.46 | 6.87 | 7.94 | 8.75 | 9.39 |

## Power-down cycles, extracted core

`make toggle`, 2026-12-25, on the extracted core (bias and buffer schematic): en from a source with
1 ns edges behind 100 ohm, ten times 1 us low and 2 us high, LO and RF at 0. The first operating
point (the first 0.5 us, from the DC solution) against 1.5 to 2 us after the last wake.

| Corner | IF common mode, last less first (mV) | Supply current, last against first (%) |
|---|---|---|
| tt | -0.061 | 0.0021 |
| ss_cold | 0.027 | -0.0005 |
| ss_hot | -0.133 | 0.0053 |
| ff_hot | -0.032 | 0.0010 |

Every corner comes back within the 1 mV and 1% asked for.

## DC levels, extracted core

`make op`, 2026-12-25: the operating point with the LO and RF sources at 0 V.

| Corner | Supply current (mA) | outp, outn (V) | ifp, ifn (V) | vref (V) | fp, fn (V) | vcm (V) | vlo (V) | vcs (V) | vbp (V) | vbt (V) | vbc (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.82 | 0.928 | 0.489 | 0.489 | 1.767 | 1.389 | 0.669 | 0.630 | 0.680 | 0.826 | 1.120 |
| ss_cold | 3.49 | 1.125 | 0.533 | 0.535 | 1.679 | 1.396 | 0.452 | 0.438 | 0.513 | 0.849 | 1.133 |
| ss_hot | 3.36 | 0.910 | 0.474 | 0.474 | 1.681 | 1.387 | 0.615 | 0.627 | 0.675 | 0.819 | 1.127 |
| ff_hot | 4.32 | 0.730 | 0.444 | 0.442 | 1.854 | 1.387 | 0.915 | 0.843 | 0.861 | 0.808 | 1.117 |

## Crossings, extracted core

`make crossings`, 2026-12-25, on the extracted core with C_f 1.2 pF, the 92 kohm gate resistors
and the power-down switches (en tied to vdd), the same benches and corners as below. Every row
met at every crossing; the lowest gain at 5 GHz is again at ff_lv_hot, 6.87 dB (5.46 dB with the
LO at 500 mVpp, the lowest of the crossings there too).

| Corner | gain 5 GHz (dB) | gain 4 GHz (dB) | if_dev (dB) | cmfb pm (deg) | start-up (us) | v_sd_src (V) | v_tail (V) | cm_err (mV) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 12.00 | 13.33 | 0.96 | 86.3 | 0.471 | 0.328 | 0.361 | -2.2 | 5.96 |
| ff_lv_hot | 6.87 | 8.24 | 0.30 | 86.8 | 0.402 | 0.414 | 0.400 | 1.6 | 7.02 |
| ss_lv_hot_plow | 8.01 | 9.44 | 0.39 | 86.5 | 0.312 | 0.375 | 0.367 | -1.0 | 7.57 |
| ff_lv_hot_phigh | 8.27 | 9.99 | 1.12 | 87.0 | 0.618 | 0.420 | 0.404 | 2.6 | 5.29 |
| ff_hot_phigh | 8.70 | 10.38 | 0.98 | 86.9 | 0.556 | 0.462 | 0.471 | 3.0 | 6.13 |
| ss_cold_plow | 10.25 | 11.40 | 0.25 | 86.4 | 0.333 | 0.324 | 0.351 | -3.4 | 7.90 |
| ff_cold | 10.10 | 11.13 | 0.08 | 85.8 | 0.288 | 0.389 | 0.471 | -0.5 | 8.42 |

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
