import math
import pathlib
import re
import subprocess
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402
import corners  # noqa: E402
import spice  # noqa: E402

KT0 = 1.380649e-23 * 290


def test_resistor_is_4ktr():
    assert noise.thermal(1000) == pytest.approx(4 * KT0 * 1000)
    assert noise.thermal(50, 300) == pytest.approx(4 * 1.380649e-23 * 300 * 50)


def test_source_density_of_the_two_50_ohm_sources():
    assert noise.source_density(1, 0) == pytest.approx(4 * KT0 * 50)
    assert noise.source_density(0.5, -0.5j) == pytest.approx(4 * KT0 * 50 * 0.5)


def test_dsb_reference_counts_both_sidebands():
    assert noise.dsb_reference(2.0) == pytest.approx(2 * 4 * 4 * KT0 * 100)
    with pytest.raises(spice.ModelError):
        noise.dsb_reference(0.0)


def test_noiseless_mixer_is_0_db_dsb_and_3_db_ssb():
    factor = noise.noise_factor([])
    assert noise.nf_db(factor) == pytest.approx(0.0)
    assert noise.nf_db(noise.ssb_factor(factor)) == pytest.approx(10 * math.log10(2))


def test_noise_equal_to_the_sources_own_doubles_f():
    gain = 3.0
    share = noise.output_share(noise.dsb_reference(gain), gain)
    assert share == pytest.approx(1.0)
    assert noise.nf_db(noise.noise_factor([share])) == pytest.approx(10 * math.log10(2))
    assert noise.output_nv(1.0, gain) == pytest.approx(math.sqrt(noise.dsb_reference(gain)) * 1e9)


def test_noise_factor_below_one_raises():
    with pytest.raises(spice.ModelError):
        noise.nf_db(0.5)


def square_half(samples):
    theta = math.pi * (np.arange(samples) + 0.5) / samples
    return np.sign(np.cos(theta))


def test_ideal_switch_weights_are_one_over_k_for_odd_k_and_zero_for_even():
    steering = noise.full_period(square_half(3000))
    weights = noise.harmonic_weights(steering, (2, 3, 4, 5, 7))
    assert weights[3] == pytest.approx(1 / 3, rel=1e-3)
    assert weights[5] == pytest.approx(1 / 5, rel=1e-3)
    assert weights[7] == pytest.approx(1 / 7, rel=1e-3)
    assert weights[2] == pytest.approx(0, abs=1e-9)
    assert weights[4] == pytest.approx(0, abs=1e-9)


def test_sine_steering_has_no_harmonics():
    theta = math.pi * (np.arange(24) + 0.5) / 24
    weights = noise.harmonic_weights(noise.full_period(np.cos(theta)), (3, 5))
    assert weights[3] == pytest.approx(0, abs=1e-9) and weights[5] == pytest.approx(0, abs=1e-9)


def test_steering_without_fundamental_raises():
    with pytest.raises(spice.ModelError):
        noise.harmonic_weights(np.zeros(8), (3,))


def test_phase_average_of_a_known_pair():
    g = 4e-3
    theta = math.pi * (np.arange(16) + 0.5) / 16
    g1, g2 = g * (1 + np.cos(theta)) / 2, g * (1 - np.cos(theta)) / 2
    assert noise.phase_average(g1 * g2 / (g1 + g2)) == pytest.approx(g / 8)
    with pytest.raises(spice.ModelError):
        noise.phase_average([])


def test_slow_noise_uses_the_mean_transfer():
    assert noise.slow_noise([2, 2, 2], 1e-18) == pytest.approx(4e-18)
    assert noise.slow_noise([1, 3], 1e-18) == pytest.approx(4e-18)
    assert noise.slow_noise([1, -1], 1e-18) == pytest.approx(0)


def test_rf_and_harmonic_shares():
    assert noise.rf_share(3e-18, 1e-18) == pytest.approx(3)
    share = noise.harmonic_share({3: 1 / 3, 5: 1 / 5}, {3: 9e-18, 5: 0}, {3: 0, 5: 25e-18}, 1e-18)
    assert share == pytest.approx(2)
    with pytest.raises(spice.ModelError):
        noise.rf_share(1e-18, 0)


def test_switching_transimpedance():
    assert noise.switching_transimpedance(2000, 0.9, 1e-4, [1e-4, 1e-4]) == pytest.approx(2000)
    expected = 1 / (1 / 2000 - 1e-4 / 0.9)
    assert noise.switching_transimpedance(2000, 0.9, 1e-4, [0, 0]) == pytest.approx(expected)


