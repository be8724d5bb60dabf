# jolmix: recorded runs

Runs too long or too broad for CI, made by the make targets named with each table, and kept here
with their failures. Every figure says whether it comes from the schematic (junction areas and
estimated wire loads), from the extracted core (the drawn jolmix_core with its extracted
capacitance, the chokes, buffer, bias and trim DAC as schematic: the runs before the rest was
drawn) or from the drawn IP (jolmix_ip with every block and the wiring between them extracted,
parallel fingers joined by `make extracted`, the chokes as their coil model). Runs made before
the trim DAC was added say so in their first line. The runs on the extracted core stand as they
were made; those rerun on the drawn IP say so.

## Offset on two draws, drawn IP

The three offset rows at code zero on the drawn IP, 30 samples at tt each: the draw of the run of
signoff/jolmix.toml that `make test` made in .ci/run on a clean clone of 67b9c72 (seeds 1 to 30,
2026-12-26, the run that the datasheet quotes); and, on the drawn IP before the bias's start-up
leg gained and lost a device, the draw of `signoff run signoff/jolmix.toml` (seeds 1 to 30) and a
second draw, `signoff sim signoff/jolmix.toml offset --corner tt --seed 2`, both 2026-12-25. The
extracted IP numbers its devices anew whenever a block gains or loses a device, so each of these
draws differs from the others and from those of the core alone drawn (kept below them). The
samples' span is at LO 4.0 GHz.

| Draw | LO 4.0 GHz sigma (mV) | LO 3.1 GHz sigma (mV) | LO 5.0 GHz sigma (mV) | Samples from, to (mV) |
|---|---|---|---|---|
| drawn IP, seeds 1 to 30 (CI of 67b9c72) | 4.08 | 4.64 | 4.39 | -7.5 to +9.5 |
| drawn IP before the bias's start-up change, seeds 1 to 30 | 4.12 | 4.64 | 4.41 | -8.3 to +9.4 |
| drawn IP before the bias's start-up change, --seed 2 | 2.96 | 3.41 | 3.21 | -10.1 to +4.2 |
| core alone drawn, seeds 1 to 30 (CI, before this step) | 3.96 | 4.51 | 4.26 | -13.2 to +7.4 |
| core alone drawn, --seed 2 | 3.74 | 4.29 | 4.04 | -8.2 to +10.8 |

Every row holds its 5 mV limit on every draw. The two draws of 2026-12-25 lie 28 to 36% apart,
where two 30-sample sigmas differ by about 18% rms (13% each); the model reads 3.99
mV at LO 4.0 GHz. On CI's draw all three rows stand over the 4 mV aimed at before the trim step
(signoff/pending, offset_hold).

## IIP2, extracted core

`make iip2`, 2026-12-25, on the extracted core with the trim DAC at code zero: the iip2 bench (tones
4.000 and 4.020 GHz at -35 and -30 dBm each, LO 3.940 GHz, IM2 at 20 MHz) on 8 mismatch samples at
each corner. The signed IM2 is referred to the source's EMF at -30 dBm a tone; +-28.3 uV there is
IIP2 +30 dBm. IIP2 at 3 sigma takes the larger end of mean +- 3 sigma.

| Corner | Mean (uV) | Sigma (uV) | Mean +- 3 sigma (uV) | IIP2 at 3 sigma (dBm) | Worst sample (dBm) | IM2 slope |
|---|---|---|---|---|---|---|
| tt | -7.3 | 19.6 | -66.2 to +51.6 | +22.6 | +25.7 | 1.89 to 2.07 |
| ss_cold | -7.3 | 22.3 | -74.2 to +59.5 | +21.6 | +24.8 | 1.95 to 2.07 |
| ss_hot | -6.2 | 15.0 | -51.3 to +39.0 | +24.8 | +28.0 | 1.92 to 2.04 |
| ff_hot | -6.5 | 13.9 | -48.0 to +35.1 | +25.4 | +28.4 | 1.75 to 2.12 |

