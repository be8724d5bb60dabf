"""Compression and IIP3 of jolmix: the transconductor's, the quad's and the followers' third-order
terms, each from a block bench at the corner, cascaded to the input."""
import cmath
import concurrent.futures
import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import ModelError  # noqa: E402

R_SOURCE = 100.0
F_GM = 200e6
F_LO = 3.95e9
F_TONES = (4.000e9, 4.010e9)
F_IF = (50e6, 60e6)
F_IM3 = (40e6, 70e6)
GM_LEVELS = (0.05, 0.1)
QUAD_LEVELS = (50e-6, 100e-6)
BUF_LEVELS = (0.1, 0.2)
SLOPE_TOLERANCE = 0.3


def dbm(v_emf):
    """Available power of the 100 ohm differential source, in dBm, for a peak differential EMF in V."""
    return 10 * math.log10(v_emf ** 2 / (8 * R_SOURCE) / 1e-3)


def emf(p_dbm):
    """Peak differential EMF in V of the 100 ohm source whose available power is p_dbm."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def intercept(ratio):
    """Two-tone intercept amplitude (peak, per tone, at the stage's input) of y = a1 x + a3 x^3,
    ratio = a3 / a1 in 1/unit^2: (3/4) |a3| A^3 = |a1| A."""
    if ratio == 0:
        raise ModelError("no third-order term: the intercept is unbounded")
    return math.sqrt(4 / (3 * abs(ratio)))


def compression(ratio, drop_db=1.0):
    """Single-tone input amplitude (peak) at which y = a1 x + a3 x^3 loses drop_db of gain:
    |1 + (3/4) ratio A^2| = 10^(-drop_db/20); ratio may be complex (phase against the fundamental)."""
    target = 10 ** (-drop_db / 20)
    roots = [z.real for z in np.roots([abs(0.75 * ratio) ** 2, 2 * (0.75 * ratio).real, 1 - target ** 2])
             if abs(z.imag) < 1e-12 * max(1.0, abs(z)) and z.real > 0]
    if not roots:
        raise ModelError(f"the cubic with a3/a1 = {ratio:.4g} does not compress by {drop_db} dB")
    return math.sqrt(min(roots))


def cascade(ratios, gains):
    """Third-order ratio a3/a1 of stages in series, referred to the first stage's input:
    r = r_1 + r_2 |G_1|^2 + r_3 |G_1 G_2|^2 + ..., each r_k = a3/a1 of stage k at its own input
    and G_k its small-signal gain; terms of equal sign add in phase."""
    if len(gains) != len(ratios) - 1:
        raise ValueError("one gain between each two stages")
    total, gain = 0, 1.0
    for k, ratio in enumerate(ratios):
        total += ratio * gain ** 2
        if k < len(gains):
            gain *= abs(gains[k])
    return total


def cubic_from_harmonics(amplitudes, firsts, thirds):
    """g1 and g3 of i = g1 v + g3 v^3 from a sine of each peak amplitude and the response's
    fundamental and third harmonic phasors; the sign of g3 is the third harmonic's real part
    against the fundamental's phase cubed (g1 > 0). Returns (g1, g3) averaged over the levels."""
    if len(amplitudes) < 2:
        raise ModelError("two drive levels or more are needed")
    g1s, g3s = [], []
    for a, first, third in zip(amplitudes, firsts, thirds):
        unit = first / abs(first)
        g3 = 4 * (third * unit.conjugate() ** 3).real / a ** 3
        g1s.append((abs(first) - 0.75 * g3 * a ** 3) / a)
        g3s.append(g3)
    check_slope(amplitudes, [abs(t) for t in thirds], "third harmonic")
    return float(np.mean(g1s)), float(np.mean(g3s))


def cubic_from_tones(amplitudes, tones, products):
    """a1 and a3/a1 (complex: its phase against the fundamentals) of a stage driven by two equal
    tones of each peak amplitude: tones the output's two fundamental phasors, products its two IM3
    phasors (2 f1 - f2, 2 f2 - f1). IM3 = (3/4) a3 A^3 at 2 f1 - f2 with phase 2 phi1 - phi2;
    the larger product is kept, as the transistor bench does. Returns (a1, ratio), averaged."""
    if len(amplitudes) < 2:
        raise ModelError("two drive levels or more are needed")
    a1s, ratios = [], []
    for a, (t1, t2), (low, high) in zip(amplitudes, tones, products):
        u1, u2 = t1 / abs(t1), t2 / abs(t2)
        low = low * (u1.conjugate() ** 2 * u2)
        high = high * (u2.conjugate() ** 2 * u1)
        a3 = 4 / 3 * (low if abs(low) >= abs(high) else high) / a ** 3
        a1 = ((abs(t1) + abs(t2)) / 2 - 2.25 * a3.real * a ** 3) / a
        a1s.append(a1)
        ratios.append(a3 / a1)
    check_slope(amplitudes, [max(abs(p) for p in pair) for pair in products], "IM3")
    return float(np.mean(a1s)), complex(np.mean(ratios))


def check_slope(amplitudes, responses, what):
    """A third-order product must grow 3 dB per dB of drive between the lowest and highest level."""
    step = 20 * math.log10(amplitudes[-1] / amplitudes[0])
    if step < 5:
        raise ModelError(f"drive levels {amplitudes[0]:g} and {amplitudes[-1]:g} are less than 5 dB apart")
    if min(responses) <= 0:
        raise ModelError(f"no {what} at a drive level")
    slope = 20 * math.log10(responses[-1] / responses[0]) / step
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise ModelError(f"{what} grows {slope:.2f} dB/dB, not 3: not a third-order term")


def starvation(i_pair, g1):
    """Peak differential input (V) at which a pair's RF current gm v / 2 reaches I_pair: 2 I_pair / gm."""
    return 2 * i_pair / g1


@dataclasses.dataclass
class Parameters:
    g1: float          # transconductor, differential short-circuit current over pin voltage (S)
    r_gm: complex      # its g3 / g1 (1/V^2)
    k1: float          # quad with its loads, IF differential voltage over injected RF current (ohm)
    r_quad: complex    # its a3 / a1 (1/A^2)
    b1: float          # followers, output over input at the IF
    r_buf: complex     # their a3 / a1 (1/V^2)
    h_in: complex      # differential pin voltage over EMF at 4 GHz
    r_load: float      # one IF load resistor (ohm)
    v_if: float        # IF common mode, LO on (V)
    ratio_quad_buf: complex  # quad with followers in one run, a3 / a1 referred to the injected current

    @property
    def i_pair(self):
        """I_pair (A): each load carries one pair's current on average, LO on."""
        return self.v_if / self.r_load


def figures(p):
    """The model's figures from the block parameters: intercepts and compression in dBm."""
    total = cascade([p.r_gm, p.r_quad, p.r_buf], [p.g1, p.k1])

    def to_dbm(amplitude):
        return dbm(amplitude / abs(p.h_in))

    return {
        "iip3_dbm": to_dbm(intercept(total)),
        "p1db_dbm": to_dbm(compression(total)),
        "iip3_gm_dbm": to_dbm(intercept(p.r_gm)),
        "iip3_quad_dbm": to_dbm(intercept(p.r_quad) / p.g1),
        "iip3_buf_dbm": to_dbm(intercept(p.r_buf) / (p.g1 * p.k1)),
        "iip3_quad_buf_dbm": to_dbm(intercept(cascade([p.r_gm, p.ratio_quad_buf], [p.g1]))),
        "term_gm": p.r_gm.real,
        "term_quad": (p.r_quad * p.g1 ** 2).real,
        "term_buf": (p.r_buf * (p.g1 * p.k1) ** 2).real,
        "phase_total_deg": math.degrees(cmath.phase(total)),
        "gain_db": 20 * math.log10(p.g1 * p.k1 * p.b1),
        "g1_ms": p.g1 * 1e3,
        "i_pair_ma": p.i_pair * 1e3,
        "v_starve_mv": starvation(p.i_pair, p.g1) * 1e3,
        "p_starve_dbm": to_dbm(starvation(p.i_pair, p.g1)),
        "quad_ip3_over_starve": intercept(p.r_quad) / p.g1 / starvation(p.i_pair, p.g1),
        "pin_over_emf_db": 20 * math.log10(abs(p.h_in)),
    }


def core_block(corner, rf="rfp rfn", lo="lop lon", fold="fp fn"):
    """The mixer's blocks at the top of a bench, as ip/jolmix_ip.spice wires them."""
    return "\n".join([spice.BIAS, spice.core(rf, lo, fold), spice.BUFFER, spice.SUPPLY])


CONTROL = spice.CONTROL + "\n"


def two_levels(stem, parameter, high, vectors, after_low=""):
    """Control lines that run the deck at its first level, then at high, into STEM_low.dat and STEM_high.dat."""
    return f"""{CONTROL}run
{after_low}wrdata {stem}_low.dat {vectors}
alterparam {parameter}={high}
reset
run
wrdata {stem}_high.dat {vectors}
.endc"""


def input_deck(corner):
    """AC at 4 GHz: differential pin voltage over the 50 ohm sources' EMF, LO sources at zero."""
    body = f"""Vrfp rsp 0 dc 0 ac 1
Rrfp rsp rfp 50
Vrfn rsn 0 dc 0 ac 1 180
Rrfn rsn rfn 50
Rlop lop 0 50
Rlon lon 0 50
{spice.CHOKES}
{core_block(corner)}
{CONTROL}ac lin 1 {F_TONES[0]} {F_TONES[0]}
let h = (v(rfp) - v(rfn)) / 2
let h_re = real(h)
let h_im = imag(h)
echo "h_re = $&h_re"
echo "h_im = $&h_im"
.endc"""
    return corner.deck("jolmix linearity: input transfer at 4 GHz", body)


def load_deck(corner):
    """Supply off, 1 uA into each IF node: the load resistors alone at the corner's temperature."""
    body = f"""Rrfp rfp 0 50
Rrfn rfn 0 50
Rlop lop 0 50
Rlon lon 0 50
{spice.CHOKES}
{core_block(corner).replace("Vsup vdd 0 {vdd}", "Vsup vdd 0 0")}
Iifp 0 ifp dc 1u
Iifn 0 ifn dc 1u
{CONTROL}op
let r_load = (v(ifp) + v(ifn)) / 2 / 1u
echo "r_load = $&r_load"
.endc"""
    return corner.deck("jolmix linearity: IF load resistance", body)


def gm_deck(corner):
    """Transconductor: a differential sine on the pins, fold nodes held at their DC level by
    10 uF through ammeters; the differential drain current at two levels."""
    body = f""".param arf={GM_LEVELS[0]}
Vrfp rfp 0 dc 0 sin(0 {{arf / 2}} {F_GM} 0 0 0)
Vrfn rfn 0 dc 0 sin(0 {{arf / 2}} {F_GM} 0 0 180)
Rlop lop 0 50
Rlon lon 0 50
{spice.CHOKES}
Vip fp hp dc 0
Chp hp 0 10u
Vin fn hn dc 0
Chn hn 0 10u
{core_block(corner)}
.options reltol=1e-5
.tran 5p 250n 0 10p
.save v(rfp) v(rfn) i(vip) i(vin)
{two_levels("gm", "arf", GM_LEVELS[1], "v(rfp) v(rfn) i(vip) i(vin)")}"""
    return corner.deck("jolmix linearity: transconductor's third-order term", body)


AFTER_LOW = """meas tran v_if_low avg v(ifp) from=200n to=300n
echo "v_if = $&v_if_low"
"""


def quad_deck(corner):
    """Quad, LO on: two RF current tones injected into the fold nodes (the transconductor's
    place), chokes in place, RF pins on 50 ohm at zero; IF and outputs at two levels."""
    f1, f2 = F_TONES
    body = f""".param iamp={QUAD_LEVELS[0]}
Rrfp rfp 0 50
Rrfn rfn 0 50
Vlop lsp 0 dc 0 sin(0 0.15 {F_LO} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 0.15 {F_LO} 0 0 180)
Rlon lsn lon 50
{spice.CHOKES}
Ip1 fp 0 dc 0 sin(0 {{iamp / 2}} {f1} 0 0 0)
Ip2 fp 0 dc 0 sin(0 {{iamp / 2}} {f2} 0 0 0)
In1 fn 0 dc 0 sin(0 {{iamp / 2}} {f1} 0 0 180)
In2 fn 0 dc 0 sin(0 {{iamp / 2}} {f2} 0 0 180)
{core_block(corner)}
.tran 2p 300n 0 10p
.save v(ifp) v(ifn) v(outp) v(outn)
{two_levels("quad", "iamp", QUAD_LEVELS[1], "v(ifp) v(ifn) v(outp) v(outn)", AFTER_LOW)}"""
    return corner.deck("jolmix linearity: quad's third-order term, LO on", body)


def buffer_deck(corner):
    """Followers alone with their 1 pF loads and the bias: two IF tones on the inputs about vref."""
    body = f""".param aif={BUF_LEVELS[0]}
{spice.BIAS}
Eref mid 0 vref 0 1
Vp1 ifp xp dc 0 sin(0 {{aif / 2}} {F_IF[0]} 0 0 0)
Vp2 xp mid dc 0 sin(0 {{aif / 2}} {F_IF[1]} 0 0 0)
Vn1 ifn xn dc 0 sin(0 {{aif / 2}} {F_IF[0]} 0 0 180)
Vn2 xn mid dc 0 sin(0 {{aif / 2}} {F_IF[1]} 0 0 180)
{spice.BUFFER}
{spice.SUPPLY}
.options reltol=1e-5
.tran 10p 200n 0 20p
.save v(ifp) v(ifn) v(outp) v(outn)
{two_levels("buf", "aif", BUF_LEVELS[1], "v(ifp) v(ifn) v(outp) v(outn)")}"""
    return corner.deck("jolmix linearity: followers' third-order term", body)


def phasor(columns, name_p, name_n, freq, window, path):
    t = columns[next(iter(columns))]
    column = spice.measure.column
    wave = spice.measured(column, columns, name_p, path) - spice.measured(column, columns, name_n, path)
    try:
        return spice.measure.dft(t, wave, freq, *window)
    except spice.measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def two_tone(corner, files, levels, outputs, window):
    """a1 and a3/a1 of a differential output from two wrdata files, one a drive level."""
    tones, products = [], []
    for name in files:
        data = corner.load(name)
        tones.append([phasor(data, *outputs, f, window, name) for f in F_IF])
        products.append([phasor(data, *outputs, f, window, name) for f in F_IM3])
    return cubic_from_tones(levels, tones, products)


def measure(corner):
    """Runs the block benches at the corner and returns the model's parameters."""
    values = corner.run("lin_input", input_deck(corner), wanted=["h_re", "h_im"])
    h_in = complex(values["h_re"], values["h_im"])
    r_load = corner.run("lin_load", load_deck(corner), wanted=["r_load"])["r_load"]

    # the three transients are independent decks of one thread each: run them side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        running = [pool.submit(corner.run, "lin_gm", gm_deck(corner)),
                   pool.submit(corner.run, "lin_quad", quad_deck(corner), ["v_if"]),
                   pool.submit(corner.run, "lin_buf", buffer_deck(corner))]
        _, values, _ = [future.result() for future in running]

    firsts, thirds, amplitudes = [], [], []
    for name in ("gm_low.dat", "gm_high.dat"):
        data = corner.load(name)
        pin = phasor(data, "v(rfp)", "v(rfn)", F_GM, (150e-9, 250e-9), name)
        firsts.append(phasor(data, "i(vip)", "i(vin)", F_GM, (150e-9, 250e-9), name))
        thirds.append(phasor(data, "i(vip)", "i(vin)", 3 * F_GM, (150e-9, 250e-9), name))
        amplitudes.append(abs(pin))
    g1, g3 = cubic_from_harmonics(amplitudes, firsts, thirds)

    files = ("quad_low.dat", "quad_high.dat")
    k1, r_quad = two_tone(corner, files, QUAD_LEVELS, ("v(ifp)", "v(ifn)"), (200e-9, 300e-9))
    _, r_quad_buf = two_tone(corner, files, QUAD_LEVELS, ("v(outp)", "v(outn)"), (200e-9, 300e-9))

    b1, r_buf = two_tone(corner, ("buf_low.dat", "buf_high.dat"), BUF_LEVELS, ("v(outp)", "v(outn)"),
                         (100e-9, 200e-9))
    return Parameters(g1=g1, r_gm=complex(g3 / g1), k1=k1, r_quad=r_quad, b1=b1, r_buf=r_buf, h_in=h_in,
                      r_load=r_load, v_if=values["v_if"], ratio_quad_buf=r_quad_buf)


def main():
    try:
        corner = spice.Corner()
        result = figures(measure(corner))
    except ModelError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"linearity: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
