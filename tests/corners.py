import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import spice  # noqa: E402

SCHEMATIC = ".subckt jolmix_core a b\n.ends\n"


def corner(folder, netlist=SCHEMATIC):
    """A corner as signoff would set it, with a stand-in netlist and header in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    return spice.Corner({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                         "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"})
