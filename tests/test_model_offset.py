import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import offset  # noqa: E402
import corners  # noqa: E402
import spice  # noqa: E402


def test_sigma_vt_is_the_coefficient_over_root_area():
    assert offset.sigma_vt(5.856e-3, 80, 0.15) == pytest.approx(1.6905e-3, rel=1e-4)


def test_pair_sigma_is_root_two_devices():
    assert offset.pair_sigma(1e-3) == pytest.approx(math.sqrt(2) * 1e-3)


def test_vos_pair_matches_the_mean_of_a_shifted_hard_switch():
    v_ref, a_lo, dvt = 0.5, 0.3, 2e-3
    theta = np.linspace(0, 2 * math.pi, 200001)[:-1]
    mean = np.mean(np.sign(a_lo * np.cos(theta) - dvt)) * v_ref
    assert offset.vos_pair(v_ref, dvt, a_lo) == pytest.approx(abs(mean), rel=2e-3)
    assert offset.vos_pair(1.0, 0.1, 0.2) == pytest.approx(1 / math.pi)


def test_vos_pair_without_lo_raises():
    with pytest.raises(spice.ModelError):
        offset.vos_pair(0.5, 1e-3, 0.0)


def test_resistor_sigma_body_and_head():
    assert offset.resistor_sigma(4, 25, 0.02, 0.06, 0.0, 1000) == pytest.approx(0.02 / 10)
    assert offset.resistor_sigma(4, 25, 0.02, 0.06, 1000, 0.0) == pytest.approx(0.06 / 2)
    both = offset.resistor_sigma(4, 25, 0.02, 0.06, 100, 100)
    assert both == pytest.approx(math.hypot(100 * 0.002, 100 * 0.03) / 200)


def test_network_and_load():
    assert offset.network_sigma(0.02, 4) == pytest.approx(0.01)
    assert offset.vos_load(0.5, 1e-3) == pytest.approx(0.5 * math.sqrt(2) * 1e-3)


def test_follower_gain_and_buffer():
    assert offset.follower_gain(9e-3, 0.5e-3, 0.5e-3) == pytest.approx(0.9)
    assert offset.vos_buffer(1e-3, 0.0, 9e-3, 0.5e-3, 5e-3, 0.5e-3) == pytest.approx(math.sqrt(2) * 0.9e-3)
    assert offset.vos_buffer(0.0, 1e-3, 9e-3, 0.5e-3, 5e-3, 0.5e-3) == pytest.approx(math.sqrt(2) * 0.5e-3)


def test_total_sums_in_power():
    assert offset.vos_total(3, 4) == pytest.approx(5)


def test_sizes_come_from_the_ip_files():
    size = offset.sizes()
    assert size["pairs"] == [("sky130_fd_pr__pfet_01v8", 80, 0.15)] * 2
    assert size["load"] == ("sky130_fd_pr__res_high_po", 5.73, 30.3)
    assert size["load_segments"] == 4
    assert size["follower"] == ("sky130_fd_pr__pfet_01v8_lvt", 225, 0.35)
    assert size["source"] == ("sky130_fd_pr__pfet_01v8", 280, 0.5)
    # the unit gate diode: 47 fingers over 24 devices spread through the DAC's array
    model, fingers, names = size["trim_diode"]
    assert model == "sky130_fd_pr__pfet_01v8" and fingers == 47 and len(names) == 24


def test_instances_reads_continuations(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nXM1 a g b b sky130_fd_pr__pfet_01v8\n+ W=2 L=0.5\n.ends\n")
    nodes, model, params = offset.instances(path, "cell")["xm1"]
    assert nodes == ["a", "g", "b", "b"] and model == "sky130_fd_pr__pfet_01v8"
    assert params == {"w": 2.0, "l": 0.5}
    with pytest.raises(spice.ModelError):
        offset.instances(path, "other")


def test_ports_read_a_continued_header(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other x\n.ends\n.subckt cell A b\n+ c\nXR1 A b res\n.ends\n")
    assert offset.ports(path, "cell") == {"a", "b", "c"}
    assert list(offset.instances(path, "cell")) == ["xr1"]
    with pytest.raises(spice.ModelError):
        offset.ports(path, "missing")


def kit(tmp_path, text):
    (tmp_path / "models_global.spice").write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'models_global.spice'}\n")
    return header


def test_kit_coefficients_are_read(tmp_path):
    text = ".param\n" + "".join(f"+ {name} = {k + 1}.5e-03 ; x\n" for k, name in enumerate(offset.KIT_COEFFICIENTS.values()))
    coefficients = offset.mismatch_coefficients(kit(tmp_path, text))
    assert coefficients["sky130_fd_pr__pfet_01v8"] == pytest.approx(1.5e-3)
    assert coefficients["res_head"] == pytest.approx(5.5e-3)


def test_kit_coefficient_missing_or_garbled_raises(tmp_path):
    with pytest.raises(spice.ModelError):
        offset.mismatch_coefficients(kit(tmp_path, ".param\n+ sw_mm_cmim = 4.7e-03\n"))
    garbled = "".join(f"+ {name} = abc\n" for name in offset.KIT_COEFFICIENTS.values())
    with pytest.raises(spice.ModelError):
        offset.mismatch_coefficients(kit(tmp_path, garbled))


def corner(tmp_path):
    return corners.corner(tmp_path, ".subckt jolmix_core a b\nR1 xquad_sa b 1\n.ends\n")


def test_a_log_without_a_value_raises(tmp_path, monkeypatch):
    log = "gm_f = 0.0048\ngds_f = 1e-4\ngm_s = 3e-3\ngds_s = 2e-5\nvlo_v = 0.67\nvcm_if = 0.49\n"
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, log, ""))
    with pytest.raises(spice.ModelError, match="vref_v"):
        offset.measure(corner(tmp_path))


def test_a_garbled_wrdata_file_raises(tmp_path):
    (tmp_path / "offset_gates.dat").write_text("time v(a) v(b)\n0 0 0\n1e-12 0.1 x\n2e-12 0.2 0.1\n")
    with pytest.raises(spice.ModelError):
        corner(tmp_path).load("offset_gates.dat")


def test_lo_amplitude_is_the_peak_of_the_difference():
    t = np.linspace(0, 10e-9, 4001)
    columns = {"time": t, "v(a)": 0.6 + 0.14 * np.cos(2 * math.pi * 4e9 * t),
               "v(b)": 0.6 - 0.14 * np.cos(2 * math.pi * 4e9 * t)}
    assert offset.lo_amplitude(columns, 4e9, 0, 10e-9, "v(a)", "v(b)") == pytest.approx(0.28, rel=1e-4)


def test_trim_lsb_is_the_unit_current_through_the_if_node_and_the_followers():
    # 0.24 uA into 1.29 kohm through 0.9: 0.279 mV; a factor 2 in any term is caught
    assert offset.trim_lsb(0.24e-6, 1290, 0.9) == pytest.approx(0.27864e-3, rel=1e-4)


def test_trim_residual_is_a_uniform_spread_of_one_lsb_either_side():
    rng = np.random.default_rng(3)
    offsets = rng.normal(0, 4e-3, 200000)
    lsb = 0.3e-3
    # a noiseless search keeps the offset's sign and leaves less than one lsb
    residual = np.sign(offsets) * np.mod(np.abs(offsets), lsb)
    assert offset.trim_residual(lsb) == pytest.approx(np.std(residual), rel=0.01)
