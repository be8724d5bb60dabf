import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402
import corners  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square_law_pair(v, k, tail):
    """Differential drain current of an ideal square-law pair, I = (k/2) Vov^2 a device."""
    v = np.asarray(v, dtype=float)
    return k / 2 * v * np.sqrt(4 * tail / k - v ** 2)


def test_available_power_of_the_source():
    assert linearity.dbm(0.2828) == pytest.approx(-10.0, abs=0.01)
    assert linearity.dbm(2 * 7.953e-3) == pytest.approx(-35.0, abs=0.01)  # twotone.sp's -35 dBm a tone
    assert linearity.emf(-30.0) == pytest.approx(2 * 14.142e-3, rel=1e-3)
    assert linearity.dbm(linearity.emf(-6.8)) == pytest.approx(-6.8, abs=1e-9)


def test_square_law_pair_intercept_from_its_taylor_terms():
    k, tail = 20e-3, 2e-3
    overdrive = math.sqrt(tail / k)
    g1 = math.sqrt(k * tail)
    g3 = -g1 * k / (8 * tail)
    assert g1 * 0.01 - square_law_pair(0.01, k, tail) == pytest.approx(-g3 * 1e-6, rel=1e-3)
    closed = 4 * math.sqrt(2 / 3) * overdrive
    assert linearity.intercept(linearity.cascade([g3 / g1], [])) == pytest.approx(closed, rel=1e-9)


def test_square_law_pair_from_its_sine_response():
    k, tail = 20e-3, 2e-3
    g1 = math.sqrt(k * tail)
    t = np.linspace(0, 1e-6, 20001)
    firsts, thirds, levels = [], [], (0.01, 0.02)
    for a in levels:
        i = square_law_pair(a * np.sin(2 * math.pi * 5e6 * t + 0.4), k, tail)
        firsts.append(spice.measure.dft(t, i, 5e6, 0, 1e-6))
        thirds.append(spice.measure.dft(t, i, 15e6, 0, 1e-6))
    fitted_g1, fitted_g3 = linearity.cubic_from_harmonics(levels, firsts, thirds)
    assert fitted_g1 == pytest.approx(g1, rel=1e-3)
    assert fitted_g3 == pytest.approx(-g1 * k / (8 * tail), rel=0.02)


def test_an_expansive_cubic_keeps_its_sign():
    t = np.linspace(0, 1e-6, 20001)
    firsts, thirds = [], []
    for a in (0.1, 0.2):
        v = a * np.cos(2 * math.pi * 5e6 * (t - 7e-9))
        i = 3e-3 * v + 0.4e-3 * v ** 3
        firsts.append(spice.measure.dft(t, i, 5e6, 0, 1e-6))
        thirds.append(spice.measure.dft(t, i, 15e6, 0, 1e-6))
    g1, g3 = linearity.cubic_from_harmonics((0.1, 0.2), firsts, thirds)
    assert g1 == pytest.approx(3e-3, rel=1e-4)
    assert g3 == pytest.approx(0.4e-3, rel=1e-3)


def test_two_tones_through_a_delayed_cubic():
    t = np.linspace(0, 200e-9, 40001)
    tones, products, levels = [], [], (0.05, 0.1)
    for a in levels:
        x = a * np.sin(2 * math.pi * 50e6 * t + 0.3) + a * np.sin(2 * math.pi * 60e6 * t - 1.1)
        y = -2.0 * x + 0.8 * x ** 3
        y = np.interp(t - 1.3e-9, t, y)
        tones.append([spice.measure.dft(t, y, f, 100e-9, 200e-9) for f in (50e6, 60e6)])
        products.append([spice.measure.dft(t, y, f, 100e-9, 200e-9) for f in (40e6, 70e6)])
    a1, ratio = linearity.cubic_from_tones(levels, tones, products)
    assert a1 == pytest.approx(2.0, rel=1e-3)
    assert ratio.real == pytest.approx(-0.4, rel=0.01)  # 0.8 / -2.0: compressive, whatever the output's sign
    assert abs(ratio.imag) < 0.01


def test_cascade_of_two_cubics_in_both_orders():
    first, second = (2.0, -0.5), (3.0, -0.1)

    def composed(outer, inner):
        poly = np.polynomial.Polynomial
        y = poly([0, inner[0], 0, inner[1]])
        z = outer[0] * y + outer[1] * y ** 3
        return z.coef[3] / z.coef[1]

    forward = linearity.cascade([first[1] / first[0], second[1] / second[0]], [first[0]])
    backward = linearity.cascade([second[1] / second[0], first[1] / first[0]], [second[0]])
    assert forward == pytest.approx(-2.3 / 6, rel=1e-12)
    assert backward == pytest.approx(-13.7 / 6, rel=1e-12)
    assert forward == pytest.approx(composed(second, first), rel=1e-12)
    assert backward == pytest.approx(composed(first, second), rel=1e-12)


