#!/usr/bin/env python3
"""Which mismatch sets jolmix's IIP2: the iip2 bench's signed IM2 at -30 dBm a tone, on the schematic
without mismatch, under one small imbalance at a time; each sensitivity times its devices' sigma
from the kit gives that group's share of the IM2's spread across samples."""
import concurrent.futures
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import offset  # noqa: E402
import spice  # noqa: E402

BLOCKS = ["jolmix_gm", "jolmix_quad", "jolmix_load", "jolmix_core", "jolmix_buf", "jolmix"]
STEP_V = 1e-3
STEP_R = 0.01
TONES = (4.0e9, 4.02e9)
IF_TONES = (60e6, 80e6)
F_IM2 = 20e6
WINDOW = (75e-9, 125e-9)

# group: (block, instance, kind, devices in the group with the same sensitivity by symmetry)
GROUPS = {
    "switch": ("jolmix_quad", "xsa1", "gate", 4),
    "pair_source": ("jolmix_quad", "xmsa", "gate", 2),
    "transconductor": ("jolmix_gm", None, "gate", 2),
    "load": ("jolmix_load", "xrlp", "length", 2),
    "follower": ("jolmix_buf", "xfp", "gate", 2),
    "buffer_source": ("jolmix_buf", "xsp", "gate", 2),
    "cmfb_input": ("jolmix_load", "xm1a", "gate", 4),
}


def renamed(text):
    """Block text with every block of the core, the buffer and the top renamed NAME_s."""
    for name in sorted(BLOCKS, key=len, reverse=True):
        text = re.sub(rf"(?i)\b{name}\b", f"{name}_s", text)
    return text


def block_text(name):
    path = ROOT / "ip" / f"{name}.spice"
    lines = [line for line in path.read_text().split("\n") if not line.lower().startswith(".include")]
    return "\n".join(lines)


def transconductor_device():
    """The transconductor device driven from rfp's side (the gate node gp)."""
    devices = offset.instances(ROOT / "ip" / "jolmix_gm.spice", "jolmix_gm")
    for name, (nodes, model, _) in devices.items():
        if "nfet" in model and nodes[1].lower() == "gp":
            return name
    raise spice.ModelError("ip/jolmix_gm.spice: no nfet with its gate on gp")


def perturbed(block, instance, kind, amount):
    """One block's text with one imbalance: a DC source in series with a gate, or a longer resistor side."""
    out = []
    for line in block_text(block).split("\n"):
        words = line.split()
        name = words[0].lower() if words else ""
        if kind == "gate" and name == instance:
            gate = words[2]
            words[2] = "pert_gate"
            out.append(" ".join(words))
            out.append(f"Vpert pert_gate {gate} dc {amount:g}")
        elif kind == "length" and name.startswith(instance):
            out.append(re.sub(r"(?i)\bL=([0-9.eE+-]+)", lambda m: f"L={float(m.group(1)) * (1 + amount):.6g}", line))
        else:
            out.append(line)
    return "\n".join(out)


def bench_body():
    """benches/iip2.sp at its high level alone, on the renamed top."""
    text = (ROOT / "benches" / "iip2.sp").read_text()
    lines = [line for line in text.split("\n")[1:] if not line.lower().startswith(".include")]
    body = "\n".join(lines)
    body = re.sub(r"(?m)^(Xdut .*) jolmix\s*$", r"\1 jolmix_s", body)
    body = re.sub(r"\blevel=0\.5623\b", "level=1", body)
    body = re.sub(r"(?s)\nalterparam level=1.*?\.endc", "\n.endc", body)
    body = body.replace("iip2_low.dat", "iip2_sens.dat")
    if "jolmix_s" not in body or "level=1" not in body or "alterparam" in body:
        raise spice.ModelError("benches/iip2.sp no longer has the lines that this script rewrites")
    return body


def deck(corner, group=None, amount=0.0):
    texts = {name: block_text(name) for name in BLOCKS}
    if group is not None:
        block, instance, kind, _ = GROUPS[group]
        texts[block] = perturbed(block, instance or transconductor_device(), kind, amount)
    blocks = "\n".join(renamed(texts[name]) for name in BLOCKS)
    return f"* jolmix iip2 sensitivity: {group or 'none'}\n.include {corner.header}\n.include {corner.netlist}\n{blocks}\n{bench_body()}\n.end\n"


def run(corner, group, amount):
    label = group or "nominal"
    folder = corner.folder / label
    folder.mkdir(exist_ok=True)
    sub = spice.Corner.__new__(spice.Corner)
    sub.__dict__.update(corner.__dict__, folder=folder)
    sub.run(label, deck(corner, group, amount))
    columns = sub.load("iip2_sens.dat")
    e, _, _ = spice.measured(spice.measure.im2, columns, TONES, IF_TONES, F_IM2, *WINDOW)
    return e


def device_sigma(corner, group):
    """Sigma of the group's one parameter for one device: V for a threshold, relative for a load side."""
    block, instance, kind, _ = GROUPS[group]
    devices = offset.instances(ROOT / "ip" / f"{block}.spice", block)
    coefficients = offset.mismatch_coefficients(corner.header)
    if kind == "gate":
        _, model, params = devices[instance or transconductor_device()]
        return offset.sigma_vt(coefficients[model], params["w"], params["l"])
    side = {name: value for name, value in devices.items() if name.startswith(instance)}
    _, width, length = offset.same_size(side)
    r_head, r_body = offset.head_body(corner.header, width, length)
    segment = offset.resistor_sigma(width, length, coefficients["res_body"], coefficients["res_head"], r_head, r_body)
    return offset.network_sigma(segment, len(side))


def main():
    try:
        corner = spice.Corner()
        jobs = [(None, 0.0)] + [(group, STEP_R if GROUPS[group][2] == "length" else STEP_V) for group in GROUPS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda job: run(corner, *job), jobs))
        nominal = results[0]
        print("iip2_sens: schematic without mismatch, -30 dBm a tone; one imbalance at a time")
        print(f"im2_nominal_uv = {nominal * 1e6:.4g}")
        total = 0.0
        for (group, amount), e in zip(jobs[1:], results[1:]):
            sensitivity = (e - nominal) / amount
            share = abs(sensitivity) * device_sigma(corner, group) * math.sqrt(GROUPS[group][3])
            total += share ** 2
            unit = "uv_per_pct" if GROUPS[group][2] == "length" else "uv_per_mv"
            scale = 1e6 * (1e-2 if unit == "uv_per_pct" else 1e-3)
            print(f"sens_{group}_{unit} = {sensitivity * scale:.4g}")
            print(f"sigma_{group}_uv = {share * 1e6:.4g}")
        print(f"sigma_total_uv = {math.sqrt(total) * 1e6:.4g}")
    except spice.ModelError as error:
        print(f"iip2_sens: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