def test_predicted_gain_of_a_hard_switch():
    g = 4e-3
    steering = g * noise.full_period(square_half(3000))
    gain = noise.predicted_gain(1 + 0j, -1 + 0j, steering, 3000)
    assert gain == pytest.approx(1 * 2 * g / math.pi * 1500, rel=1e-3)


LOG = """section: out
onoise.m.xcore.x6.msky130_fd_pr__pfet_01v8 = 3.0e-09
onoise.m.xcore.x6.msky130_fd_pr__pfet_01v8.id = 3.0e-09
onoise.m.xcore.x6.msky130_fd_pr__pfet_01v8.1overf = 0.0
onoise_r.xcore.x3.x0.rbody = 4.0e-09
onoise_r.xcore.x3.x0.rbody_thermal = 4.0e-09
onoise_rlop = 0.0
onoise_rlop_thermal = 0.0
onoise_spectrum = 5.0e-09
"""


def test_contributions_read_both_formats():
    devices = noise.contributions(LOG, "out")
    assert devices == pytest.approx({"m.xcore.x6.msky130_fd_pr__pfet_01v8": 9e-18, "r.xcore.x3.x0.rbody": 16e-18,
                                     "rlop": 0.0})


def test_contributions_missing_or_garbled_raise():
    with pytest.raises(spice.ModelError):
        noise.contributions(LOG, "sa1")
    with pytest.raises(spice.ModelError):
        noise.contributions(LOG.replace("= 4.0e-09\nonoise_r.xcore.x3.x0.rbody_thermal", "= 4.0e-0x\nonoise_r.xcore.x3.x0.rbody_thermal"), "out")
    with pytest.raises(spice.ModelError):
        noise.contributions(LOG.replace("onoise_spectrum = 5.0e-09", "onoise_spectrum = 9.0e-09"), "out")
    with pytest.raises(spice.ModelError):
        noise.contributions(LOG.replace("onoise_spectrum = 5.0e-09\n", ""), "out")


def test_hierarchy():
    assert noise.hierarchy("m.xcore.x6.msky130_fd_pr__pfet_01v8") == ["xcore", "x6"]
    assert noise.hierarchy("r.xcore.x3.x0.rbody") == ["xcore", "x3", "x0"]
    assert noise.hierarchy("rlop") == ["rlop"]


def test_quad_roles_from_the_ip_file():
    devices, ports = noise.quad_devices()
    assert ports == {"fp", "fn", "lop", "lon", "ifp", "ifn", "vcs", "vlo", "vdd", "vss"}
    roles, gates = noise.quad_roles(devices, ports)
    assert gates == {"ga1", "ga2", "gb1", "gb2"}
    assert sorted(name for name, role in roles.items() if role == "switch") == ["xsa1", "xsa2", "xsb1", "xsb2"]
    assert sorted(name for name, role in roles.items() if role == "gate_res") == [
        f"xrg{gate}{seg}" for gate in ("a1", "a2", "b1", "b2") for seg in "abc"]
    assert roles["xmsa"] == "rf"
    assert noise.gate_signs(devices, gates) == {"ga1": 1, "ga2": -1, "gb1": -1, "gb2": 1}


EXTRACTED = """.subckt jolmix_core rfp rfn lop lon fp fn ifp ifn vcs vcs_o vcm vbt vbc vbp vlo vref vdd vss
X3 net_7 xquad_ga1 vss sky130_fd_pr__res_high_po_0p35 l=30
X4 net_7 net_8 vss sky130_fd_pr__res_high_po_0p35 l=30
X5 vlo net_8 vss sky130_fd_pr__res_high_po_0p35 l=30
X6 xquad_sa xquad_ga2 ifn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
X41 xquad_sa vcs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25
X28 fn xgm_gp xgm_vt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 net_1 ifn vss sky130_fd_pr__res_high_po_5p73 l=30.3
X2 net_1 vss vss sky130_fd_pr__res_high_po_5p73 l=30.3
X9 xgm_gp vcm vss sky130_fd_pr__res_high_po_0p69 l=30
X0 vdd xload_z xload_z vdd sky130_fd_pr__pfet_01v8 w=10 l=1
.ends
"""


