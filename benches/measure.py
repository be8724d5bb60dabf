#!/usr/bin/env python3
"""Measurements of jolmix's benches, made on the data that a deck wrote."""
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    """The input can't give the figure: a missing or garbled file, or a bad window."""


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = []
    for name in (word.lower() for word in lines[0]):
        # wrdata writes a complex vector as two columns of one name: the second is its imaginary part.
        names.append(name + "_im" if name in names else name)
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    scale = columns[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the {names[0]} column goes backwards")
    return columns


def column(columns, name, path="data"):
    if name.lower() not in columns:
        raise MeasureError(f"{path}: no column {name}; it has {', '.join(columns)}")
    return columns[name.lower()]


def complex_column(columns, name, path="data"):
    """A complex vector that wrdata wrote as two columns of one name (real, then imaginary)."""
    return column(columns, name, path) + 1j * column(columns, name + "_im", path)


def dft(t, v, freq, t0, t1):
    """Complex amplitude of v at freq over [t0, t1], which must hold whole periods of freq."""
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty or reversed")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is outside the run [{t[0]:g}, {t[-1]:g}]")
    cycles = freq * (t1 - t0)
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"window of {t1 - t0:g} s is {cycles:.6g} periods of {freq:g} Hz, not a whole number")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(tt) < 8 * round(cycles):
        raise MeasureError(f"{len(tt)} points for {round(cycles)} periods of {freq:g} Hz: too few to integrate")
    phasor = vv * np.exp(-2j * math.pi * freq * tt)
    return 2 / (t1 - t0) * np.sum((phasor[1:] + phasor[:-1]) / 2 * np.diff(tt))


def gain_db(columns, f_rf, f_if, t0, t1, path="data"):
    t = columns[next(iter(columns))]
    out = column(columns, "v(outp)", path) - column(columns, "v(outn)", path)
    pin = column(columns, "v(rfp)", path) - column(columns, "v(rfn)", path)
    a_if, a_rf = abs(dft(t, out, f_if, t0, t1)), abs(dft(t, pin, f_rf, t0, t1))
    if a_rf == 0 or a_if == 0:
        raise MeasureError(f"{path}: no signal (IF {a_if:g} V, RF {a_rf:g} V)")
    return 20 * math.log10(a_if / a_rf)


def spread_db(gains):
    """Largest minus smallest gain: the flatness figure."""
    if not gains:
        raise MeasureError("no gains to compare")
    return max(gains) - min(gains)


def intercept(levels, tones, im3):
    """Input intercepts and IM3 slope from two levels: levels in dBm, tones and im3 the output
    amplitudes at each level. Returns (iip3 at each level, slope, iip3 or None)."""
    if len(levels) != 2 or min(tones + im3) <= 0:
        raise MeasureError("two levels with a tone and an IM3 product at each are needed")
    tone_db = [20 * math.log10(a) for a in tones]
    im3_db = [20 * math.log10(a) for a in im3]
    each = [p + (t - d) / 2 for p, t, d in zip(levels, tone_db, im3_db)]
    step = levels[1] - levels[0]
    if step == 0:
        raise MeasureError("the two levels are the same")
    slope = (im3_db[1] - im3_db[0]) / step
    valid = abs(step) >= 5 and abs(slope - 3) <= 0.3
    return each, slope, (sum(each) / 2 if valid else None)


def dbm(emf):
    """Available power of a 100 ohm differential source of peak EMF emf, in dBm."""
    if emf == 0:
        raise MeasureError("a zero amplitude has no power")
    return 10 * math.log10(emf ** 2 / (8 * 100) / 1e-3)


def im2(columns, tones, if_tones, f_im2, t0, t1, path="data"):
    """Second-order product of two RF tones at the IF: the DFT of v(outp)-v(outn) at f_im2, taken along
    the phase of the tones' difference at the source (v(rsp)-v(rsn)) and referred to the source's EMF
    through the tones' own gain. Returns (signed IM2 EMF, tone EMF, tone gain)."""
    t = columns[next(iter(columns))]
    out = column(columns, "v(outp)", path) - column(columns, "v(outn)", path)
    emf = column(columns, "v(rsp)", path) - column(columns, "v(rsn)", path)
    x = [dft(t, emf, f, t0, t1) for f in tones]
    y = [dft(t, out, f, t0, t1) for f in if_tones]
    if min(abs(v) for v in x + y) == 0:
        raise MeasureError(f"{path}: a tone is missing at the source or the output")
    gain = (abs(y[0]) / abs(x[0]) + abs(y[1]) / abs(x[1])) / 2
    product = dft(t, out, f_im2, t0, t1)
    along = abs(product) * math.cos(np.angle(product) - (np.angle(x[1]) - np.angle(x[0])))
    return along / gain, (abs(x[0]) + abs(x[1])) / 2, gain


