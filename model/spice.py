"""Block benches of the model: ngspice decks run at the corner that signoff gives."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SUPPLY = "Vsup vdd 0 {vdd}"
BIAS = "xbias vcm vbt vbc vbp vlo vref vcs vdd enb vdd 0 jolmix_bias"
CHOKES = "xlp vdd fp jolmix_choke\nxln vdd fn jolmix_choke"


def trim(code=0):
    """The trim DAC's instance at a signed code (-127 to 127), its pins tied to vdd or 0."""
    bits = [abs(code) >> k & 1 for k in range(7)] + [int(code < 0)]
    return "xtrim ifp ifn " + " ".join("vdd" if bit else "0" for bit in bits) + " vdd 0 vcs jolmix_trim"


BUFFER = f"xbuf ifp ifn outp outn vbp enb vdd 0 jolmix_buf\n{trim(0)}\nCloadp outp 0 1p\nCloadn outn 0 1p"
CONTROL = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames"
FAILED = re.compile(r"(?mi)^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix")


def core(rf="rfp rfn", lo="lop lon", fold="fp fn"):
    """The core's instance as the top wires it, with the CMFB loop closed (vcs_o on vcs)."""
    return f"xcore {rf} {lo} {fold} ifp ifn vcs vcs vcm vbt vbc vbp vlo vref vdd 0 jolmix_core"


class ModelError(Exception):
    """A block bench failed, or left out a value that the model needs."""


def measured(function, *args):
    """Calls one of benches/measure.py's functions; a MeasureError becomes a ModelError."""
    try:
        return function(*args)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


class Corner:
    """The corner that signoff runs a command bench at, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.temp_c = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set: run this through signoff") from None
        except ValueError:
            raise ModelError(f"SIGNOFF_TEMP is not a number: {environ['SIGNOFF_TEMP']!r}") from None
        self.name = environ.get("SIGNOFF_CORNER", "")
        text = pathlib.Path(self.netlist).read_text()
        self.defined = {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}
        # an extracted core is flat: its inner nets are xquad_sa, not xquad.sa
        self.extracted = re.search(r"(?m)\bxquad_sa\b", text) is not None

    def inner(self, instance, block, net):
        """A net inside the core instance, by its schematic block and name."""
        return f"{instance}.{block}_{net}" if self.extracted else f"{instance}.{block}.{net}"

    def blocks(self):
        """The levels above the leaf blocks that the netlist does not hold, without their .include lines."""
        names = [f"{cell}.spice" for cell in ("jolmix_core", "jolmix_ip") if cell not in self.defined] + ["jolmix.spice"]
        return "\n".join(line for name in names for line in (ROOT / "ip" / name).read_text().split("\n")
                         if not line.lower().startswith(".include"))

    def deck(self, title, body):
        """A whole deck: title, the corner's models, the leaf blocks, the levels above, the body."""
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n{self.blocks()}\n{body}\n.end\n"

    def run(self, name, text, wanted=()):
        """Runs one deck in the corner's folder; returns its `name = number` lines as floats."""
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode or FAILED.search(log):
            raise ModelError(f"{name}: ngspice failed; see {self.folder / (name + '.log')}")
        values = parse(log)
        missing = [key for key in wanted if key not in values]
        if missing:
            raise ModelError(f"{name}: no value for {', '.join(missing)}; see {self.folder / (name + '.log')}")
        return values

    def load(self, name):
        """Columns of a wrdata file that a deck wrote in the corner's folder."""
        return measured(measure.load, self.folder / name)


def parse(log):
    """`name = number` lines of an ngspice log; a line with a name and no number is an error."""
    values = {}
    for name, text in re.findall(r"(?m)^([a-z][a-z0-9_]*) = (.*?)\s*$", log):
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelError(f"{name} = {text!r} is not a number") from None
    return values
