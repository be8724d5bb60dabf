import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import gain  # noqa: E402
import corners  # noqa: E402
import spice  # noqa: E402


def tank(inductance, capacitance, freq):
    """A lossless fold node: an ideal choke in parallel with a capacitor."""
    w = 2 * math.pi * freq
    return 1 / (1j * w * inductance) + 1j * w * capacitance


def test_lossless_tank_sends_all_current_to_the_branch_at_resonance():
    f0 = 1 / (2 * math.pi * math.sqrt(10e-9 * 160e-15))
    branch = gain.branch_admittance(1e-12, 1e9, f0)
    assert gain.fold_share(tank(10e-9, 160e-15, f0), branch) == pytest.approx(1, rel=1e-6)


def test_lossless_tank_share_off_resonance_by_hand():
    # at sqrt(2) f0 the tank is +j w C_t / 2; a branch of C_b = C_t takes 1 / (1/2 + 1) = 2/3
    f0 = 1 / (2 * math.pi * math.sqrt(10e-9 * 160e-15))
    f = math.sqrt(2) * f0
    branch = gain.branch_admittance(160e-15, 1e9, f)
    assert gain.fold_share(tank(10e-9, 160e-15, f), branch) == pytest.approx(2 / 3, rel=1e-6)
    # at f0 / sqrt(2) the tank is -j w C_t: a branch of C_t resonates with it, one of C_t / 2 takes 1
    f = f0 / math.sqrt(2)
    branch = gain.branch_admittance(80e-15, 1e9, f)
    assert gain.fold_share(tank(10e-9, 160e-15, f), branch) == pytest.approx(1, rel=1e-6)


def test_branch_with_a_resistive_pair():
    # C_f in series with a conductance equal to w C_f: |y| = w C_f / sqrt(2)
    w = 2 * math.pi * 4e9
    y = gain.branch_admittance(1e-12, w * 1e-12, 4e9)
    assert abs(y) == pytest.approx(w * 1e-12 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(y)) == pytest.approx(45, abs=1e-9)


def test_pair_current_leads_the_voltage_by_90_degrees():
    i = gain.pair_current(1e-3, 2e-12, 4e9)
    assert i == pytest.approx(2j * math.pi * 4e9 * 2e-12 * 1e-3)
    assert gain.capacitance(i, 1e-3, 4e9) == pytest.approx(2e-12)


def square_wave_mix(t, f_rf, f_lo, amplitude=10e-6, bias=270e-6, sign=-1):
    """Ideal double-balanced commutation: pair A carries I + i, pair B I + sign * i."""
    s = np.where(np.cos(2 * math.pi * f_lo * t) >= 0, 1.0, -1.0)
    rf = amplitude * np.cos(2 * math.pi * f_rf * t)
    i_a, i_b = bias + rf, bias + sign * rf
    i_ifp = i_a * (1 + s) / 2 + i_b * (1 - s) / 2
    i_ifn = i_a * (1 - s) / 2 + i_b * (1 + s) / 2
    return i_ifp - i_ifn, i_a - i_b


def test_ideal_switch_commutation_is_two_over_pi():
    t = np.arange(200e-9, 300e-9 + 1e-16, 0.1e-12)
    i_if, i_rf = square_wave_mix(t, 4.0e9, 3.99e9)
    k = gain.commutation(gain.dft(t, i_if, 10e6), gain.dft(t, i_rf, 4.0e9))
    assert k == pytest.approx(2 / math.pi, rel=2e-3)


def test_common_mode_rf_gives_no_if():
    t = np.arange(200e-9, 300e-9 + 1e-16, 0.1e-12)
    i_if, _ = square_wave_mix(t, 4.0e9, 3.99e9, sign=+1)
    assert abs(gain.dft(t, i_if, 10e6)) < 1e-3 * 10e-6


