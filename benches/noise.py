#!/usr/bin/env python3
"""jolmix noise: DSB noise figure at IF 10 MHz, an ESTIMATE from .noise (ngspice has no periodic
noise analysis, and its devices are silent in transient).

signoff runs this command at each corner with $SIGNOFF_HEADER (the corner's models) and
$SIGNOFF_NETLIST (the leaf blocks, the extracted core among them); the top comes from ip/. One
ngspice deck, three parts:
  1. .noise at RF 4 GHz, the LO static at its balance point (both switches of a pair half on):
     S_rf, the noise at the pairs' inputs v(sa) - v(sb); and by two .ac runs the transfer from
     each 50 ohm source's EMF to that node, so that the sources' own share is
     S_src = 4 k T 50 (|Hp|^2 + |Hn|^2). F_rf = 1 + (S_rf - S_src) / S_src(T0 = 290 K).
  2. .noise at IF 10 MHz at v(outp) - v(outn), same operating point: S_if, the IF side's noise
     (loads, CMFB, buffers, and the switches at balance: an upper bound on their share).
  3. a transient as the mix bench's (RF 4.000 GHz, LO 3.990 GHz): the conversion gain G.
Both RF sidebands carry source noise (DSB), each converted with G:
  F_dsb = F_rf + S_if / (2 G^2 4 k T0 R_s), R_s = 100 ohm differential; nf_dsb_db = 10 log10 F_dsb.
Prints nf_dsb_db and its parts; exits non-zero when a simulation fails or a value is missing.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

K = 1.380649e-23
T0 = 290.0
R_S = 100.0


def defined(netlist):
    """Names of the subcircuits that the netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", pathlib.Path(netlist).read_text())}


def top_text(netlist):
    """The top, and the core unless the netlist holds it (extracted, or its schematic under
    --schematic), without their .include lines: the leaf blocks come from the netlist."""
    names = ["jolmix.spice"] if "jolmix_core" in defined(netlist) else ["jolmix_core.spice", "jolmix.spice"]
    return "\n".join(line for name in names
                     for line in (ROOT / "ip" / name).read_text().split("\n") if not line.lower().startswith(".include"))


def pair_nodes(netlist):
    """The pairs' common sources: xquad.sa in the schematic, xquad_sa in an extracted core."""
    flat = re.search(r"(?m)\bxquad_sa\b", pathlib.Path(netlist).read_text())
    return ("xdut.xcore.xquad_sa", "xdut.xcore.xquad_sb") if flat else ("xdut.xcore.xquad.sa", "xdut.xcore.xquad.sb")


def deck(header, netlist):
    SA, SB = pair_nodes(netlist)
    return f"""* jolmix noise estimate
.include {header}
.include {netlist}
{top_text(netlist)}
.param frf=4e9 flo=3.99e9 arf=2.5m alo=0.15
.include {ROOT / "benches" / "drive.spice"}
Vsup vdd 0 {{vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vrfp[acmag] = 1
noise v({SA},{SB}) vrfp lin 1 4e9 4e9
let s_rf = onoise_spectrum^2
echo "s_rf = $&s_rf"
ac lin 1 4e9 4e9
let hp = mag(v({SA}) - v({SB}))
echo "h_p = $&hp"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 1
ac lin 1 4e9 4e9
let hn = mag(v({SA}) - v({SB}))
echo "h_n = $&hn"
alter @vrfn[acmag] = 0
alter @vrfp[acmag] = 1
noise v(outp,outn) vrfp lin 1 10e6 10e6
let s_if = onoise_spectrum^2
echo "s_if = $&s_if"
tran 2p 300n 0 10p
wrdata noise_tran.dat v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
"""


def nf_dsb(s_rf, h_p, h_n, s_if, gain_db, temp_c):
    """The noise equations above; returns (nf_dsb_db, f_rf_db)."""
    s_src = 4 * K * (temp_c + 273.15) * 50 * (h_p ** 2 + h_n ** 2)
    s_src0 = 4 * K * T0 * 50 * (h_p ** 2 + h_n ** 2)
    if s_src <= 0 or s_rf <= 0 or s_if <= 0:
        raise measure.MeasureError("a noise density or transfer is not positive")
    f_rf = 1 + (s_rf - s_src) / s_src0
    g = 10 ** (gain_db / 20)
    f_dsb = f_rf + s_if / (2 * g ** 2 * 4 * K * T0 * R_S)
    return 10 * math.log10(f_dsb), 10 * math.log10(f_rf)


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set: run this through signoff", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder)
    (folder / "noise.sp").write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "noise.ngspice.log").write_text(log)
    found = dict(re.findall(r"(?m)^(s_rf|h_p|h_n|s_if) = (\S+)\s*$", log))
    if run.returncode or re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|Timestep too small", log) or len(found) != 4:
        print(f"noise: ngspice failed or left a value out (have {sorted(found)}); see {folder / 'noise.ngspice.log'}", file=sys.stderr)
        return 1
    try:
        values = {name: float(text) for name, text in found.items()}
        gain = measure.gain_db(measure.load(folder / "noise_tran.dat"), 4e9, 10e6, 200e-9, 300e-9)
        nf, f_rf = nf_dsb(values["s_rf"], values["h_p"], values["h_n"], values["s_if"], gain, temp_c)
    except (ValueError, measure.MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: nf_dsb_db is an estimate from .noise at the LO balance point, not a periodic noise analysis")
    print(f"nf_rf_db = {f_rf:.4g}")
    print(f"s_if_nv = {math.sqrt(values['s_if']) * 1e9:.4g}")
    print(f"gain_db = {gain:.4g}")
    print(f"nf_dsb_db = {nf:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