The worst corner is ss_cold, where the gain is highest. At ff_hot two samples' IM2 slopes read 1.75
and 1.76, outside 1.8 to 2.2: their IM2 are among the smallest (5.9 and 5.4 uV), where the part
without mismatch weighs most (the bench reads 1.6 uV at tt without mismatch, IIP2 +55 dBm). Every
other sample at every corner lies within 1.81 to 2.12.

### Two tones of -23 dBm each

`make iip2` (its second run: `signoff sim ... iip2 --corner tt --at atone=31.66m`), the same 8 samples
at tt with the tones at -28 and -23 dBm each, so -20 dBm together at the higher level, where the
pairs come near starving (2 I_pair / gm, about 85 mV peak).

| Figure at -23 dBm a tone | Samples |
|---|---|
| Gain of the tones, from the EMF (dB) | 10.40 to 10.62 (10.91 to 11.16 at -30 dBm, 11.00 to 11.26 at -35 dBm) |
| IM2 referred to the input, signed (uV) | -178 to +64 (sample 7: -178, against -46 at -30 dBm) |
| IIP2 from this level (dBm) | +28.0 to +47.4 |
| IM2 slope from -28 dBm | 1.24 to 2.04 |

The wanted signal's gain is 0.5 dB down at -23 dBm a tone. The IM2 grows slower than the square
law there (sample 7 reads 178 uV where the square law from -30 dBm gives 231 uV), so the intercept
taken at -30 dBm is the lower one: IIP2 +25.7 dBm for the worst sample against +28.0 dBm measured
directly at -23 dBm.

### Which mismatch sets the IM2, schematic

`make iip2sens`, 2026-12-25: the iip2 bench at -30 dBm a tone, tt, on the schematic (the core's
blocks, buffer, bias and DAC as schematic) without mismatch, under one imbalance at a time
(tools/iip2_sens.py). A gate imbalance is a 1 mV source in series with one device's gate, a load
imbalance one side's segments 1% longer. Each group's share is its sensitivity times one device's
sigma from the kit's coefficients, times the square root of the devices in the group. Without an
imbalance the bench reads 0.10 uV.

| Group | Sensitivity | Devices | Sigma a device | Share of the IM2's sigma (uV) |
|---|---|---|---|---|
| switches | -4.34 uV/mV | 4 | 1.69 mV | 14.68 |
| CMFB inputs | -0.072 uV/mV | 4 | 4.9 mV | 0.70 |
| loads | -5.49 uV/% | 2 sides | 0.087% | 0.68 |
| buffer sources | -0.53 uV/mV | 2 | 0.52 mV | 0.40 |
| followers | -0.078 uV/mV | 2 | 1.23 mV | 0.14 |
| transconductor | -0.017 uV/mV | 2 | 2.17 mV | 0.05 |
| pair sources | 0.006 uV/mV | 2 | 2.14 mV | 0.02 |
| all, in power | | | | 14.71 |

The samples' sigma on the extracted core is 19.6 uV at tt (8 samples, a standard error near 25%).

## Trim records, extracted core