def test_switch_share():
    assert gain.switch_share(1e-3 + 1e-3j) == pytest.approx(1 / math.sqrt(2))
    assert gain.switch_share(3e-3 + 0j) == pytest.approx(1)


def test_if_node_is_three_db_down_at_its_pole():
    r, c = 1790, 100e-15
    pole = 1 / (2 * math.pi * r * c)
    assert gain.db(gain.if_impedance(r, c, pole) / r) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert abs(gain.if_impedance(r, c, 1.0)) == pytest.approx(r, rel=1e-9)


def test_buffer_response_at_its_pole():
    assert gain.db(gain.buffer_response(0.9, 600e6, 600e6) / 0.9) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_bandwidth_of_one_and_of_two_poles():
    r, c = 1000, 100e-15
    pole = 1 / (2 * math.pi * r * c)
    one = lambda freq: gain.if_impedance(r, c, freq)  # noqa: E731
    assert gain.bandwidth(one, f_ref=1.0) == pytest.approx(pole, rel=1e-6)
    # two equal poles: (1 + x^2)^2 = 2 at x = sqrt(sqrt(2) - 1)
    two = lambda freq: gain.if_impedance(r, c, freq) * gain.buffer_response(0.9, pole, freq)  # noqa: E731
    assert gain.bandwidth(two, f_ref=1.0) == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=1e-6)


def test_bandwidth_needs_a_fall():
    with pytest.raises(spice.ModelError):
        gain.bandwidth(lambda freq: 1.0)


def test_follower_input_conductance_is_negative():
    # a follower with a lagging response: C_gs (1 - A) has a negative real part
    y = gain.buffer_admittance(10e-15, 200e-15, gain.buffer_response(0.93, 600e6, 300e6), 300e6)
    assert y.real < 0
    w = 2 * math.pi * 300e6
    a = 0.93 / (1 + 0.5j)
    assert y == pytest.approx(1j * w * (10e-15 + 200e-15 * (1 - a)))
    # the node with the follower on it: R_L, C_IF and y in parallel
    z = gain.if_impedance(1300, 180e-15, 300e6, y)
    assert 1 / z == pytest.approx(1 / 1300 + 1j * w * 180e-15 + y)


def test_product_units():
    # 6 mS * 1790 ohm is a voltage ratio; with the ideal commutation it is the budget's (2/pi) gm R_L
    g = gain.conversion_gain(6e-3, 1.0, 2 / math.pi, 1790.0, 1.0)
    assert g == pytest.approx(2 / math.pi * 6e-3 * 1790)
    assert gain.db(g) == pytest.approx(16.70, abs=0.005)
    assert gain.conversion_gain(6e-3, 0.5, 2 / math.pi, 1790.0 + 0j, 0.9 - 0.1j) == pytest.approx(
        g * 0.5 * abs(0.9 - 0.1j))


def test_transconductance_of_a_differential_pair():
    # each side carries gm v_d / 2 in opposite directions: the difference over v_d is gm
    v_d = 1.0 + 0.5j
    assert gain.transconductance(6e-3 * v_d / 2 - (-6e-3 * v_d / 2), v_d) == pytest.approx(6e-3)


def test_fits_recover_known_values():
    freq = np.array([40e6, 100e6, 200e6, 300e6, 400e6, 500e6])
    r, c = gain.fit_parallel_rc(freq, 1 / gain.if_impedance(1300, 120e-15, freq))
    assert r == pytest.approx(1300, rel=1e-9) and c == pytest.approx(120e-15, rel=1e-9)
    freq = np.logspace(6, 9, 61)
    a0, pole = gain.fit_single_pole(freq, np.abs(gain.buffer_response(0.93, 600e6, freq)))
    assert a0 == pytest.approx(0.93 / abs(1 + 1j * 1e6 / 600e6), rel=1e-9)
    assert pole == pytest.approx(600e6, rel=1e-3)
    a = gain.buffer_response(0.93, 600e6, freq)
    c_wire, c_gs = gain.fit_buffer_input(freq, gain.buffer_admittance(15e-15, 230e-15, a, freq), a)
    assert c_wire == pytest.approx(15e-15, rel=1e-6) and c_gs == pytest.approx(230e-15, rel=1e-6)


