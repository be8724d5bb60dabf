#!/usr/bin/env python3
"""Recorded trim runs on the trim rows' 30 mismatch samples (seeds 1 to 30, as signoff draws them): the
trim bench's search at LO 4.0 GHz and 27 C, then that code held on the pins (the offset bench's deck)
at LO 3.1 and 5.0 GHz and at 85 C, to show why each band keeps its own code and how far a code drifts
over temperature."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

F_SEARCH = 4.0e9
F_OTHERS = (3.1e9, 5.0e9)
TEMP_HOT = 85
SAMPLES = 30


def trim_body():
    """benches/trim.sp's body with its include and the compiled logic by absolute path."""
    text = (ROOT / "benches" / "trim.sp").read_text()
    lines = [line for line in text.split("\n")[1:] if not line.lower().startswith(".include ../ip/")]
    body = "\n".join(lines)
    body = body.replace(".include cosim.spice", f".include {ROOT / 'benches' / 'cosim.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    if str(ROOT / "benches" / "cosim.spice") not in body or "flo=4e9" not in body:
        raise spice.ModelError("benches/trim.sp no longer has the lines that this script rewrites")
    return body


def pins(code):
    """The code pins tied to vdd or 0 for a signed code."""
    bits = [abs(code) >> k & 1 for k in range(7)] + [int(code < 0)]
    return " ".join("vdd" if bit else "0" for bit in bits)


def held_body(code, f_lo):
    """benches/offset.sp with the code held on the pins, at f_lo."""
    drive = (ROOT / "benches" / "drive.spice").read_text().split("\n")[1:]
    xdut = [k for k, line in enumerate(drive) if line.startswith("Xdut ")]
    if len(xdut) != 1 or " 0 0 0 0 0 0 0 0 vdd 0 jolmix" not in drive[xdut[0]]:
        raise spice.ModelError("benches/drive.spice no longer ties the code pins to 0")
    drive[xdut[0]] = drive[xdut[0]].replace(" 0 0 0 0 0 0 0 0 vdd 0 jolmix", f" {pins(code)} vdd 0 jolmix")
    text = (ROOT / "benches" / "offset.sp").read_text()
    lines = [line for line in text.split("\n")[1:] if not line.lower().startswith(".include")]
    body = "\n".join(lines).replace("flo=4e9", f"flo={f_lo:g}")
    if f"flo={f_lo:g}" not in body:
        raise spice.ModelError("benches/offset.sp no longer sets flo=4e9")
    return "\n".join(drive) + "\n" + body


def sample_corner(corner, seed, temp=None):
    """The corner with mismatch on and the seed of signoff's sample SEED, in a folder of its own;
    temp replaces the header's .temp."""
    text = pathlib.Path(corner.header).read_text()
    for pattern in (r"(?m)^\.param MC_MM_SWITCH=\S+", r"(?m)^\.option seed=\S*", r"(?m)^\.temp\s+\S+"):
        if not re.search(pattern, text):
            raise spice.ModelError(f"{corner.header} has no line {pattern}")
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text)
    text = re.sub(r"(?m)^\.option seed=\S*", f".option seed={seed}", text)
    if temp is not None:
        text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    folder = corner.folder / f"sample_{seed}{'' if temp is None else f'_{temp}c'}"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(text)
    sample = spice.Corner.__new__(spice.Corner)
    sample.__dict__.update(corner.__dict__, header=str(folder / "header.spice"), folder=folder)
    return sample


def one_sample(corner, seed):
    warm, hot = sample_corner(corner, seed), sample_corner(corner, seed, TEMP_HOT)
    found = warm.run("trim40", warm.deck("jolmix trim record: search at LO 4.0 GHz", trim_body()),
                     wanted=["vres_mv", "code"])
    code = int(round(found["code"]))
    figures = {"code": code, "vres_40_mv": found["vres_mv"]}
    for f_lo in F_OTHERS:
        held = warm.run(f"held{f_lo / 1e8:.0f}", warm.deck("jolmix trim record: the 4.0 GHz code held",
                                                             held_body(code, f_lo)), wanted=["vos_mv"])
        figures[f"vres_{f_lo / 1e8:.0f}_with_40_code_mv"] = held["vos_mv"]
    figures["vres_held_27c_mv"] = warm.run("held", warm.deck("jolmix trim record: the code held",
                                                             held_body(code, F_SEARCH)), wanted=["vos_mv"])["vos_mv"]
    figures["vres_held_85c_mv"] = hot.run("held", hot.deck("jolmix trim record: the code held at 85 C",
                                                           held_body(code, F_SEARCH)), wanted=["vos_mv"])["vos_mv"]
    figures["drift_mv"] = figures["vres_held_85c_mv"] - figures["vres_held_27c_mv"]
    figures["vos_85c_mv"] = hot.run("zero", hot.deck("jolmix trim record: code zero at 85 C",
                                                     held_body(0, F_SEARCH)), wanted=["vos_mv"])["vos_mv"]
    return figures


def main():
    try:
        corner = spice.Corner()
        workers = int(os.environ.get("TRIM_RECORDS_JOBS", "8"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda seed: one_sample(corner, seed), range(1, SAMPLES + 1)))
    except spice.ModelError as error:
        print(f"trim_records: {error}", file=sys.stderr)
        return 1
    print("trim_records: seeds 1 to 30 with mismatch, tt; the search at LO 4.0 GHz and 27 C, its code held")
    for seed, figures in enumerate(results, 1):
        print(f"sample {seed}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    for name in results[0]:
        if name == "code":
            continue
        values = [figures[name] for figures in results]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        print(f"{name}_sigma = {sigma:.4g}")
        print(f"{name}_worst = {max(values, key=abs):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