def test_gate_resistors_in_series():
    devices = {
        "xr1": (["ga1", "m1", "vss"], "sky130_fd_pr__res_high_po", {}),
        "xr2": (["m2", "m1", "vss"], "sky130_fd_pr__res_high_po", {}),
        "xr3": (["m2", "vlo", "vss"], "sky130_fd_pr__res_high_po", {}),
        "xr4": (["vlo", "gb1", "vss"], "sky130_fd_pr__res_high_po", {}),
        "xs1": (["sa", "ga1", "ifp", "vdd"], "sky130_fd_pr__pfet_01v8", {}),
        "xs2": (["sb", "gb1", "ifp", "vdd"], "sky130_fd_pr__pfet_01v8", {}),
        "xr5": (["sa", "tap", "vss"], "sky130_fd_pr__res_high_po", {}),
    }
    ports = {"vlo", "vss", "vdd", "ifp"}
    assert noise.gate_chains(devices, {"ga1", "gb1"}, ports) == {"ga1": (["xr1", "xr2", "xr3"], "vlo"), "gb1": (["xr4"], "vlo")}
    roles, _ = noise.quad_roles(devices, ports)
    assert [roles[name] for name in ("xr1", "xr2", "xr3", "xr4", "xr5")] == ["gate_res"] * 4 + ["rf"]
    devices["xr6"] = (["ga1", "vlo", "vss"], "sky130_fd_pr__res_high_po", {})
    with pytest.raises(spice.ModelError):
        noise.gate_chains(devices, {"ga1"}, ports)


def test_gate_resistors_of_the_ip_file():
    resistors = noise.gate_resistors()
    assert resistors["ga1"] == {"xrga1a", "xrga1b", "xrga1c"}
    assert sorted(resistors) == ["ga1", "ga2", "gb1", "gb2"]


def test_the_phase_bench_biases_each_chain_at_its_far_end():
    op = {f"mean_{g}": 1.0 for g in ("ga1", "ga2", "gb1", "gb2")}
    op.update(mean_fp=1.8, mean_fn=1.8, mean_vcs=1.0, mean_ifp=0.5, mean_ifn=0.5, vlo_gate=1.0, a_lo=0.3)
    deck, gates = noise.phase_deck(types.SimpleNamespace(header="header.spice"), op, phases=1)
    assert gates == ["ga1", "ga2", "gb1", "gb2"]
    assert re.search(r"(?m)^xrga1c ga1_2 b_ga1 vss ", deck)
    assert re.search(r"(?m)^xrga1a ga1 ga1_1 vss ", deck)
    assert not re.search(r"(?m)^xrg.* vlo ", deck)


def test_extracted_roles(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    roles = noise.extracted_roles(path)
    assert roles == {"x3": "gate_res", "x4": "gate_res", "x5": "gate_res", "x6": "switch", "x41": "rf", "x28": "rf", "x1": "if_core",
                     "x2": "if_core", "x9": "rf", "x0": "if_core"}


def corner(tmp_path):
    return corners.corner(tmp_path, EXTRACTED)


def test_classifier_of_the_mixer_benches(tmp_path):
    part = noise.classifier(corner(tmp_path))
    assert part("m.xcore.x6.msky130_fd_pr__pfet_01v8") == "switch"
    assert part("r.xcore.x3.x0.rbody") == "gate_res"
    assert part("rlop") == "lo"
    assert part("r.xlp.r1") == "rf"
    assert part("m.xbuf.xfp.msky130_fd_pr__pfet_01v8_lvt") == "if"
    assert part("m.xsa1.msky130_fd_pr__pfet_01v8") == "switch"
    with pytest.raises(spice.ModelError):
        noise.by_part({"m.xnew.msky130_fd_pr__pfet_01v8": 1e-18}, part)


def test_a_log_without_a_value_raises(tmp_path, monkeypatch):
    log = "".join(f"hp{k}_re = 1\nhp{k}_im = 0\nhn{k}_re = -1\nhn{k}_im = 0\n" for k in (1, 3, 5)) + "zt = 1800\n"
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, log, ""))
    with pytest.raises(spice.ModelError, match="zif"):
        noise.balance(corner(tmp_path))


def test_a_garbled_wrdata_file_raises(tmp_path):
    (tmp_path / "noise_tran.dat").write_text("time v(outp) v(outn)\n0 0 0\n1e-12 0.1\n2e-12 0.2 0.1\n")
    with pytest.raises(spice.ModelError):
        corner(tmp_path).load("noise_tran.dat")
