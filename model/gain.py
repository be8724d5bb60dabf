#!/usr/bin/env python3
"""The model's conversion gain G(f_RF, f_IF) = |gm| k_fold k_sw |Z_IF| |A_buf| and its IF bandwidth."""
import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset  # noqa: E402
import spice  # noqa: E402
from spice import ModelError  # noqa: E402

BAND = (3.1e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9)
CURVE = tuple(round(3.1e9 + 0.1e9 * k, -6) for k in range(20))
F_RF = 4.0e9
F_LO = 3.99e9
F_IF = F_RF - F_LO
WINDOW = (200e-9, 300e-9)
LO_EMF = 0.15
RF_EMF = 2.5e-3
I_INJECT = 15e-6
I_TONE = 5e-6


def db(ratio):
    """A magnitude ratio in dB."""
    return 20 * math.log10(abs(ratio))


def transconductance(i_diff, v_diff):
    """gm in S: the fold nodes' differential short-circuit current (i_fp - i_fn) over v(rfp) - v(rfn)."""
    return abs(i_diff / v_diff)


def capacitance(current, voltage, freq):
    """A capacitor's value in F from the AC current through it and the voltage across it."""
    return abs(current) / (2 * math.pi * freq * abs(voltage))


def pair_current(v_cf, c_f, freq):
    """RF current through C_f in A (complex), from the voltage across it: j w C_f v."""
    return 2j * math.pi * freq * c_f * v_cf


def branch_admittance(c_f, y_pair, freq):
    """Admittance in S of C_f in series with the pair's input admittance y_pair."""
    return 1 / (1 / (2j * math.pi * freq * c_f) + 1 / y_pair)


def fold_share(y_tank, y_branch):
    """k_fold: the share of the injected current that takes the branch y_branch at a node that
    also holds y_tank (chokes, transconductor drains, wiring)."""
    return abs(y_branch / (y_tank + y_branch))


def switch_share(y_pair):
    """The share of the pair's RF current that the switches' conductance takes: Re(y) / y for an input
    admittance y = G + j w C whose capacitance (sa's switches, source and wiring) commutates nothing."""
    return abs(y_pair.real / y_pair)


def commutation(i_if, i_rf):
    """k_sw: differential IF current over the pairs' differential RF current (ideal 2/pi)."""
    return abs(i_if) / abs(i_rf)


def if_impedance(r_l, c_if, freq, y_buf=0):
    """Z_IF in ohm, a side: R_L in parallel with C_IF and the followers' input admittance y_buf."""
    return 1 / (1 / r_l + 2j * math.pi * freq * c_if + y_buf)


def buffer_admittance(c_wire, c_gs, a_buf, freq):
    """A follower's input admittance in S: its wiring, and C_gs bootstrapped by the follower's own
    response a_buf (a follower into a capacitor has a negative input conductance)."""
    return 2j * math.pi * freq * (c_wire + c_gs * (1 - a_buf))


def buffer_response(a0, pole, freq):
    """A_buf: the followers' single-pole response, low-frequency gain a0, pole in Hz."""
    return a0 / (1 + 1j * freq / pole)


def conversion_gain(gm, k_fold, k_sw, z_if, a_buf):
    """G as a voltage ratio: S times 1 times 1 times ohm times 1."""
    return abs(gm) * k_fold * k_sw * abs(z_if) * abs(a_buf)


