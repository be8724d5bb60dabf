import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import jolmix_model  # noqa: E402
import spice  # noqa: E402


def parts(**extra):
    found = {
        "gain": {"gain_4g_db": 10.0, "bw_mhz": 400.0, "gm_ms": 6.0},
        "linearity": {"iip3_dbm": -7.0, "p1db_dbm": -16.6, "gain_db": 10.1},
        "offset": {"vos_sigma_mv": 4.0},
        "noise": {"nf_dsb_db": 11.0, "gain_db": 10.2},
    }
    found.update(extra)
    return found


def test_headline_comes_first_in_the_rows_order():
    values = jolmix_model.combine(parts())
    assert list(values)[:6] == list(jolmix_model.HEADLINE)
    assert values["iip3_dbm"] == -7.0 and values["nf_dsb_db"] == 11.0


def test_a_name_that_two_parts_give_keeps_both():
    values = jolmix_model.combine(parts())
    assert values["gain_db"] == 10.1 and values["noise_gain_db"] == 10.2


def test_a_missing_headline_figure_fails():
    with pytest.raises(spice.ModelError):
        jolmix_model.combine(parts(offset={}))


def test_a_headline_figure_from_two_parts_fails():
    with pytest.raises(spice.ModelError):
        jolmix_model.combine(parts(offset={"vos_sigma_mv": 4.0, "iip3_dbm": -3.0}))


class Flat:
    """A gain model of 2 (6.02 dB) at every frequency."""
    gm = {3.1e9: 0, 5.0e9: 0}

    def gain(self, f_rf=4e9, f_if=10e6):
        return 2.0


def test_curves_cover_the_band_and_the_if(tmp_path):
    rows = jolmix_model.curves(Flat())
    assert [row[1] for row in rows if row[0] == "gain_rf_db"] == [3.1e9, 5.0e9]
    if_points = [row[1] for row in rows if row[0] == "gain_if_db"]
    assert if_points[0] == pytest.approx(1e6) and if_points[-1] == pytest.approx(1e9)
    assert all(row[2] == pytest.approx(20 * math.log10(2)) for row in rows)
    jolmix_model.write_curves(tmp_path, rows)
    lines = (tmp_path / "model_curves.csv").read_text().splitlines()
    assert lines[0] == "quantity,f_hz,value" and len(lines) == len(rows) + 1


def test_outside_signoff_the_command_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert jolmix_model.main([]) == 1
    assert "run this through signoff" in capsys.readouterr().err


def test_an_unknown_mode_is_refused():
    assert jolmix_model.main(["gain"]) == 2
