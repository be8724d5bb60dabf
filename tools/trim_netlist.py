#!/usr/bin/env python3
"""Writes ip/jolmix_trim.spice, the offset trim DAC. Its bits and their switches are regular, so they
are typed out here; the sizes and their reasons are the comments below."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PFET, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
BITS = 7


def fingers(count, width=1.0):
    """Junction areas of count fingers of width um, drains inside, by the kit's formulas."""
    if count % 2:
        drains = sources = (count + 1) // 2
    else:
        drains, sources = count // 2, count // 2 + 1
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return f"ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} ps={sources * perimeter:.4g}"


MIN = f"L=0.15 W=0.42 nf=1 {fingers(1, 0.42)}"
# the kit's generator spaces two fingers of L=0.15 at 0.48 um: the inner stripe 0.33 wide, the outer 0.31
SIGN_JUNCTIONS = "ad=0.66 as=1.24 pd=4.66 ps=9.24"
DIODE = "\n".join(
    [f"XDIODE_{k:02d} unit_gate unit_gate vdd vdd {PFET} L=8 W=2 nf=2 {fingers(2)}" for k in range(1, 24)]
    + [f"XDIODE_24 unit_gate unit_gate vdd vdd {PFET} L=8 W=1 nf=1 {fingers(1)}"])
WIDE = f"L=0.15 W=1 nf=1 {fingers(1)}"

HEAD = f"""* jolmix_trim
* written by tools/trim_netlist.py
.subckt jolmix_trim ifp ifn code0 code1 code2 code3 code4 code5 code6 code7 vdd vss vcs

* copy of a pair source
* the pair source's length; W=4: 6 fF on vcs, 3% gain sigma
XCOPY ref vcs vdd vdd {PFET} L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror, four to one
* L=2 at gm/ID 10
XMIRIN ref ref vss vss {NFET} L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMIROUT unit_gate ref vss vss {NFET} L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* unit gate line
* 47 unit fingers: 0.24 uA a finger at tt, 0.28 mV at the outputs
* split as the bits are, so that the layout spreads its fingers over the array
{DIODE}

* bits, 2^k unit fingers each, two a device
* W=1 L=8 a finger, 8 um2 at gm/ID 8: 1.7% current sigma a finger
* W=2 nf=2 keeps the kit's bin of the one-finger lsb, and halves the devices to simulate
"""

SWITCHES = """
* bit switches, to mag when set and to vss when not
* W=1 from bit 4 up: the units keep their V_SD at ss_cold"""

SIGN = f"""
* sign, mag into ifp for code7 = 0 and into ifn for code7 = 1
* W=4: the whole 40 uA of ss_cold with the units' V_SD; 3 fF on each IF node
XI7P codeb7 code7 vdd vdd {PFET} {MIN}
XI7N codeb7 code7 vss vss {NFET} {MIN}
XTOP ifp code7 mag vdd {PFET} L=0.15 W=4 nf=2 {SIGN_JUNCTIONS}
XTON ifn codeb7 mag vdd {PFET} L=0.15 W=4 nf=2 {SIGN_JUNCTIONS}
.ends jolmix_trim
"""


def bit_devices(bit):
    if bit == 0:
        return [f"XB0 bit0 unit_gate vdd vdd {PFET} L=8 W=1 nf=1 {fingers(1)}"]
    count = 1 << (bit - 1)
    width = len(str(count))
    return [f"XB{bit}_{k:0{width}d} bit{bit} unit_gate vdd vdd {PFET} L=8 W=2 nf=2 {fingers(2)}"
            for k in range(1, count + 1)]


def bit_switches(bit):
    size = WIDE if bit >= 4 else MIN
    return [f"XI{bit}P codeb{bit} code{bit} vdd vdd {PFET} {MIN}",
            f"XI{bit}N codeb{bit} code{bit} vss vss {NFET} {MIN}",
            f"XD{bit} bit{bit} code{bit} vss vdd {PFET} {size}",
            f"XS{bit} bit{bit} codeb{bit} mag vdd {PFET} {size}"]


def netlist():
    order = list(reversed(range(BITS)))
    lines = [line for bit in order for line in bit_devices(bit)]
    lines += SWITCHES.split("\n")
    lines += [line for bit in order for line in bit_switches(bit)]
    return HEAD + "\n".join(lines) + "\n" + SIGN


def main():
    path = ROOT / "ip" / "jolmix_trim.spice"
    if sys.argv[1:] == ["--check"]:
        if path.read_text() != netlist():
            print(f"{path} differs from what tools/trim_netlist.py writes", file=sys.stderr)
            return 1
        return 0
    if sys.argv[1:]:
        print("usage: python3 tools/trim_netlist.py [--check]", file=sys.stderr)
        return 2
    path.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
