import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_wave(path, t, **columns):
    names = ["time", *columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k, time in enumerate(t):
            handle.write(" ".join(f"{value:.12e}" for value in [time, *(columns[name][k] for name in columns)]) + "\n")


def mixer_wave(t, a_rf=5e-3, f_rf=4e9, a_if=10e-3, f_if=10e6, phase=0.3):
    """Differential RF of a_rf at the pins and an IF of a_if at the outputs, on common-mode offsets."""
    rf = a_rf / 2 * np.sin(2 * math.pi * f_rf * t)
    out = a_if / 2 * np.sin(2 * math.pi * f_if * t + phase) + 0.2e-3 * np.sin(2 * math.pi * 2 * f_rf * t)
    return {"v(outp)": 1.2 + out, "v(outn)": 1.2 - out, "v(rfp)": 1.35 + rf, "v(rfn)": 1.35 - rf}


def test_gain_of_a_known_signal(tmp_path):
    t = np.linspace(0, 300e-9, 60001)
    write_wave(tmp_path / "w.dat", t, **mixer_wave(t))
    gain = measure.gain_db(measure.load(tmp_path / "w.dat"), 4e9, 10e6, 200e-9, 300e-9)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)  # 10 mV over 5 mV; a factor 2 is 6 dB off


def test_gain_on_an_uneven_time_grid(tmp_path):
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(2e-12, 10e-12, 60000))
    t = np.append(t[t < 300e-9], 300e-9)
    write_wave(tmp_path / "w.dat", t, **mixer_wave(t, a_if=2.5e-3))
    gain = measure.gain_db(measure.load(tmp_path / "w.dat"), 4e9, 10e6, 200e-9, 300e-9)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=0.02)


def test_gain_is_the_same_for_an_inverted_output(tmp_path):
    t = np.linspace(0, 300e-9, 60001)
    wave = mixer_wave(t)
    wave["v(outp)"], wave["v(outn)"] = wave["v(outn)"], wave["v(outp)"]
    write_wave(tmp_path / "w.dat", t, **wave)
    assert measure.gain_db(measure.load(tmp_path / "w.dat"), 4e9, 10e6, 200e-9, 300e-9) == pytest.approx(6.02, abs=0.01)


def test_dft_refuses_reversed_window_and_part_periods():
    t = np.linspace(0, 300e-9, 60001)
    v = np.sin(2 * math.pi * 10e6 * t)
    assert abs(measure.dft(t, v, 10e6, 200e-9, 300e-9)) == pytest.approx(1, abs=1e-4)
    with pytest.raises(measure.MeasureError, match="reversed"):
        measure.dft(t, v, 10e6, 300e-9, 200e-9)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.dft(t, v, 10e6, 200e-9, 250e-9)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.dft(t, v, 10e6, 250e-9, 350e-9)


def test_spread_in_both_orders():
    assert measure.spread_db([9.0, 7.5, 8.2]) == pytest.approx(1.5)
    assert measure.spread_db([7.5, 8.2, 9.0]) == pytest.approx(1.5)
    assert measure.spread_db([9.0, 8.2, 7.5]) == pytest.approx(1.5)


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 2e-6, 20001)
    tau = 100e-9
    i = 3.9e-3 * (1 - np.exp(-t / tau))
    t_start, final = measure.settle_time(t, i)
    assert final == pytest.approx(3.9e-3, rel=1e-3)
    assert t_start == pytest.approx(tau * math.log(20), rel=0.01)  # within 5% after tau ln 20


def test_settle_time_sees_an_overshoot_from_above():
    t = np.linspace(0, 2e-6, 20001)
    i = 3.9e-3 * (1 + 2 * np.exp(-t / 50e-9))
    t_start, _ = measure.settle_time(t, i)
    assert t_start == pytest.approx(50e-9 * math.log(40), rel=0.01)


def test_startup_prints_nothing_for_a_dead_bias(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 2001)
    write_wave(tmp_path / "s.dat", t, **{"i(vsup)": -1e-6 * np.ones_like(t), **settled_common_mode(t)})
    assert measure.main(["startup", str(tmp_path / "s.dat"), "--i-design", "3.9e-3"]) == 0
    out = capsys.readouterr().out
    assert "t_start_us" not in out and "i_final_ma = 0.001" in out