`make trimrecords`, 2026-12-25 (tools/trim_records.py): seeds 1 to 30 with mismatch at tt, the trim
rows' own samples. Each sample runs the trim bench's search at LO 4.0 GHz and 27 C, then holds the
code found on the pins (the offset bench's deck, a 10 ps step) at LO 3.1, 4.0 and 5.0 GHz at 27 C
and at LO 4.0 GHz at 85 C, and runs code zero at 85 C.

| Figure (mV) | Sigma | Worst sample |
|---|---|---|
| Residual after the search at LO 4.0 GHz (the trim bench, 20 ps step) | 0.169 | -0.256 |
| The code held at LO 4.0 GHz, 27 C | 0.171 | +0.274 |
| The 4.0 GHz code at LO 3.1 GHz | 0.98 | -2.75 |
| The 4.0 GHz code at LO 5.0 GHz | 0.60 | -2.28 |
| The code held at LO 4.0 GHz, 85 C | 0.209 | +0.385 |
| Drift of the held code from 27 to 85 C | 0.095 | -0.203 |
| Untrimmed, LO 4.0 GHz, 85 C | 3.80 | -10.9 |

A code found at one LO leaves up to 2.8 mV at another in the band: the quad's term changes with the
fold tank's impedance across the band, so each band keeps its own code (the logic holds four). The
trimmed offset drifts by 0.1 mV sigma and 0.2 mV at worst from 27 to 85 C, a twentieth of the
untrimmed offset at 85 C, because the unit current follows vref / R_L as the offset does. The held
code's residual at 27 C differs from the search's own by tens of uV: the search runs with a 20 ps
step, the held deck with 10 ps.

## Two-tone IIP3, extracted core

`make twotone CORNER=tt` (and ss_cold, ff_hot), 2026-12-25, on the extracted core before the trim DAC (chokes, buffer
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

## Supply ramp, drawn IP

`make ramp`, 2026-12-26, on the drawn IP (jolmix_ip extracted, fingers joined, code zero; en tied
to vdd) with the bias's start-up leg set while en is low: the supply ramps from 0 to its corner's
value over 100 us, every node starting from 0 V, LO and RF at 0. The start-up measure is the
startup bench's: t_start_us is counted from the start of the ramp, so it follows the ramp itself,
and it is printed only when the final supply current lies within 25% of 3.9 mA. The bias started
at every corner, and the start-up leg's gate sx is at most 0.18 mV at the end, so the leg is off.

| Corner | Final supply current (mA) | Supply current within 5% and IF common mode within 20 mV of vref (us) | IF common mode within 20 mV of vref (us) | sx at the end (mV) |
|---|---|---|---|---|
| tt | 3.90 | 90.6 | 69.5 | 0.002 |
| ss_cold | 3.56 | 91.4 | 87.0 | 0.002 |
| ss_hot | 3.44 | 91.7 | 67.7 | 0.007 |
| ff_hot | 4.39 | 90.2 | 72.5 | 0.180 |

## Gain over the band at every corner, extracted core

`make curves`, 2026-12-25, on the extracted core before the trim DAC with C_f 1.2 pF: the flat bench at the four
locked corners (the flatness row itself runs at tt only). The figures are conversion gain in dB
at IF 10 MHz. With C_f at 2.07 pF var_db read 1.49, 1.47, 1.92 and 1.52 dB.

| Corner | 3.1 GHz | 3.5 GHz | 4.0 GHz | 4.5 GHz | 5.0 GHz | var_db |
|---|---|---|---|---|---|---|
| tt | 10.14 | 11.02 | 11.24 | 10.75 | 9.90 | 1.35 |
| ss_cold | 12.42 | 13.20 | 13.33 | 12.82 | 12.00 | 1.33 |
| ss_hot | 10.01 | 11.08 | 11.34 | 10.69 | 9.60 | 1.74 |
| ff_hot | 7.35 | 8.29 | 8.59 | 8.13 | 7.26 | 1.34 |

## Gain against the LO level, extracted core

`make losweep`, 2026-12-25, on the extracted core before the trim DAC: the conv bench (RF 5.000 GHz, IF 10 MHz) with the
LO from 300 to 900 mVpp differential, at tt (1.8 and 1.71 V) and at ff_hot at 1.71 V. The figures
are conversion gain in dB; doc/gain_lo.png draws them. The target of this step, within 1 dB of
the 600 mVpp figure over 500 to 800 mVpp at tt, is missed (-1.20 and +1.51 dB) and stands on
signoff/pending.

| LO (mVpp) | 300 | 400 | 500 | 600 | 700 | 800 | 900 |
|---|---|---|---|---|---|---|---|
| tt | 4.57 | 6.99 | 8.69 | 9.90 | 10.76 | 11.40 | 11.88 |
| tt at 1.71 V | 4.40 | 6.82 | 8.52 | 9.73 | 10.60 | 11.24 | 11.72 |
| ff_hot at 1.71 V | 1.06 | 3.59 | 5.46 | 6.87 | 7.94 | 8.75 | 9.39 |

## Power-down cycles, drawn IP

`make toggle`, 2026-12-26, on the drawn IP (jolmix_ip extracted, fingers joined, code zero) with
the bias's start-up leg set while en is low: en from a source with 1 ns edges behind 100 ohm, ten
times 1 us low and 2 us high, LO and RF at 0. The first operating point (the first 0.5 us, from
the DC solution) against 1.5 to 2 us after the last wake.

| Corner | IF common mode, last less first (mV) | Supply current, last against first (%) |
|---|---|---|
| tt | -0.064 | -0.0042 |
| ss_cold | -0.065 | -0.0056 |
| ss_hot | -0.138 | -0.0077 |
| ff_hot | -0.034 | -0.0017 |

Every corner comes back within the 1 mV and 1% asked for.

## Wake after a short power-down, drawn IP

`make wakeoff`, 2026-12-26, on the drawn IP (jolmix_ip extracted, fingers joined, code zero) with
the bias's start-up leg set while en is low: the wake_short bench, the mixer running from its
operating point, en low for toff and then high, start-up counted from en's rising edge by the
startup bench's test (supply current within 5% of its final value and IF common mode within 20 mV
of vref). LO and RF at 0. The wake bench's settled off state reads 0.561 us at ss_cold.

At ss_cold, against the time en was low:

| toff | 10 ns | 30 ns | 0.1 us | 0.3 us | 1 us | 2 us | 4 us |
|---|---|---|---|---|---|---|---|
| Start-up (us) | 0.368 | 0.355 | 0.386 | 0.491 | 0.559 | 0.557 | 0.555 |

en low 0.1 us, at both ends of the supply and of the temperature with each process (passives as
the named corner: high for ss_cold, low for ff_hot, typical for tt):

| Process | 1.71 V, -20 C | 1.89 V, -20 C | 1.71 V, 85 C | 1.89 V, 85 C |
|---|---|---|---|---|
| tt | 0.322 | 0.260 | 0.297 | 0.294 |
| ss | 0.386 | 0.284 | 0.305 | 0.293 |
| ff | 0.278 | 0.244 | 0.308 | 0.305 |

## DC levels, drawn IP

`make op`, 2026-12-26, on the drawn IP (jolmix_ip extracted, fingers joined): the operating point
with the LO and RF sources at 0 V, the trim code zero.

| Corner | Supply current (mA) | outp, outn (V) | ifp, ifn (V) | vref (V) | fp, fn (V) | vcm (V) | vlo (V) | vcs (V) | vbp (V) | vbt (V) | vbc (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.90 | 0.926 | 0.489 | 0.489 | 1.767 | 1.389 | 0.669 | 0.630 | 0.680 | 0.826 | 1.120 |
| ss_cold | 3.56 | 1.122 | 0.533 | 0.535 | 1.679 | 1.396 | 0.452 | 0.439 | 0.513 | 0.849 | 1.133 |
| ss_hot | 3.44 | 0.909 | 0.474 | 0.474 | 1.681 | 1.387 | 0.615 | 0.628 | 0.675 | 0.819 | 1.127 |
| ff_hot | 4.39 | 0.729 | 0.444 | 0.442 | 1.854 | 1.388 | 0.914 | 0.843 | 0.861 | 0.808 | 1.117 |

Against the same run with the core alone drawn (3.91, 3.57, 3.43 and 4.41 mA), the outputs sit 1 to
3 mV lower (the buffer's sources carry 1 to 2% less with their wider fingers) and every other node
is within 1 mV.

## Crossings, extracted core

`make crossings`, 2026-12-25, on the extracted core before the trim DAC with C_f 1.2 pF, the 92 kohm gate resistors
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