def bandwidth(response, f_ref=F_IF, f_max=100e9):
    """The first frequency in Hz above f_ref where |response(f)| falls 3 dB under |response(f_ref)|."""
    target = abs(response(f_ref)) / math.sqrt(2)
    grid = np.geomspace(f_ref, f_max, 2000)
    below = np.nonzero(np.abs([response(f) for f in grid]) <= target)[0]
    if len(below) == 0:
        raise ModelError(f"the IF response does not fall 3 dB below {f_max:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > target else (low, middle)
    return math.sqrt(low * high)


def fit_parallel_rc(freq, y):
    """R and C of a parallel R C that fits admittances y (least squares on y = 1/R + j w C)."""
    y = np.asarray(y)
    w = 2 * math.pi * np.asarray(freq)
    g = float(np.mean(y.real))
    c = float(np.sum(y.imag * w) / np.sum(w * w))
    if g <= 0 or c <= 0:
        raise ModelError(f"the IF node does not look like R parallel C (G {g:g} S, C {c:g} F)")
    return 1 / g, c


def fit_buffer_input(freq, y, a_buf):
    """c_wire and c_gs of buffer_admittance that fit a follower's input admittances y (least squares)."""
    w = 2 * math.pi * np.asarray(freq)
    basis = np.stack([1j * w, 1j * w * (1 - np.asarray(a_buf))], axis=1)
    rows = np.concatenate([basis.real, basis.imag]) * 1e12
    values = np.concatenate([np.asarray(y).real, np.asarray(y).imag])
    (c_wire, c_gs), *_ = np.linalg.lstsq(rows, values, rcond=None)
    if c_gs <= 0:
        raise ModelError(f"the buffer's input has no bootstrapped capacitance (c_gs {c_gs * 1e12:g} F)")
    return c_wire * 1e12, c_gs * 1e12


def fit_single_pole(freq, a_mag):
    """Low-frequency gain (at the first frequency) and pole in Hz of a response's magnitude
    (least squares on a0^2/|a|^2 - 1 = f^2/p^2)."""
    f2 = np.asarray(freq) ** 2
    a0 = float(np.asarray(a_mag)[0])
    excess = (a0 / np.asarray(a_mag)) ** 2 - 1
    slope = float(np.sum(excess * f2) / np.sum(f2 * f2))
    if a0 <= 0 or slope <= 0:
        raise ModelError(f"the buffer's response has no single pole (a0 {a0:g}, slope {slope:g})")
    return a0, 1 / math.sqrt(slope)


def at(freqs, values, freq):
    """The value at one frequency of an AC sweep; the sweep must hold it."""
    index = np.nonzero(np.isclose(freqs, freq, rtol=1e-6))[0]
    if len(index) != 1:
        raise ModelError(f"the sweep has no point at {freq:g} Hz")
    return values[index[0]]


@dataclasses.dataclass
class Parameters:
    """Block-bench results at one corner."""
    c_f: float
    gm: dict
    y_tank: dict
    k_fold_off: dict
    y_pair_on: complex
    k_fold_direct: float
    k_comm: float
    r_l: float
    c_if: float
    r_if_off: float
    c_if_off: float
    a0: float
    f_buf: float
    c_wire: float
    c_gs: float

    def y_pair(self, freq):
        """The pairs' LO-on input admittance, a conductance and a capacitance from 4 GHz."""
        g, c = self.y_pair_on.real, self.y_pair_on.imag / (2 * math.pi * F_RF)
        return g + 2j * math.pi * freq * c

    def k_fold(self, freq):
        """The LO-on share of the transconductor's current that reaches the pair through C_f."""
        return fold_share(self.y_tank[freq], branch_admittance(self.c_f, self.y_pair(freq), freq))

    def k_sw(self, freq):
        """Commutation against the current through C_f: the switches' share times their commutation."""
        return self.k_comm * switch_share(self.y_pair(freq))

    def y_buf(self, freq):
        return buffer_admittance(self.c_wire, self.c_gs, self.a_buf(freq), freq)

    def z_if(self, freq):
        return if_impedance(self.r_l, self.c_if, freq, self.y_buf(freq))

    def a_buf(self, freq):
        return buffer_response(self.a0, self.f_buf, freq)

    def gain(self, f_rf=F_RF, f_if=F_IF):
        """G(f_RF, f_IF) as a voltage ratio."""
        return conversion_gain(self.gm[f_rf], self.k_fold(f_rf), self.k_sw(f_rf), self.z_if(f_if), self.a_buf(f_if))

    def bw(self):
        return bandwidth(lambda freq: self.gain(F_RF, freq))


SUPPLY, BIAS, CHOKES, BUFFER, CORE = spice.SUPPLY, spice.BIAS, spice.CHOKES, spice.BUFFER, spice.core()
RF_QUIET = "Rrfp rfp 0 50\nRrfn rfn 0 50"
LO_OFF = "Rlop lop 0 50\nRlon lon 0 50"
LO_ON = (f"Vlop lsp 0 dc 0 sin(0 {LO_EMF} {F_LO} 0 0 0)\nRlop lsp lop 50\n"
         f"Vlon lsn 0 dc 0 sin(0 {LO_EMF} {F_LO} 0 0 180)\nRlon lsn lon 50")
BAND_SWEEP = "lin 20 3.1e9 5.0e9"
IF_SWEEP = "dec 20 1e6 5e8"
IF_TONES = (40e6, 100e6, 200e6, 300e6, 400e6, 500e6)


def control(*lines):
    return "\n".join([spice.CONTROL, *lines, ".endc"])


def differential(name, node_p, node_n, amplitude, freq):
    """Two sine current sources into node_p and node_n in opposite phase."""
    return (f"I{name}p 0 {node_p} dc 0 sin(0 {amplitude} {freq} 0 0 0)\n"
            f"I{name}n 0 {node_n} dc 0 sin(0 {amplitude} {freq} 0 0 180)")


def complex_column(data, name):
    return spice.measured(spice.measure.complex_column, data, name)


def fold_units():
    """Instance lines of one side's C_f units (XCFA*), at their sizes in ip/jolmix_quad.spice."""
    devices = offset.pick(offset.instances(spice.ROOT / "ip" / "jolmix_quad.spice", "jolmix_quad"), "xcfa")
    return [f"Xc{k} top 0 {model} W={params['w']:g} L={params['l']:g}"
            for k, (_, (_, model, params)) in enumerate(sorted(devices.items()), 1)]


def fold_capacitance(corner):
    """C_f in F: one side's MIM units, as the quad's schematic sizes them, in an AC bench at 4 GHz."""
    body = "\n".join([
        "Vc top 0 dc 0 ac 1",
        *fold_units(),
        control(f"ac lin 1 {F_RF} {F_RF}", "let c_f = mag(i(vc)) / (2 * pi * frequency)", 'echo "c_f = $&c_f"')])
    return corner.run("gain_cf", corner.deck("C_f: two MIM units", body), wanted=["c_f"])["c_f"]


def fold_node(corner, c_f):
    """Fold-node AC run (LO off): the tank's admittance and the LO-off share at the band's frequencies,
    and the DC levels of the fold and IF nodes."""
    sa, sb = corner.inner("xcore", "xquad", "sa"), corner.inner("xcore", "xquad", "sb")
    levels = [f'let {name}_dc = v({name})\necho "{name}_dc = $&{name}_dc"' for name in ("fp", "fn", "ifp", "ifn")]
    body = "\n".join([
        SUPPLY, BIAS, CORE, CHOKES, BUFFER, RF_QUIET, LO_OFF,
        "Iinp 0 fp dc 0 ac 1", "Iinn 0 fn dc 0 ac 1 180",
        control("op", *levels, f"ac {BAND_SWEEP}", "let vf = v(fp) - v(fn)", f"let vs = v({sa}) - v({sb})",
                "wrdata gain_fold.dat vf vs")])
    dc = corner.run("gain_fold", corner.deck("fold node, LO off", body), wanted=["fp_dc", "fn_dc", "ifp_dc", "ifn_dc"])
    data = corner.load("gain_fold.dat")
    freqs, vf, vs = data["frequency"], complex_column(data, "vf"), complex_column(data, "vs")
    y_tank, k_off = {}, {}
    for freq in CURVE:
        # differential injection of +1 A into fp and -1 A into fn
        v_fold = at(freqs, vf, freq)
        i_cf = pair_current(v_fold - at(freqs, vs, freq), c_f, freq)
        y_tank[freq] = (2 - i_cf) / v_fold
        k_off[freq] = abs(i_cf) / 2
    return y_tank, k_off, dc


def transconductor(corner, dc):
    """gm at the band's frequencies: fold nodes held at their DC level, RF pins on 50 ohm sources."""
    body = "\n".join([
        SUPPLY, BIAS, CORE, BUFFER, LO_OFF,
        "Vrfp rsp 0 dc 0 ac 0.5", "Rrfp rsp rfp 50", "Vrfn rsn 0 dc 0 ac 0.5 180", "Rrfn rsn rfn 50",
        f"Vhp fp 0 dc {dc['fp_dc']}", f"Vhn fn 0 dc {dc['fn_dc']}",
        control(f"ac {BAND_SWEEP}", "let id = i(vhp) - i(vhn)", "let vd = v(rfp) - v(rfn)", "wrdata gain_gm.dat id vd")])
    corner.run("gain_gm", corner.deck("transconductor, fold nodes held", body))
    data = corner.load("gain_gm.dat")
    freqs, i_diff, v_diff = data["frequency"], complex_column(data, "id"), complex_column(data, "vd")
    return {freq: transconductance(at(freqs, i_diff, freq), at(freqs, v_diff, freq)) for freq in CURVE}


def if_node_lo_off(corner, y_buf):
    """R and C of the IF node, a side, from an AC run with the buffer on it and the LO off;
    y_buf(freq), the followers' input admittance, is taken out."""
    body = "\n".join([
        SUPPLY, BIAS, CORE, CHOKES, BUFFER, RF_QUIET, LO_OFF,
        "Iifp 0 ifp dc 0 ac 1", "Iifn 0 ifn dc 0 ac 1 180",
        control(f"ac {IF_SWEEP}", "let z = (v(ifp) - v(ifn)) / 2", "wrdata gain_if.dat z")])
    corner.run("gain_if", corner.deck("IF node, LO off", body))
    data = corner.load("gain_if.dat")
    freqs = data["frequency"]
    return fit_parallel_rc(freqs, 1 / complex_column(data, "z") - np.array([y_buf(freq) for freq in freqs]))


def buffer(corner, dc):
    """The followers' low-frequency gain and pole into 1 pF, and their input capacitances, inputs held
    at the IF node's DC level."""
    body = "\n".join([
        SUPPLY, BIAS, BUFFER,
        f"Vifp ifp 0 dc {dc['ifp_dc']} ac 0.5", f"Vifn ifn 0 dc {dc['ifn_dc']} ac 0.5 180",
        control(f"ac {IF_SWEEP}", "let a = (v(outp) - v(outn)) / (v(ifp) - v(ifn))",
                "let y = (i(vifn) - i(vifp)) / (v(ifp) - v(ifn))", "wrdata gain_buf.dat a y")])
    corner.run("gain_buf", corner.deck("buffer alone", body))
    data = corner.load("gain_buf.dat")
    freqs = data["frequency"]
    a0, pole = fit_single_pole(freqs, np.abs(complex_column(data, "a")))
    c_wire, c_gs = fit_buffer_input(freqs, complex_column(data, "y"), buffer_response(a0, pole, freqs))
    return a0, pole, c_wire, c_gs


def dft(t, v, freq):
    return spice.measured(spice.measure.dft, t, v, freq, *WINDOW)


def switching(corner, c_f, y_buf):
    """LO-on transient, LO 3.990 GHz: an RF current at 4.000 GHz injected into the fold nodes, and
    test currents at IF_TONES into the IF nodes. Returns the pairs' input admittance and the direct
    share at 4 GHz, the IF node's R and C with the LO on, and the switches' commutation k_comm."""
    sa, sb = corner.inner("xcore", "xquad", "sa"), corner.inner("xcore", "xquad", "sb")
    tones = [differential(f"t{k}", "ifp", "ifn", I_TONE, freq) for k, freq in enumerate(IF_TONES)]
    body = "\n".join([
        SUPPLY, BIAS, CORE, CHOKES, BUFFER, RF_QUIET, LO_ON,
        differential("rf", "fp", "fn", I_INJECT, F_RF), *tones,
        ".tran 2p 300n 0 10p",
        f".save v(fp) v(fn) v({sa}) v({sb}) v(ifp) v(ifn)",
        control("run", "let vf = v(fp) - v(fn)", f"let vs = v({sa}) - v({sb})", "let vi = v(ifp) - v(ifn)",
                "wrdata gain_lo.dat vf vs vi")])
    corner.run("gain_lo", corner.deck("commutation, LO on", body))
    data = corner.load("gain_lo.dat")
    t = data["time"]
    vf, vs = dft(t, data["vf"], F_RF), dft(t, data["vs"], F_RF)
    i_cf = pair_current(vf - vs, c_f, F_RF)
    # a side's impedance: the differential voltage over the differential current, -2j I_TONE for a sine
    y_node = [-2j * I_TONE / dft(t, data["vi"], freq) - y_buf(freq) for freq in IF_TONES]
    r_l, c_if = fit_parallel_rc(IF_TONES, y_node)
    i_if = dft(t, data["vi"], F_IF) / if_impedance(r_l, c_if, F_IF, y_buf(F_IF))
    y_pair = i_cf / vs
    return y_pair, abs(i_cf) / (2 * I_INJECT), r_l, c_if, commutation(i_if, i_cf * switch_share(y_pair))


def measure(corner):
    """Runs the block benches at the corner and returns the model's parameters."""
    c_f = fold_capacitance(corner)
    y_tank, k_off, dc = fold_node(corner, c_f)
    gm = transconductor(corner, dc)
    a0, f_buf, c_wire, c_gs = buffer(corner, dc)

    def y_buf(freq):
        return buffer_admittance(c_wire, c_gs, buffer_response(a0, f_buf, freq), freq)

    r_if_off, c_if_off = if_node_lo_off(corner, y_buf)
    y_pair_on, k_direct, r_l, c_if, k_comm = switching(corner, c_f, y_buf)
    return Parameters(c_f, gm, y_tank, k_off, y_pair_on, k_direct, k_comm, r_l, c_if, r_if_off, c_if_off, a0, f_buf,
                      c_wire, c_gs)


def transistor_gain_db(corner):
    """The whole mixer's conversion gain at RF 4.000 GHz, LO 3.990 GHz, IF 10 MHz (as benches/mix.sp)."""
    drive = (spice.ROOT / "benches" / "drive.spice").resolve()
    body = "\n".join([
        f".param frf={F_RF} flo={F_LO} arf={RF_EMF} alo={LO_EMF}",
        f".include {drive}",
        SUPPLY,
        ".tran 2p 300n 0 10p",
        ".save v(outp) v(outn) v(rfp) v(rfn)",
        control("run", "wrdata gain_mix.dat v(outp) v(outn) v(rfp) v(rfn)")])
    corner.run("gain_mix", corner.deck("whole mixer, RF 4.000 GHz", body))
    return spice.measured(spice.measure.gain_db, corner.load("gain_mix.dat"), F_RF, F_IF, *WINDOW, "gain_mix.dat")


def figures(p):
    """The model's gain figures and factors at one corner, by name."""
    values = {
        "gain_4g_db": db(p.gain()),
        "bw_mhz": p.bw() / 1e6,
        "if_dev_264_db": db(p.gain()) - db(p.gain(F_RF, 264e6)),
    }
    for freq in BAND:
        values[f"gain_{freq / 1e6:.0f}_db"] = db(p.gain(freq))
    values.update({
        "gm_ms": p.gm[F_RF] * 1e3,
        "k_fold_db": db(p.k_fold(F_RF)),
        "k_sw": p.k_sw(F_RF),
        "k_comm": p.k_comm,
        "r_l_ohm": p.r_l,
        "c_if_ff": p.c_if * 1e15,
        "a_buf_db": db(p.a_buf(F_IF)),
        "f_buf_mhz": p.f_buf / 1e6,
        "f_if_mhz": 1 / (2 * math.pi * p.r_l * p.c_if) / 1e6,
        "c_buf_wire_ff": p.c_wire * 1e15,
        "c_buf_gs_ff": p.c_gs * 1e15,
        "r_if_off_ohm": p.r_if_off,
        "c_if_off_ff": p.c_if_off * 1e15,
        "c_f_ff": p.c_f * 1e15,
        "k_fold_direct_db": db(p.k_fold_direct),
        "k_fold_off_db": db(p.k_fold_off[F_RF]),
        "g_pair_on_ms": p.y_pair_on.real * 1e3,
        "c_pair_on_ff": p.y_pair_on.imag / (2 * math.pi * F_RF) * 1e15,
    })
    for freq in BAND:
        values[f"gm_{freq / 1e6:.0f}_ms"] = p.gm[freq] * 1e3
        values[f"k_fold_{freq / 1e6:.0f}_db"] = db(p.k_fold(freq))
        values[f"k_fold_off_{freq / 1e6:.0f}_db"] = db(p.k_fold_off[freq])
        values[f"k_sw_{freq / 1e6:.0f}"] = p.k_sw(freq)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return values


def emit(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        corner = spice.Corner()
        parameters = measure(corner)
        print(f"gain: the model's figures at corner {corner.name or '?'}, "
              f"{'extracted' if corner.extracted else 'schematic'} core")
        emit(figures(parameters))
    except ModelError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