def final_value(t, i, tail=0.05):
    """The mean of the last tail of the run."""
    return float(np.mean(i[t >= t[-1] - tail * (t[-1] - t[0])]))


def within_time(t, error, band):
    """Time after which abs(error) stays within band."""
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] + 1 >= len(t):
        raise MeasureError("the value is still outside its band at the end of the run")
    return float(t[outside[-1] + 1])


def since(columns, t0, path="data"):
    """The columns from t0 on, with t0 as the time origin; t0 must lie inside the run, before its end."""
    names = list(columns)
    t = columns[names[0]]
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"{path}: t0 {t0:g} is not inside the run [{t[0]:g}, {t[-1]:g})")
    keep = t >= t0
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{path}: fewer than two samples from t0 {t0:g} on")
    moved = {name: column[keep] for name, column in columns.items()}
    moved[names[0]] = moved[names[0]] - t0
    return moved


def settle_time(t, i, share=0.05, tail=0.05):
    """Time after which i stays within share of its final value (mean of the last tail of the run)."""
    final = final_value(t, i, tail)
    if final == 0:
        raise MeasureError("the final current is zero")
    return within_time(t, i - final, share * abs(final)), final


def tian(v1, i2):
    """Loop gain by Tian's method: two AC runs at one break, a zero-value voltage source Vi from the
    driving node a to the driven node b (v(b) = v(a) + Vi) and a zero-value current source Ii into a.
    Run 1, Vi = 1: v1 = v(a). Run 2, Ii = 1: i2 = the current through Vi from a into b.
    Middlebrook's double injection: Tv = -v(a)/v(b), Ti = i(into a's side)/i(into b's side),
    T = (Tv*Ti - 1) / (Tv + Ti + 2); T > 0 at low frequency is negative feedback."""
    tv = -v1 / (v1 + 1)
    ti = (1 - i2) / i2
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, loop):
    """Unity-gain frequency and phase margin (180 + phase of T there, the phase taken from 0 at the
    lowest frequency). None for both where |T| does not start above 1 and fall through it."""
    mag = np.abs(loop)
    below = np.nonzero(mag <= 1)[0]
    if mag[0] <= 1 or len(below) == 0:
        return None, None
    k = below[0]
    lf, lm = np.log10(freq[k - 1:k + 1]), np.log10(mag[k - 1:k + 1])
    x = lf[0] - lm[0] * (lf[1] - lf[0]) / (lm[1] - lm[0])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return 10 ** x, 180 + math.degrees(np.interp(x, np.log10(freq), phase))


def carry_codes(bits=7):
    """The codes of a sign-magnitude binary DAC whose steps hold every step of its transfer: zero, the
    end codes and, on each side, each carry 2^j - 1 to 2^j. By superposition of the bits' currents the
    step from m to m + 1 is the carry of m's trailing ones."""
    codes = {0, 2 ** bits - 1, -(2 ** bits - 1)}
    for j in range(bits):
        codes |= {2 ** j - 1, 2 ** j, -(2 ** j - 1), -(2 ** j)}
    return sorted(codes)


def transfer(codes, out, bits=7):
    """A sign-magnitude DAC's transfer from its outputs at carry_codes() (or more codes):
    lsb = (out(top) - out(-top)) / (2 top); each step between codes one apart over abs(lsb) (negative
    where the transfer falls, so a reversed sign reads -1 a step); dnl = the largest abs(step - 1)."""
    codes, out = np.asarray(codes, dtype=float), np.asarray(out, dtype=float)
    whole = np.round(codes)
    if len(codes) < 2 or np.any(np.abs(codes - whole) > 1e-6) or np.any(np.diff(whole) <= 0):
        raise MeasureError("the codes are not whole numbers in rising order")
    missing = sorted(set(carry_codes(bits)) - set(int(code) for code in whole))
    if missing:
        raise MeasureError(f"codes missing: {', '.join(str(code) for code in missing)}")
    top = 2 ** bits - 1
    at = {int(code): value for code, value in zip(whole, out)}
    lsb = (at[top] - at[-top]) / (2 * top)
    if lsb == 0:
        raise MeasureError("the two end codes give the same output")
    adjacent = np.diff(whole) == 1
    steps = np.diff(out)[adjacent] / abs(lsb)
    return {"lsb": lsb, "dnl": float(np.max(np.abs(steps - 1))), "step_min": float(np.min(steps))}


