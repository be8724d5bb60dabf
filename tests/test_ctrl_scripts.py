import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ctrl"))
sys.path.insert(0, str(ROOT / "flow"))
import leakage_liberty  # noqa: E402
import run  # noqa: E402

SOURCE = """library (typical) {
  cell ("inv_1") {
    area : 3.75;
    pin ("A") { capacitance : 0.002; }
  }
  cell ("dfxtp_1") {
    area : 20.02;
  }
  cell ("fill_1") {
    area : 0.94;
  }
}
"""
LEAKY = """library (fast) {
  cell ("inv_1") {
    area : 3.75;
    cell_leakage_power : 7.62;
  }
  cell ("dfxtp_1") {
    area : 20.02;
    cell_leakage_power : 27.5;
  }
}
"""

MAIN = """register_failures = 0
hop_failures = 2
reset_failures = 0
miss: case 3 offset 1.0000 mV code 83 residual 0.3000 mV
cases = 1000
residual_misses = 1
residual_pass_pct = 99.90
search_clocks = 2205
x_outputs = 0
"""


# leakage as area: known cells take their leakage plus the floor, others keep their area
def test_areas_become_leakage():
    text, replaced = leakage_liberty.convert(SOURCE, LEAKY)
    assert replaced == 2
    assert "area : 7.7200;" in text and "area : 27.6000;" in text
    assert "area : 0.94;" in text and "area : 3.75;" not in text


def test_too_few_cells_fail(tmp_path):
    source, leaky = tmp_path / "source.lib", tmp_path / "leaky.lib"
    source.write_text(SOURCE)
    leaky.write_text(LEAKY)
    with pytest.raises(SystemExit):
        leakage_liberty.main(source, leaky, tmp_path / "out.lib")
    leakage_liberty.main(source, leaky, tmp_path / "out.lib", least=2)
    assert "area : 27.6000;" in (tmp_path / "out.lib").read_text()


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        leakage_liberty.main(tmp_path / "none.lib", tmp_path / "none.lib", tmp_path / "out.lib")


# the bench's figures: read as printed, a line that is not a figure ignored
def test_figures_read():
    figures = run.figures_of(MAIN, "main", ["+mode=all"])
    assert figures["hop_failures"] == 2
    assert figures["residual_pass_pct"] == pytest.approx(99.9)
    assert figures["cases"] == 1000 and "miss" not in figures


def test_missing_or_garbled_figure_fails():
    with pytest.raises(SystemExit):
        run.figures_of(MAIN.replace("search_clocks = 2205", "search_clocks = x"), "main", ["+mode=all"])
    with pytest.raises(SystemExit):
        run.figures_of(MAIN.replace("reset_failures = 0\n", ""), "main", ["+mode=all"])
    searches_only = "\n".join(line for line in MAIN.splitlines() if "failures" not in line)
    assert run.figures_of(searches_only, "lsb020", ["+mode=search"])["residual_misses"] == 1