def test_startup_prints_nothing_for_a_dead_bias_still_decaying(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 2001)
    write_wave(tmp_path / "s.dat", t, **{"i(vsup)": -1e-6 * (1 + 5 * np.exp(-t / 3e-6)), **settled_common_mode(t)})
    assert measure.main(["startup", str(tmp_path / "s.dat"), "--i-design", "3.9e-3"]) == 0
    assert "t_start_us" not in capsys.readouterr().out


def settled_common_mode(t, tau=10e-9, error=0.2):
    """IF nodes and vref where the common mode starts 0.2 V under vref and closes with tau."""
    vref = 0.49 * np.ones_like(t)
    common = vref - error * np.exp(-t / tau)
    return {"ifp": common + 1e-3, "ifn": common - 1e-3, "vref": vref}


def test_startup_prints_a_live_bias(tmp_path, capsys):
    t = np.linspace(0, 2e-6, 20001)
    write_wave(tmp_path / "s.dat", t, **{"i(vsup)": -3.8e-3 * (1 - np.exp(-t / 100e-9)), **settled_common_mode(t)})
    assert measure.main(["startup", str(tmp_path / "s.dat"), "--i-design", "3.9e-3"]) == 0
    out = capsys.readouterr().out
    assert "t_start_us = 0.299" in out


def test_startup_waits_for_the_common_mode(tmp_path, capsys):
    # the supply current settles at 0.299 us, the common mode (0.2 V off, tau 200 ns) only at
    # 200 ns * ln(0.2 / 0.02) = 0.4605 us: the later one is the start-up time
    t = np.linspace(0, 2e-6, 20001)
    write_wave(tmp_path / "s.dat", t, **{"i(vsup)": -3.8e-3 * (1 - np.exp(-t / 100e-9)), **settled_common_mode(t, tau=200e-9)})
    assert measure.main(["startup", str(tmp_path / "s.dat"), "--i-design", "3.9e-3"]) == 0
    out = capsys.readouterr().out
    assert "t_start_us = 0.4606" in out and "t_cm_us = 0.4606" in out


def test_startup_refuses_a_common_mode_that_never_settles(tmp_path):
    t = np.linspace(0, 2e-6, 2001)
    waves = settled_common_mode(t)
    waves["ifp"] = waves["ifp"] - 0.05
    waves["ifn"] = waves["ifn"] - 0.05
    write_wave(tmp_path / "s.dat", t, **{"i(vsup)": -3.8e-3 * np.ones_like(t), **waves})
    assert measure.main(["startup", str(tmp_path / "s.dat"), "--i-design", "3.9e-3"]) == 2


def woken_bias(t, t0):
    """Off (1 nA, IF nodes and vref at 0) until en rises at t0, then the live bias above from t0."""
    after = np.clip(t - t0, 0, None)
    on = t >= t0
    waves = settled_common_mode(after)
    waves = {name: np.where(on, wave, 0.0) for name, wave in waves.items()}
    return {"i(vsup)": np.where(on, -3.8e-3 * (1 - np.exp(-after / 100e-9)), -1e-9), **waves}


def test_startup_counts_from_t0(tmp_path, capsys):
    # en rises at 1 us: 0.299 us from t0, where the run's own origin would give 1.299 us
    t = np.linspace(0, 3e-6, 30001)
    write_wave(tmp_path / "w.dat", t, **woken_bias(t, 1e-6))
    assert measure.main(["startup", str(tmp_path / "w.dat"), "--i-design", "3.9e-3", "--t0", "1e-6"]) == 0
    out = capsys.readouterr().out
    assert "t_start_us = 0.299" in out and "i_final_ma = 3.8" in out


def test_startup_refuses_a_t0_outside_the_run_and_garbled_or_missing_input(tmp_path):
    t = np.linspace(0, 3e-6, 3001)
    write_wave(tmp_path / "w.dat", t, **woken_bias(t, 1e-6))
    for t0 in ("3e-6", "4e-6", "-1e-6"):
        assert measure.main(["startup", str(tmp_path / "w.dat"), "--i-design", "3.9e-3", f"--t0={t0}"]) == 2
    # a garbled sample before t0 still fails the file: nothing is read past silently
    lines = (tmp_path / "w.dat").read_text().split("\n")
    lines[10] = lines[10].replace(lines[10].split()[1], "nan?")
    (tmp_path / "g.dat").write_text("\n".join(lines))
    assert measure.main(["startup", str(tmp_path / "g.dat"), "--i-design", "3.9e-3", "--t0", "1e-6"]) == 2
    assert measure.main(["startup", str(tmp_path / "none.dat"), "--i-design", "3.9e-3", "--t0", "1e-6"]) == 2
    with pytest.raises(SystemExit):
        measure.main(["startup", str(tmp_path / "w.dat"), "--i-design", "3.9e-3", "--t0", "1 us"])