def period_mean(t, v, period):
    """Causal mean of v over the period before each sample, from t[0] + period on: over one LO
    period it removes the LO and its harmonics. Exact for v linear between samples."""
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not positive")
    if t[-1] - t[0] < period:
        raise MeasureError(f"the run of {t[-1] - t[0]:g} s is shorter than one period of {period:g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    keep = t >= t[0] + period
    start = t[keep] - period
    k = np.clip(np.searchsorted(t, start, side="right") - 1, 0, len(t) - 2)
    dt = start - t[k]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    before = area[k] + dt * (v[k] + slope * dt / 2)
    return t[keep], (area[keep] - before) / period


def window_mean(t, v, t0, t1, period):
    """Mean of v over [t0, t1], which must hold whole periods and lie inside the run."""
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty or reversed")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is outside the run [{t[0]:g}, {t[-1]:g}]")
    cycles = (t1 - t0) / period
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"window of {t1 - t0:g} s is {cycles:.6g} periods, not a whole number")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (t1 - t0))


def first_crossing(t, v, level):
    """Time at which v first crosses level, either way, by linear interpolation."""
    side = v > level
    change = np.nonzero(side[1:] != side[:-1])[0]
    if len(change) == 0:
        raise MeasureError(f"no crossing of {level:g}")
    k = change[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def hop(t, diff, t_edge, flo, band, full_scale, window):
    """A full-scale sign flip of the IF DC at t_edge, from positive to negative. Returns the mean
    before the edge and the final value (means over window, whole LO periods, before the edge and
    at the run's end), and the time from the edge to the last moment that the mean over one LO
    period is more than band from the final value. That time is None when the final value is
    missing (the window's halves differ by a quarter of band or more, or the mean leaves the band
    inside it) or the step is no sign flip of full_scale or more at each end."""
    period = 1 / flo
    if t_edge - window < t[0] or t_edge + window > t[-1] - window:
        raise MeasureError(f"edge at {t_edge:g} s leaves no window of {window:g} s before it and after it")
    before = window_mean(t, diff, t_edge - window, t_edge, period)
    end = t[-1]
    final = window_mean(t, diff, end - window, end, period)
    half = window_mean(t, diff, end - window, end - window / 2, period) - window_mean(t, diff, end - window / 2, end, period)
    tm, mean = period_mean(t, diff, period)
    after = tm >= t_edge
    outside = np.nonzero(after & (np.abs(mean - final) > band))[0]
    t_back = float(tm[outside[-1] + 1]) if len(outside) and outside[-1] + 1 < len(tm) else None
    settled = len(outside) == 0 or (t_back is not None and t_back <= end - window)
    flip = before >= full_scale and final <= -full_scale
    if abs(half) >= band / 4 or not settled or not flip:
        return before, final, None
    return before, final, (t_back - t_edge if len(outside) else 0.0)


def emit(name, value):
    if value is not None and math.isfinite(value):
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, epilog="Each command prints name = number lines, and nothing for a figure it could not find. A missing or garbled input, or a window that is not whole periods of the frequency asked for, exits 2.")
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("gain", help="conversion gain in dB: DFT of v(outp)-v(outn) at the IF over DFT of v(rfp)-v(rfn) at the RF, over one window of whole periods of both")
    p.add_argument("file")
    p.add_argument("--rf", type=float, required=True)
    p.add_argument("--if", dest="f_if", type=float, required=True)
    p.add_argument("--window", type=float, nargs=2, required=True)
    p.add_argument("--name", default="gain_db")
    p = sub.add_parser("flat", help="gain at each RF (gain_<MHz>_db) and var_db = max - min")
    p.add_argument("files", nargs="+")
    p.add_argument("--rf", type=float, nargs="+", required=True)
    p.add_argument("--if", dest="f_if", type=float, required=True)
    p.add_argument("--window", type=float, nargs=2, required=True)
    p = sub.add_parser("conv", help="gain_db at IF 10 MHz, gain_if264_db and if_dev_db = abs(G264 - G10)")
    p.add_argument("file10")
    p.add_argument("file264")
    p.add_argument("--rf", type=float, required=True)
    p.add_argument("--if", dest="f_if", type=float, nargs=2, required=True)
    p.add_argument("--window10", type=float, nargs=2, required=True)
    p.add_argument("--window264", type=float, nargs=2, required=True)
    p = sub.add_parser("startup", help="t_start_us: the time after which the supply current stays within 5%% of its final value and the IF common mode within 20 mV of vref, only if the final current lies within 25%% of the design current; i_final_ma and t_cm_us")
    p.add_argument("file")
    p.add_argument("--i-design", type=float, required=True)
    p.add_argument("--t0", type=float, help="time origin, such as en's rising edge: samples before it are left out and the times count from it (default: the run's own)")
    p = sub.add_parser("loop", help="CMFB loop gain by Tian's method from a voltage and a current injection run: ugb_mhz, and pm_deg only where abs(cm_err_mv) <= 20")
    p.add_argument("file1")
    p.add_argument("file2")
    p.add_argument("--cm-err-mv", type=float, required=True)
    p = sub.add_parser("twotone", help="output tones and the larger IM3 product at each level, iip3 at each level in the available power of each tone, im3_slope, and iip3_dbm only where the levels are 5 dB apart or more and the slope is 3 +- 0.3")
    p.add_argument("low")
    p.add_argument("high")
    p.add_argument("--dbm", type=float, nargs=2, required=True)
    p.add_argument("--tones", type=float, nargs=2, required=True)
    p.add_argument("--im3", type=float, nargs=2, required=True)
    p.add_argument("--window", type=float, nargs=2, required=True)
    p = sub.add_parser("iip2", help="at each level the IM2 product at F_IM2, signed along the phase of the tones' difference and referred to the source EMF (im2_low_uv, im2_uv), iip2 in the available power of each tone (iip2_low_dbm, iip2_dbm), the tones' gain from the EMF, and im2_slope between the levels")
    p.add_argument("low")
    p.add_argument("high")
    p.add_argument("--tones", type=float, nargs=2, required=True)
    p.add_argument("--if-tones", type=float, nargs=2, required=True)
    p.add_argument("--im2", type=float, required=True)
    p.add_argument("--window", type=float, nargs=2, required=True)
    p = sub.add_parser("iso", help="lo_rf_db = 20 log10(differential LO EMF over the DFT of v(rfp)-v(rfn) at F), and lo_rf_cm_db for the common mode")
    p.add_argument("file")
    p.add_argument("--f", type=float, required=True)
    p.add_argument("--window", type=float, nargs=2, required=True)
    p.add_argument("--emf", type=float, required=True)
    p = sub.add_parser("dac", help="the trim's transfer from a file of code and out_mv columns, the carry codes or every code from -127 to 127: lsb_mv, dnl_lsb (the largest abs(DNL)) and step_min_lsb (the smallest step over abs(lsb_mv); > 0 is monotonic and rising)")
    p.add_argument("file")
    p = sub.add_parser("hop", help="band hop: initial_mv and final_mv (means over --window, whole LO periods, before band's edge and at the run's end), step_mv, and t_settle_ns from band's crossing of half of vdd to the last time that the mean of v(outp)-v(outn) over one LO period is more than --band from the final value; t_settle_ns only for a settled final value and a sign flip from at least +FS to at most -FS")
    p.add_argument("file")
    p.add_argument("--flo", type=float, required=True)
    p.add_argument("--band", type=float, required=True, help="V")
    p.add_argument("--full-scale-mv", type=float, required=True)
    p.add_argument("--window", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.what == "gain":
            emit(args.name, gain_db(load(args.file), args.rf, args.f_if, *args.window, args.file))
        elif args.what == "flat":
            if len(args.files) != len(args.rf):
                raise MeasureError(f"{len(args.files)} files for {len(args.rf)} frequencies")
            gains = [gain_db(load(f), rf, args.f_if, *args.window, f) for f, rf in zip(args.files, args.rf)]
            for rf, g in zip(args.rf, gains):
                emit(f"gain_{rf / 1e6:.0f}_db", g)
            emit("var_db", spread_db(gains))
        elif args.what == "conv":
            g10 = gain_db(load(args.file10), args.rf, args.f_if[0], *args.window10, args.file10)
            g264 = gain_db(load(args.file264), args.rf, args.f_if[1], *args.window264, args.file264)
            emit("gain_db", g10)
            emit("gain_if264_db", g264)
            emit("if_dev_db", abs(g264 - g10))
        elif args.what == "startup":
            data = load(args.file)
            if args.t0 is not None:
                data = since(data, args.t0, args.file)
            t = data[next(iter(data))]
            isup = -column(data, "i(vsup)", args.file)
            common = (column(data, "ifp", args.file) + column(data, "ifn", args.file)) / 2
            vref = column(data, "vref", args.file)
            final = final_value(t, isup)
            emit("i_final_ma", final * 1e3)
            # DR-5: a bias that is not running gives no start-up time, whatever its current does.
            if abs(final - args.i_design) <= 0.25 * args.i_design:
                t_cm = within_time(t, common - vref, 20e-3)
                emit("t_cm_us", t_cm * 1e6)
                emit("t_start_us", max(settle_time(t, isup)[0], t_cm) * 1e6)
        elif args.what == "loop":
            one, two = load(args.file1), load(args.file2)
            f = one[next(iter(one))]
            if len(f) != len(two[next(iter(two))]) or np.any(f != two[next(iter(two))]):
                raise MeasureError("the two AC runs are not on the same frequencies")
            v1 = complex_column(one, "va", args.file1)
            i2 = complex_column(two, "ib", args.file2)
            ugb, pm = margins(f, tian(v1, i2))
            emit("ugb_mhz", ugb / 1e6 if ugb else None)
            if abs(args.cm_err_mv) <= 20:
                emit("pm_deg", pm)
        elif args.what == "twotone":
            tones, im3 = [], []
            for path in (args.low, args.high):
                data = load(path)
                t = data[next(iter(data))]
                out = column(data, "v(outp)", path) - column(data, "v(outn)", path)
                tones.append(sum(abs(dft(t, out, f, *args.window)) for f in args.tones) / 2)
                im3.append(max(abs(dft(t, out, f, *args.window)) for f in args.im3))
            each, slope, iip3 = intercept(args.dbm, tones, im3)
            emit("iip3_low_dbm", each[0])
            emit("iip3_high_dbm", each[1])
            emit("im3_slope", slope)
            emit("tone_slope", 20 * math.log10(tones[1] / tones[0]) / (args.dbm[1] - args.dbm[0]))
            emit("iip3_dbm", iip3)
        elif args.what == "iip2":
            levels = []
            for path in (args.low, args.high):
                levels.append(im2(load(path), args.tones, args.if_tones, args.im2, *args.window, path))
            (e_low, a_low, g_low), (e_high, a_high, g_high) = levels
            p_low, p_high = dbm(a_low), dbm(a_high)
            if p_high - p_low < 3:
                raise MeasureError(f"the levels are {p_low:.2f} and {p_high:.2f} dBm: the second must be 3 dB or more above the first")
            emit("tone_low_dbm", p_low)
            emit("tone_dbm", p_high)
            emit("gain_low_db", 20 * math.log10(g_low))
            emit("gain_db", 20 * math.log10(g_high))
            emit("im2_low_uv", e_low * 1e6)
            emit("im2_uv", e_high * 1e6)
            if e_low != 0 and e_high != 0:
                emit("iip2_low_dbm", 2 * p_low - dbm(e_low))
                emit("iip2_dbm", 2 * p_high - dbm(e_high))
                emit("im2_slope", 20 * math.log10(abs(e_high / e_low)) / (p_high - p_low))
        elif args.what == "iso":
            data = load(args.file)
            t = data[next(iter(data))]
            pin = column(data, "v(rfp)", args.file) - column(data, "v(rfn)", args.file)
            leak = abs(dft(t, pin, args.f, *args.window))
            emit("lo_rf_db", 20 * math.log10(args.emf / leak) if leak > 0 else None)
            common = (column(data, "v(rfp)", args.file) + column(data, "v(rfn)", args.file)) / 2
            leak_cm = abs(dft(t, common, args.f, *args.window))
            emit("lo_rf_cm_db", 20 * math.log10(args.emf / leak_cm) if leak_cm > 0 else None)
        elif args.what == "dac":
            data = load(args.file)
            figures = transfer(column(data, "code", args.file), column(data, "out_mv", args.file))
            emit("lsb_mv", figures["lsb"])
            emit("dnl_lsb", figures["dnl"])
            emit("step_min_lsb", figures["step_min"])
        elif args.what == "hop":
            data = load(args.file)
            t = data[next(iter(data))]
            diff = column(data, "v(outp)", args.file) - column(data, "v(outn)", args.file)
            half_vdd = column(data, "v(vdd)", args.file) / 2
            t_edge = first_crossing(t, column(data, "v(band0)", args.file) - half_vdd, 0.0)
            before, final, settle = hop(t, diff, t_edge, args.flo, args.band, args.full_scale_mv * 1e-3, args.window)
            emit("initial_mv", before * 1e3)
            emit("final_mv", final * 1e3)
            emit("step_mv", (final - before) * 1e3)
            emit("t_settle_ns", settle * 1e9 if settle is not None else None)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
