import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_trim_netlist_is_what_its_generator_writes():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_netlist.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