def test_missing_and_garbled_input_fail(tmp_path):
    assert measure.main(["gain", str(tmp_path / "none.dat"), "--rf", "4e9", "--if", "1e7", "--window", "2e-7", "3e-7"]) == 2
    assert measure.main(["gain", str(CASES / "garbled.dat"), "--rf", "4e9", "--if", "1e7", "--window", "2e-7", "3e-7"]) == 2
    assert measure.main(["gain", str(CASES / "short_row.dat"), "--rf", "4e9", "--if", "1e7", "--window", "2e-7", "3e-7"]) == 2
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.gain_db({"time": np.arange(3.0), "v(outp)": np.zeros(3)}, 4e9, 1e7, 0, 1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed, and CI installs it")
def test_tian_loop_gain_of_a_known_loop(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "tian_two_pole.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    one, two = measure.load(tmp_path / "tian1.dat"), measure.load(tmp_path / "tian2.dat")
    f = one["frequency"]
    loop = measure.tian(measure.complex_column(one, "va"), measure.complex_column(two, "ib"))
    s = 2j * math.pi * f
    z1 = 1 / (1 / 100e3 + s * 1.5915e-12)
    known = 1e-3 * 0.1e-3 * z1 / (1 / 10e3 + s * 150e-15 + 1 / 1e6 + s * 10e-15)
    assert np.max(np.abs(loop / known - 1)) < 1e-3
    ugb, pm = measure.margins(f, loop)
    ugb_known, pm_known = measure.margins(f, known)
    assert ugb == pytest.approx(ugb_known, rel=0.01)
    assert pm == pytest.approx(pm_known, abs=0.5)
    assert 30 < pm_known < 80  # the case is a loop of moderate margin, so a sign slip shows


def test_margins_of_known_loops():
    f = np.logspace(3, 10, 2000)
    s = 2j * math.pi * f
    one_pole = 1000 / (1 + s / (2 * math.pi * 1e4))
    ugb, pm = measure.margins(f, one_pole)
    assert ugb == pytest.approx(1e7, rel=0.01) and pm == pytest.approx(90, abs=0.5)
    two_pole = one_pole / (1 + s / (2 * math.pi * 1e7))
    ugb, pm = measure.margins(f, two_pole)
    assert pm == pytest.approx(51.8, abs=0.5)
    assert measure.margins(f, 0.5 / (1 + s)) == (None, None)  # never above unity


def test_loop_prints_no_margin_when_the_common_mode_is_off(tmp_path, capsys):
    f = np.logspace(3, 10, 400)
    s = 2j * math.pi * f
    # A driver of transconductance gm into a (admittance ya), loading b (admittance yb):
    # run 1 gives v1 = -(gm + yb)/S, run 2 gives i2 = yb/S, S = gm + ya + yb; T = gm/(ya + yb).
    ya = yb = 1e-3
    gm = (ya + yb) * 1000 / (1 + s / (2 * math.pi * 1e4))
    v1, i2 = -(gm + yb) / (gm + ya + yb), yb / (gm + ya + yb)
    for name, vec in (("one", v1), ("two", i2)):
        key = "va" if name == "one" else "ib"
        with open(tmp_path / f"{name}.dat", "w") as handle:
            handle.write(f"frequency {key} {key}\n")
            for k in range(len(f)):
                handle.write(f"{f[k]:.12e} {vec[k].real:.12e} {vec[k].imag:.12e}\n")
    assert measure.main(["loop", str(tmp_path / "one.dat"), str(tmp_path / "two.dat"), "--cm-err-mv", "5"]) == 0
    assert "pm_deg = 90" in capsys.readouterr().out
    assert measure.main(["loop", str(tmp_path / "one.dat"), str(tmp_path / "two.dat"), "--cm-err-mv", "-25"]) == 0
    out = capsys.readouterr().out
    assert "pm_deg" not in out and "ugb_mhz" in out


def test_iso_of_a_known_leak(tmp_path, capsys):
    t = np.linspace(0, 40e-9, 40001)
    leak = 3e-6 * np.sin(2 * math.pi * 5e9 * t)  # 3 uV differential: 0.3 V / 3 uV is 100 dB
    common = 30e-6 * np.cos(2 * math.pi * 5e9 * t)  # 30 uV common mode: 80 dB
    write_wave(tmp_path / "i.dat", t, **{"v(rfp)": common + leak / 2, "v(rfn)": common - leak / 2})
    assert measure.main(["iso", str(tmp_path / "i.dat"), "--f", "5e9", "--window", "20e-9", "40e-9", "--emf", "0.3"]) == 0
    out = capsys.readouterr().out
    assert "lo_rf_db = 100" in out and "lo_rf_cm_db = 80" in out


def two_tone_wave(t, level_dbm, gain=2.0, cubic=6.324555, im3_power=3):
    """Output of a stage with tones of amplitude 10^(P/20) in, gain on each tone and cubic *
    amplitude^im3_power on each IM3 product; its intercept is 10 log10(gain / cubic) = -5 dBm."""
    a = 10 ** (level_dbm / 20)
    out = sum(gain * a * np.sin(2 * math.pi * f * t) for f in (50e6, 60e6))
    out = out + sum(cubic * a ** im3_power * np.sin(2 * math.pi * f * t + 0.4) for f in (40e6, 70e6))
    return {"v(outp)": 1.1 + out / 2, "v(outn)": 1.1 - out / 2}


def run_two_tone(tmp_path, levels, **shape):
    t = np.linspace(0, 300e-9, 30001)
    paths = []
    for k, level in enumerate(levels):
        paths.append(str(tmp_path / f"t{k}.dat"))
        write_wave(paths[-1], t, **two_tone_wave(t, level, **shape))
    return measure.main(["twotone", *paths, "--dbm", *map(str, levels), "--tones", "50e6", "60e6",
                         "--im3", "40e6", "70e6", "--window", "200e-9", "300e-9"])


def test_two_tone_intercept_of_a_known_cubic(tmp_path, capsys):
    assert run_two_tone(tmp_path, [-35, -30]) == 0
    out = capsys.readouterr().out
    assert "iip3_dbm = -5" in out and "im3_slope = 3" in out


def test_two_tone_in_both_orders(tmp_path, capsys):
    assert run_two_tone(tmp_path, [-30, -35]) == 0
    out = capsys.readouterr().out
    assert "iip3_dbm = -5" in out and "im3_slope = 3" in out


def test_two_tone_gives_no_intercept_off_the_cubic_slope(tmp_path, capsys):
    assert run_two_tone(tmp_path, [-35, -30], im3_power=2) == 0
    out = capsys.readouterr().out
    assert "iip3_dbm" not in out and "im3_slope = 2" in out


def test_two_tone_refuses_levels_too_close(tmp_path, capsys):
    assert run_two_tone(tmp_path, [-35, -32]) == 0
    assert "iip3_dbm" not in capsys.readouterr().out


def test_two_tone_fails_on_a_missing_file(tmp_path):
    assert measure.main(["twotone", str(tmp_path / "none.dat"), str(CASES / "garbled.dat"), "--dbm", "-35", "-30",
                         "--tones", "50e6", "60e6", "--im3", "40e6", "70e6", "--window", "200e-9", "300e-9"]) == 2


def iip2_wave(t, emf, gain, a2, phase2=0.0, f=(4.0e9, 4.02e9), f_lo=3.94e9, delay=0.0):
    """Two tones of peak EMF emf at the source, converted to the IF with gain, and their IM2 of a2 * emf^2
    times gain at the difference, along the tones' difference phase (plus delay rad)."""
    p1, p2 = 0.4, 0.4 + phase2
    source = emf * (np.sin(2 * math.pi * f[0] * t + p1) + np.sin(2 * math.pi * f[1] * t + p2))
    out = gain * emf * (np.sin(2 * math.pi * (f[0] - f_lo) * t + p1) + np.sin(2 * math.pi * (f[1] - f_lo) * t + p2))
    out += gain * a2 * emf ** 2 * np.cos(2 * math.pi * (f[1] - f[0]) * t + (p2 - p1) + delay)
    return {"v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2, "v(rsp)": source / 2, "v(rsn)": -source / 2}


def write_iip2(path, emf, a2, **options):
    t = np.linspace(0, 125e-9, 125001)
    write_wave(path, t, **iip2_wave(t, emf, 3.0, a2, **options))
    return path


def run_iip2(tmp_path, capsys, a2_low, a2_high, low=0.01591, high=0.028284, **options):
    files = [write_iip2(tmp_path / "low.dat", low, a2_low, **options), write_iip2(tmp_path / "high.dat", high, a2_high, **options)]
    code = measure.main(["iip2", *map(str, files), "--tones", "4.0e9", "4.02e9", "--if-tones", "60e6", "80e6",
                         "--im2", "20e6", "--window", "75e-9", "125e-9"])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_dbm_of_a_known_emf():
    assert measure.dbm(0.028284) == pytest.approx(-30.0, abs=0.001)  # (28.3 mV)^2 / 800 ohm is 1 uW
    with pytest.raises(measure.MeasureError):
        measure.dbm(0)


def test_iip2_of_a_known_square_law(tmp_path, capsys):
    # IM2 EMF = a2 emf^2 = 0.025 * 0.028284^2 = 20 uV: IIP2 = 2 (-30) - dbm(20 uV) = +33.0 dBm
    code, values = run_iip2(tmp_path, capsys, 0.025, 0.025)
    assert code == 0
    assert values["im2_uv"] == pytest.approx(20.0, rel=0.01)
    assert values["iip2_dbm"] == pytest.approx(-60 - measure.dbm(20e-6), abs=0.05)
    assert values["iip2_dbm"] == pytest.approx(33.0, abs=0.05)
    assert values["im2_slope"] == pytest.approx(2.0, abs=0.02)
    assert values["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_iip2_keeps_the_sign_along_the_difference_phase(tmp_path, capsys):
    _, positive = run_iip2(tmp_path, capsys, 0.025, 0.025, phase2=1.1)
    _, negative = run_iip2(tmp_path, capsys, -0.025, -0.025, phase2=1.1)
    assert positive["im2_uv"] == pytest.approx(20.0, rel=0.01)
    assert negative["im2_uv"] == pytest.approx(-20.0, rel=0.01)
    assert negative["iip2_dbm"] == pytest.approx(positive["iip2_dbm"], abs=0.01)


def test_iip2_takes_only_the_part_along_the_difference_phase(tmp_path, capsys):
    _, values = run_iip2(tmp_path, capsys, 0.025, 0.025, delay=math.pi / 3)
    assert values["im2_uv"] == pytest.approx(10.0, rel=0.01)  # cos(60 deg) of 20 uV


def test_iip2_slope_of_a_cubic_product(tmp_path, capsys):
    # a product that grows as emf^3 reads slope 3: the square law is not assumed
    _, values = run_iip2(tmp_path, capsys, 0.025 * 0.01591 / 0.028284, 0.025)
    assert values["im2_slope"] == pytest.approx(3.0, abs=0.02)


def test_iip2_refuses_levels_too_close_and_missing_input(tmp_path, capsys):
    code, _ = run_iip2(tmp_path, capsys, 0.025, 0.025, low=0.028284 * 0.9)
    assert code == 2
    write_iip2(tmp_path / "high.dat", 0.028284, 0.025)
    assert measure.main(["iip2", str(tmp_path / "nothing.dat"), str(tmp_path / "high.dat"), "--tones", "4.0e9", "4.02e9",
                         "--if-tones", "60e6", "80e6", "--im2", "20e6", "--window", "75e-9", "125e-9"]) == 2
    (tmp_path / "garbled.dat").write_text("time v(outp) v(outn)\n0 1 2\n1e-9 1\n2e-9 3 4\n")
    assert measure.main(["iip2", str(tmp_path / "garbled.dat"), str(tmp_path / "high.dat"), "--tones", "4.0e9", "4.02e9",
                         "--if-tones", "60e6", "80e6", "--im2", "20e6", "--window", "75e-9", "125e-9"]) == 2


def write_transfer(path, codes, out_mv):
    with open(path, "w") as handle:
        handle.write("code out_mv\n")
        for code, value in zip(codes, out_mv):
            handle.write(f"{code} {value:.9e}\n")


def test_carry_codes_of_seven_bits():
    assert measure.carry_codes() == [-127, -64, -63, -32, -31, -16, -15, -8, -7, -4, -3, -2, -1,
                                     0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]


def test_dac_transfer_of_an_ideal_dac(tmp_path, capsys):
    codes = measure.carry_codes()
    write_transfer(tmp_path / "dac.dat", codes, 0.27 * np.array(codes) - 0.4)
    assert measure.main(["dac", str(tmp_path / "dac.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["lsb_mv"]) == pytest.approx(0.27, rel=1e-6)
    assert float(printed["dnl_lsb"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["step_min_lsb"]) == pytest.approx(1, abs=1e-6)


def bits_dac(codes, weights):
    """Outputs of a sign-magnitude DAC with the given bit weights (LSB first)."""
    return np.array([np.sign(code) * sum(w for k, w in enumerate(weights) if abs(code) >> k & 1) for code in codes])


def test_dac_transfer_with_a_short_msb():
    # the binary MSB 1.28 units short of its 64: the step from 63 to 64 is -0.28 units on each side
    weights = [1, 2, 4, 8, 16, 32, 64 - 1.28]
    lsb = (127 - 1.28) / 127
    for codes in (measure.carry_codes(), list(range(-127, 128))):
        figures = measure.transfer(codes, bits_dac(codes, weights))
        assert figures["lsb"] == pytest.approx(lsb)
        assert figures["step_min"] == pytest.approx((1 - 1.28) / lsb)
        assert figures["dnl"] == pytest.approx(1 - (1 - 1.28) / lsb)


def test_dac_transfer_finds_a_middle_carry():
    # bit 3 long by 0.6 units: the carry 7 to 8 is 1.6 units, 15 to 16 0.4
    weights = [1, 2, 4, 8.6, 16, 32, 64]
    figures = measure.transfer(measure.carry_codes(), bits_dac(measure.carry_codes(), weights))
    lsb = 127.6 / 127
    assert figures["dnl"] == pytest.approx(1 - 0.4 / lsb)
    assert figures["step_min"] == pytest.approx(0.4 / lsb)


def test_dac_transfer_with_a_reversed_sign_falls():
    codes = measure.carry_codes()
    figures = measure.transfer(codes, -0.27 * np.array(codes))
    assert figures["lsb"] == pytest.approx(-0.27)
    assert figures["step_min"] == pytest.approx(-1)
    assert figures["dnl"] == pytest.approx(2)


def test_dac_transfer_refuses_missing_codes_and_garbled_input(tmp_path):
    codes = [code for code in measure.carry_codes() if code != 32]
    with pytest.raises(measure.MeasureError, match="32"):
        measure.transfer(codes, 0.27 * np.array(codes))
    with pytest.raises(measure.MeasureError):
        measure.transfer(measure.carry_codes()[::-1], 0.27 * np.array(measure.carry_codes()[::-1]))
    with pytest.raises(measure.MeasureError):
        measure.transfer(measure.carry_codes(), np.zeros(27))
    write_transfer(tmp_path / "dac.dat", measure.carry_codes(), 0.27 * np.array(measure.carry_codes()))
    lines = (tmp_path / "dac.dat").read_text().split("\n")
    lines[5] = "-8 garbled"
    (tmp_path / "garbled.dat").write_text("\n".join(lines))
    assert measure.main(["dac", str(tmp_path / "garbled.dat")]) == 2
    assert measure.main(["dac", str(tmp_path / "absent.dat")]) == 2


def test_period_mean_removes_the_lo_and_keeps_a_constant():
    t = np.linspace(0, 10e-9, 4001)
    v = 3e-3 + 5e-3 * np.sin(2 * math.pi * 4e9 * t) + 2e-3 * np.cos(2 * math.pi * 8e9 * t)
    tm, mean = measure.period_mean(t, v, 0.25e-9)
    assert tm[0] == pytest.approx(0.25e-9)
    assert np.max(np.abs(mean - 3e-3)) < 1e-6


def test_period_mean_on_an_uneven_grid_lags_a_ramp_by_half_a_period():
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.sort(rng.uniform(0, 10e-9, 3000)), [10e-9]))
    tm, mean = measure.period_mean(t, 1e6 * t, 0.25e-9)
    assert np.max(np.abs(mean - 1e6 * (tm - 0.125e-9))) < 1e-9


def hop_wave(t, edge=45e-9, delay=2.2e-9, tau=1e-9, full_scale=34e-3, ripple=5e-3):
    """outp - outn from +full_scale to -full_scale, exponential from edge + delay, with LO ripple;
    band0 rises through half of vdd at edge."""
    after = np.clip(t - edge - delay, 0, None)
    diff = np.where(t < edge + delay, full_scale, -full_scale + 2 * full_scale * np.exp(-after / tau))
    diff = diff + ripple * np.sin(2 * math.pi * 4e9 * t) + ripple / 2 * np.cos(2 * math.pi * 8e9 * t)
    band0 = np.clip((t - edge + 0.1e-9) / 0.2e-9, 0, 1) * 1.8
    return {"v(outp)": 0.93 + diff / 2, "v(outn)": 0.93 - diff / 2, "v(band0)": band0, "v(vdd)": 1.8 + 0 * t}


def run_hop(tmp_path, wave, t_end=75e-9):
    t = np.linspace(0, t_end, int(t_end / 5e-12) + 1)
    write_wave(tmp_path / "h.dat", t, **wave(t))
    return measure.main(["hop", str(tmp_path / "h.dat"), "--flo", "4e9", "--band", "1e-3", "--full-scale-mv", "26",
                         "--window", "10e-9"])


def printed(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


def test_hop_of_a_known_exponential(tmp_path, capsys):
    # the mean over one period T of 68 mV e^(-t/tau) falls to 1 mV at delay + tau ln(68 tau (e^(T/tau) - 1) / T)
    assert run_hop(tmp_path, hop_wave) == 0
    out = capsys.readouterr().out
    known = 2.2e-9 + 1e-9 * math.log(68 * (math.exp(0.25) - 1) / 0.25)
    assert printed(out, "t_settle_ns") == pytest.approx(known * 1e9, abs=0.01)  # 6.547 ns
    assert printed(out, "step_mv") == pytest.approx(-68, abs=0.01)
    assert printed(out, "initial_mv") == pytest.approx(34, abs=0.01)


def test_hop_twice_as_slow_reads_later(tmp_path, capsys):
    assert run_hop(tmp_path, lambda t: hop_wave(t, tau=2e-9)) == 0
    known = 2.2e-9 + 2e-9 * math.log(68 * 2 * (math.exp(0.125) - 1) / 0.25)
    assert printed(capsys.readouterr().out, "t_settle_ns") == pytest.approx(known * 1e9, abs=0.01)  # 10.9 ns


def test_hop_with_a_swapped_sign_prints_no_settling(tmp_path, capsys):
    def swapped(t):
        wave = hop_wave(t)
        wave["v(outp)"], wave["v(outn)"] = wave["v(outn)"], wave["v(outp)"]
        return wave
    assert run_hop(tmp_path, swapped) == 0
    out = capsys.readouterr().out
    assert printed(out, "t_settle_ns") is None and printed(out, "step_mv") == pytest.approx(68, abs=0.01)


def test_hop_of_less_than_full_scale_prints_no_settling(tmp_path, capsys):
    assert run_hop(tmp_path, lambda t: hop_wave(t, full_scale=20e-3)) == 0
    out = capsys.readouterr().out
    assert printed(out, "t_settle_ns") is None and printed(out, "step_mv") == pytest.approx(-40, abs=0.01)


def test_hop_still_moving_at_the_end_prints_no_settling(tmp_path, capsys):
    # tau 8 ns: still 1.4 mV from -34 mV at the end, so the final window is not a final value
    assert run_hop(tmp_path, lambda t: hop_wave(t, tau=8e-9)) == 0
    assert printed(capsys.readouterr().out, "t_settle_ns") is None


def test_hop_refuses_missing_garbled_and_edgeless_input(tmp_path):
    args = ["--flo", "4e9", "--band", "1e-3", "--full-scale-mv", "26", "--window", "10e-9"]
    assert measure.main(["hop", str(tmp_path / "none.dat"), *args]) == 2
    assert measure.main(["hop", str(CASES / "garbled.dat"), *args]) == 2
    t = np.linspace(0, 75e-9, 15001)
    wave = hop_wave(t)
    wave["v(band0)"] = 0 * t
    write_wave(tmp_path / "flat.dat", t, **wave)
    assert measure.main(["hop", str(tmp_path / "flat.dat"), *args]) == 2
    # an edge too late for a final window after it
    write_wave(tmp_path / "late.dat", t, **hop_wave(t, edge=70e-9))
    assert measure.main(["hop", str(tmp_path / "late.dat"), *args]) == 2
    # a window that is not whole lo periods
    write_wave(tmp_path / "h.dat", t, **hop_wave(t))
    assert measure.main(["hop", str(tmp_path / "h.dat"), *args[:-1], "10.1e-9"]) == 2