def test_fits_refuse_a_rising_response():
    freq = np.array([40e6, 100e6, 200e6])
    with pytest.raises(spice.ModelError):
        gain.fit_parallel_rc(freq, [1e-3 - 1e-4j, 1e-3 - 2e-4j, 1e-3 - 4e-4j])
    with pytest.raises(spice.ModelError):
        gain.fit_single_pole(freq, [0.9, 0.95, 1.0])


def test_a_missing_sweep_point_raises():
    with pytest.raises(spice.ModelError):
        gain.at(np.array([3.1e9, 3.2e9]), np.array([1.0, 2.0]), 4.0e9)


@pytest.fixture
def corner(tmp_path):
    return corners.corner(tmp_path)


def fake_ngspice(monkeypatch, log, files=None):
    """Replaces ngspice: writes files into the run folder and returns log."""
    def run(command, cwd, **_):
        for name, text in (files or {}).items():
            (pathlib.Path(cwd) / name).write_text(text)
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_a_log_without_the_value_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, "Note: Simulation executed from .control section\n")
    with pytest.raises(spice.ModelError, match="c_f"):
        gain.fold_capacitance(corner)


def test_a_log_with_a_value_reads_it(corner, monkeypatch):
    fake_ngspice(monkeypatch, "c_f = 2.07e-12\n")
    assert gain.fold_capacitance(corner) == pytest.approx(2.07e-12)


def test_the_fold_cap_bench_draws_the_quads_units(corner, monkeypatch):
    decks = []
    def run(command, cwd, **_):
        decks.append("".join(path.read_text() for path in pathlib.Path(cwd).glob("*.sp")))
        return subprocess.CompletedProcess(command, 0, stdout="c_f = 1.2e-12\n", stderr="")
    monkeypatch.setattr(spice.subprocess, "run", run)
    gain.fold_capacitance(corner)
    sizes = {(p["w"], p["l"]) for name, (_, _, p) in
             gain.offset.instances(spice.ROOT / "ip" / "jolmix_quad.spice", "jolmix_quad").items()
             if name.startswith("xcfa")}
    assert len(gain.fold_units()) == 2
    for w, l in sizes:
        assert f"W={w:g} L={l:g}" in decks[0]


def test_a_value_that_is_not_a_number_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, "c_f = nan?\n")
    with pytest.raises(spice.ModelError):
        gain.fold_capacitance(corner)


def test_a_garbled_wrdata_file_raises(corner, monkeypatch):
    log = "fp_dc = 1.77\nfn_dc = 1.77\nifp_dc = 0.49\nifn_dc = 0.49\n"
    garbled = ("frequency vf vf vs vs\n"
               "3.1e9 1 0 0.5 0\n"
               "3.2e9 1 0 0.5\n"
               "3.3e9 1 0 0.5 0\n")
    fake_ngspice(monkeypatch, log, {"gain_fold.dat": garbled})
    with pytest.raises(spice.ModelError, match="columns"):
        gain.fold_node(corner, 2e-12)


def test_a_wrdata_file_with_a_bad_number_raises(corner, monkeypatch):
    bad = "frequency z z\n1e6 1000 0\n2e6 nan? 0\n3e6 1000 0\n"
    fake_ngspice(monkeypatch, "", {"gain_if.dat": bad})
    with pytest.raises(spice.ModelError, match="not a number"):
        gain.if_node_lo_off(corner, lambda freq: 0)


def test_a_failed_run_raises(corner, monkeypatch):
    fake_ngspice(monkeypatch, "Error: no such vector c_f\n")
    with pytest.raises(spice.ModelError, match="failed"):
        gain.fold_capacitance(corner)