def test_cascade_terms_of_opposite_sign_cancel():
    assert linearity.cascade([-0.25, 0.0625], [2.0]) == pytest.approx(0.0, abs=1e-15)
    assert linearity.cascade([-0.25, 0.25], [1.0]) == 0


def test_cascade_needs_a_gain_between_stages():
    with pytest.raises(ValueError):
        linearity.cascade([-1.0, -1.0], [])


def test_compression_is_the_intercept_less_9_64_db():
    for ratio in (-0.3, -7.0):
        gap = 20 * math.log10(linearity.intercept(ratio) / linearity.compression(ratio))
        assert gap == pytest.approx(9.636, abs=0.002)


def test_an_expansive_cubic_has_no_compression_point():
    with pytest.raises(spice.ModelError):
        linearity.compression(0.5)
    with pytest.raises(spice.ModelError):
        linearity.intercept(0)


def test_starvation_input():
    assert linearity.starvation(0.3e-3, 6e-3) == pytest.approx(0.1)


def test_a_slope_that_is_not_third_order_raises():
    with pytest.raises(spice.ModelError, match="not 3"):
        linearity.check_slope((0.05, 0.1), (1e-6, 4e-6), "IM3")
    with pytest.raises(spice.ModelError, match="5 dB"):
        linearity.check_slope((0.05, 0.06), (1e-6, 1.7e-6), "IM3")


def test_figures_of_known_parameters():
    p = linearity.Parameters(g1=6e-3, r_gm=-1.0 + 0j, k1=1000.0, r_quad=-2e5 + 0j, b1=0.9, r_buf=-0.05 + 0j,
                             h_in=1.0 + 0j, r_load=1800.0, v_if=0.45, ratio_quad_buf=-2e5 + 0j)
    result = linearity.figures(p)
    total = -1.0 - 2e5 * 36e-6 - 0.05 * 36.0
    assert result["iip3_dbm"] == pytest.approx(linearity.dbm(math.sqrt(4 / (3 * -total))), abs=1e-9)
    assert result["term_quad"] == pytest.approx(-7.2)
    assert result["iip3_quad_dbm"] == pytest.approx(linearity.dbm(math.sqrt(4 / (3 * 2e5)) / 6e-3), abs=1e-9)
    assert result["i_pair_ma"] == pytest.approx(0.25)
    assert result["v_starve_mv"] == pytest.approx(2 * 0.25e-3 / 6e-3 * 1e3)
    assert result["p_starve_dbm"] == pytest.approx(linearity.dbm(2 * 0.25e-3 / 6e-3), abs=1e-9)
    assert result["p1db_dbm"] == pytest.approx(result["iip3_dbm"] - 9.636, abs=0.002)


@pytest.fixture
def corner(tmp_path):
    return corners.corner(tmp_path / "run")


def fake_ngspice(monkeypatch, logs):
    """ngspice replaced: each deck's log is logs[name of the deck]."""
    def run(command, cwd, **kwargs):
        name = pathlib.Path(command[-1]).stem
        return subprocess.CompletedProcess(command, 0, logs.get(name, ""), "")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_a_log_without_the_value_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, {"lin_input": "h_re = 0.99\n"})
    with pytest.raises(spice.ModelError, match="h_im"):
        linearity.measure(corner)


def test_a_log_with_a_word_for_a_number_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, {"lin_input": "h_re = 0.99\nh_im = nan?\n"})
    with pytest.raises(spice.ModelError, match="not a number"):
        linearity.measure(corner)


def test_a_failed_run_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, {"lin_input": "Error: no such vector h\nh_re = 0.99\nh_im = 0\n"})
    with pytest.raises(spice.ModelError, match="ngspice failed"):
        linearity.measure(corner)


def test_a_garbled_wrdata_file_raises(corner, monkeypatch):
    # the three transients run before any of their files is read: lin_quad's value is given
    fake_ngspice(monkeypatch, {"lin_input": "h_re = 0.99\nh_im = 0\n", "lin_load": "r_load = 1790\n",
                               "lin_quad": "v_if = 0.1\n"})
    for name in ("gm_low.dat", "gm_high.dat"):
        shutil.copy(CASES / "garbled.dat", corner.folder / name)
    with pytest.raises(spice.ModelError, match="not a number"):
        linearity.measure(corner)


def test_a_missing_wrdata_file_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, {"lin_input": "h_re = 0.99\nh_im = 0\n", "lin_load": "r_load = 1790\n"})
    with pytest.raises(spice.ModelError):
        linearity.measure(corner)


def test_main_without_a_corner_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert linearity.main() == 1
    captured = capsys.readouterr()
    assert "iip3_dbm" not in captured.out
    assert "signoff" in captured.err
