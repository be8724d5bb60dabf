"""DSB noise figure of jolmix at IF 10 MHz: an estimate from .noise runs, combined by the mixer's noise equations."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import offset  # noqa: E402
import spice  # noqa: E402

K = 1.380649e-23
T0 = 290.0
R_S = 100.0
F_RF = 4e9
F_LO_TRAN = 3.99e9
F_IF = 10e6
HARMONICS = (3, 5)
PHASES = 24
PARTS = ("rf", "harmonics", "switch", "gate_res", "lo", "if")
# the trim dac at full code, where its units' noise reaches the if node
TOP = offset.TOP.replace(spice.trim(0), spice.trim(127))


def thermal(resistance, temp_k=T0):
    """Open-circuit noise voltage density of a resistor, 4 k T R (V^2/Hz)."""
    return 4 * K * temp_k * resistance


def source_density(h_p, h_n):
    """Noise (V^2/Hz) that the two 50 ohm RF sources at T0 put on a node with transfers h_p, h_n from their EMFs."""
    return thermal(R_S / 2) * (abs(h_p) ** 2 + abs(h_n) ** 2)


def dsb_reference(gain):
    """Output noise (V^2/Hz) of the source's own at T0 in both sidebands: 2 G^2 4 k T0 R_s, G over the EMF."""
    if gain <= 0:
        raise spice.ModelError(f"conversion gain is not positive: {gain}")
    return 2 * gain ** 2 * thermal(R_S)


def noise_factor(shares):
    """F_dsb = 1 + the added noise's shares, each over the source's own in both sidebands."""
    return 1 + sum(shares)


def nf_db(factor):
    """Noise figure in dB of a noise factor."""
    if factor < 1:
        raise spice.ModelError(f"noise factor below 1: {factor}")
    return 10 * math.log10(factor)


def ssb_factor(dsb):
    """SSB noise factor of the same mixer: the image sideband's source noise counts as added."""
    return 2 * dsb


def fourier(samples, k):
    """Complex coefficient of e^{jk theta} of a function sampled uniformly over one period."""
    values = np.asarray(samples, dtype=complex)
    theta = 2 * math.pi * (np.arange(len(values)) + 0.5) / len(values)
    return np.mean(values * np.exp(-1j * k * theta))


def full_period(half):
    """A steering function over a whole LO period from its first half: s(theta + pi) = -s(theta)."""
    half = np.asarray(half, dtype=float)
    return np.concatenate((half, -half))


def harmonic_weights(steering, orders):
    """Each harmonic's conversion over the fundamental's, |c_k| / |c_1|, of a steering function over one period."""
    first = abs(fourier(steering, 1))
    if first == 0:
        raise spice.ModelError("the steering function has no fundamental")
    return {k: abs(fourier(steering, k)) / first for k in orders}


def phase_average(values):
    """Average over LO phases sampled uniformly (midpoints) over a half period."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.ModelError("no finite values to average over the LO phase")
    return float(np.mean(values))


def slow_noise(transfers, density):
    """Output density of a noise far below the LO: |mean transfer over the phases|^2 times its density."""
    return abs(np.mean(np.asarray(transfers, dtype=complex))) ** 2 * density


def switching_transimpedance(z_balance, a_buf, y_balance, y_phases):
    """IF-to-output transimpedance (ohm, differential current in) with the quad's output admittance
    averaged over the LO phase in place of its value at balance."""
    return 1 / (1 / z_balance + (phase_average(y_phases) - y_balance) / a_buf)


def predicted_gain(h_p, h_n, steering, z_t):
    """Conversion gain (output over the EMF) that the model's parts imply: the RF at the pairs' sources
    per volt of differential EMF, (h_p - h_n)/2, times the steering's fundamental |c_1| (A/V), times Z_t/2."""
    return abs(h_p - h_n) / 2 * abs(fourier(steering, 1)) * z_t / 2


def rf_share(added, source):
    """Share of F of noise added at the pairs' sources in the RF band: converted as the signal."""
    if source <= 0:
        raise spice.ModelError("the source's noise at the pairs' sources is not positive")
    return added / source


def harmonic_share(weights, added, source_k, source_1):
    """Share of F of noise at the pairs' sources near the LO's odd harmonics, folded with w_k^2."""
    return sum(weights[k] ** 2 * (added[k] + source_k[k]) for k in weights) / source_1


def output_share(density, gain):
    """Share of F of a noise density at the output (V^2/Hz)."""
    return density / dsb_reference(gain)


def output_nv(share, gain):
    """A share of F as its density at the output (nV/rtHz)."""
    return math.sqrt(share * dsb_reference(gain)) * 1e9


def contributions(log, marker):
    """Per-device output noise densities (V^2/Hz) of the .noise run that follows `echo "section: marker"`."""
    parts = re.split(r"(?m)^section: (\S+)\s*$", log)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if marker not in sections:
        raise spice.ModelError(f"no noise section {marker} in the log")
    found = {}
    for name, text in re.findall(r"(?m)^onoise[._](\S+)\s+=\s+(\S+)\s*$", sections[marker]):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            raise spice.ModelError(f"onoise_{name} = {text!r} is not a number") from None
    total = found.pop("spectrum", None)
    if total is None:
        raise spice.ModelError(f"section {marker}: no onoise_spectrum")
    parents = {name: {name.rsplit(sep, 1)[0] for sep in "._" if sep in name} for name in found}
    devices = {name: value ** 2 for name, value in found.items() if not parents[name] & found.keys()}
    if not devices:
        raise spice.ModelError(f"section {marker}: no per-device noise")
    if abs(sum(devices.values()) - total ** 2) > 0.02 * total ** 2:
        raise spice.ModelError(f"section {marker}: the devices' noise does not add up to onoise_spectrum")
    return devices


def hierarchy(path):
    """Instance names of a noise generator's path, top first, without the element."""
    words = path.split(".")
    return words[1:-1] if len(words) > 1 else [words[0]]


def quad_devices():
    """The quad's instances and ports from ip/jolmix_quad.spice."""
    path = spice.ROOT / "ip" / "jolmix_quad.spice"
    return offset.instances(path, "jolmix_quad"), offset.ports(path, "jolmix_quad")


def gate_chains(devices, gates, ports=frozenset()):
    """Each gate's bias resistor as a chain of resistors in series: gate -> (instance names from the gate
    outward, the far end's node), empty for a gate without one. A joint is an inner node (no port, no
    gate) that two resistor terminals and nothing else touch."""
    touches = {}
    for name, (nodes, model, _) in devices.items():
        for i, node in enumerate(node.lower() for node in nodes):
            touches.setdefault(node, []).append((name, "res" in model and i < 2))
    chains = {}
    for gate in sorted(gates):
        names, node = [], gate
        while True:
            step = [name for name, terminal in touches.get(node, []) if terminal and name not in names]
            if node != gate and (node in ports or node in gates or len(touches[node]) != 2 or len(step) != 1):
                break
            if len(step) > 1:
                raise spice.ModelError(f"gate {gate}: {len(step)} bias resistors on it, not one")
            if not step:
                break
            names.append(step[0])
            node = next((n for n in (n.lower() for n in devices[step[0]][0][:2]) if n != node), node)
        chains[gate] = (names, node)
    return chains


def quad_roles(devices, ports=frozenset()):
    """Role of each quad instance: switch, gate_res, rf (pair sources), or none (caps)."""
    gates = {nodes[1].lower() for nodes, model, _ in devices.values() if "fet" in model and nodes[1].lower().startswith("g")}
    chained = {name for names, _ in gate_chains(devices, gates, ports).values() for name in names}
    roles = {}
    for name, (nodes, model, _) in devices.items():
        nodes = [node.lower() for node in nodes]
        if "fet" in model:
            roles[name] = "switch" if nodes[1] in gates else "rf"
        elif "res" in model:
            roles[name] = "gate_res" if name in chained else "rf"
        else:
            roles[name] = "none"
    return roles, gates


def extracted_roles(netlist):
    """Role of each device of the extracted core, from the nets it touches."""
    roles = {}
    devices = offset.instances(netlist, "jolmix_core")
    switch_gates = {node.lower() for nodes, _, _ in devices.values() for node in nodes
                    if re.fullmatch(r"xquad_g[ab][12]", node.lower())}
    ports = offset.ports(netlist, "jolmix_core")
    chained = {name for names, _ in gate_chains(devices, switch_gates, ports).values() for name in names}
    for name, (nodes, model, _) in devices.items():
        nodes = [node.lower() for node in nodes]
        if "fet" in model:
            gate = nodes[1]
            if re.fullmatch(r"xquad_g[ab][12]", gate):
                roles[name] = "switch"
            elif gate in ("vcs", "vbt", "vbc") or gate.startswith("xgm_"):
                roles[name] = "rf"
            else:
                roles[name] = "if_core"
        elif "res" in model:
            roles[name] = "gate_res" if name in chained else ("rf" if any(n.startswith("xgm_") for n in nodes) else "if_core")
        else:
            roles[name] = "none"
    return roles


def classifier(corner):
    """A function from a noise generator's path in the mixer benches to its part."""
    quad, _ = quad_roles(*quad_devices())
    core = extracted_roles(corner.netlist) if corner.extracted else {}
    blocks = {"xgm": "rf", "xload": "if_core"}

    def part(path):
        names = hierarchy(path)
        top = names[0]
        if top in ("rlop", "rlon"):
            return "lo"
        if top in ("rrfp", "rrfn"):
            return "source"
        if top in ("xlp", "xln"):
            return "rf"
        if top in ("xbuf", "xtrim"):
            return "if"
        if top == "xbias":
            return "bias"
        if top == "xcore" and len(names) > 1:
            if corner.extracted:
                return core.get(names[1], "unknown")
            if names[1] == "xquad" and len(names) > 2:
                return quad.get(names[2], "unknown")
            return blocks.get(names[1], "unknown")
        if top in quad:
            return quad[top]
        return "unknown"
    return part


def by_part(devices, part):
    """Noise densities summed by part."""
    sums = {}
    for path, value in devices.items():
        sums[part(path)] = sums.get(part(path), 0.0) + value
    if "unknown" in sums:
        unknown = sorted(path for path in devices if part(path) == "unknown")
        raise spice.ModelError(f"noise from devices of no known part: {unknown[:5]}")
    return sums


def transient_deck(corner):
    """The mix bench's drive on the blocks: RF 4.000 GHz, LO 3.990 GHz; gain, and the LO-on operating values."""
    nets = [(name, name) for name in ("vcs", "fp", "fn", "ifp", "ifn", "vlo", "vref")]
    nets += [(f"g{p}{n}", corner.inner("xcore", "xquad", f"g{p}{n}")) for p in "ab" for n in "12"]
    means = [net for _, net in nets]
    meas = "\n".join(f"meas tran m{k} avg v({net}) from=200n to=300n\necho \"mean_{key} = $&m{k}\""
                     for k, (key, net) in enumerate(nets))
    ga1, ga2 = means[7], means[8]
    body = f"""{TOP}{offset.drive(F_RF, 2.5e-3, F_LO_TRAN, 0.15)}
{spice.CONTROL}
save v(outp) v(outn) v(rsp) v(rsn) v(rfp) v(rfn) {' '.join(f'v({net})' for net in means)}
tran 2p 300n 0 10p
{meas}
wrdata noise_tran.dat v(outp) v(outn) v(rsp) v(rsn) v(rfp) v(rfn) v({ga1}) v({ga2})
.endc"""
    return corner.deck("jolmix model noise: conversion gain and LO-on operating values", body)


def balance_deck(corner):
    """LO sources at 0 V (every switch at balance): .noise and transfers at the pairs' sources and the output."""
    sa, sb = (corner.inner("xcore", "xquad", net) for net in ("sa", "sb"))
    def transfer(source, key, k):
        return f"""alter @{source}[acmag] = 1
ac lin 1 {k * F_RF} {k * F_RF}
let {key} = v({sa}) - v({sb})
let {key}_re = real({key})
let {key}_im = imag({key})
echo "{key}{k}_re = $&{key}_re"
echo "{key}{k}_im = $&{key}_im"
alter @{source}[acmag] = 0"""

    rf = []
    for k in (1,) + HARMONICS:
        f = k * F_RF
        rf.append(f"""echo "section: sa{k}"
noise v({sa},{sb}) vrfp lin 1 {f} {f} 1
print all
{transfer("vrfp", "hp", k)}
{transfer("vrfn", "hn", k)}
alter @vrfp[acmag] = 1""")
    body = f"""{TOP}{offset.drive(F_RF, 0, F_RF, 0, noisy=False)}
Iinjp 0 ifp dc 0 ac 0
Iinjn ifn 0 dc 0 ac 0
.control
set num_threads=1
{chr(10).join(rf)}
echo "section: out"
noise v(outp,outn) vrfp lin 1 {F_IF} {F_IF} 1
print all
alter @vrfp[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 1 {F_IF} {F_IF}
let zt = mag(v(outp) - v(outn))
let zif = mag(v(ifp) - v(ifn))
echo "zt = $&zt"
echo "zif = $&zif"
.endc"""
    return corner.deck("jolmix model noise: LO at balance, noise at the pairs' sources and the output", body)


def gate_signs(devices, gates):
    """+1 for a gate coupled to lop, -1 for lon."""
    signs = {}
    for nodes, model, _ in devices.values():
        nodes = [node.lower() for node in nodes]
        if "cap" in model and set(nodes) & gates:
            gate = (set(nodes) & gates).pop()
            other = (set(nodes) - gates).pop()
            signs[gate] = {"lop": 1, "lon": -1}[other]
    if set(signs) != gates:
        raise spice.ModelError(f"gates without an LO coupling cap: {sorted(gates - set(signs))}")
    return signs


def admittance(label):
    """Control lines: the quad's differential output admittance at the IF, drains driven +-0.5 V."""
    return f"""alter @vifp[acmag] = 0.5
alter @vifn[acmag] = 0.5
alter @vifn[acphase] = 180
ac lin 1 {F_IF} {F_IF}
let yq = -real(v(ip) - v(in)) / 2
echo "yq_{label} = $&yq"
alter @vifp[acmag] = 0
alter @vifn[acmag] = 0"""


def phase_deck(corner, op, phases=PHASES):
    """The quad on its schematic devices (ip/jolmix_quad.spice), gates held at vlo +- A_LO/2 cos(phase)
    through their own resistors, pair sources at the mixer's vcs, drains held at the IF's DC, sa driven
    at IF for the steering; each phase: .op, .noise of the drains' differential current, .ac."""
    devices, ports = quad_devices()
    roles, gates = quad_roles(devices, ports)
    signs = gate_signs(devices, gates)
    far = {names[-1]: (gate, end) for gate, (names, end) in gate_chains(devices, gates, ports).items() if names}
    lines = []
    for name, (nodes, model, params) in devices.items():
        nodes = [node.lower() for node in nodes]
        if name in far:
            gate, end = far[name]
            nodes = [f"b_{gate}" if node == end else node for node in nodes]
        size = " ".join(f"{key}={value:g}" for key, value in params.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {size}")
    sources = "\n".join(f"Vb_{gate} b_{gate} 0 dc {op['mean_' + gate]} ac 0" for gate in sorted(gates))
    steps = []
    for i in range(phases):
        theta = math.pi * (i + 0.5) / phases
        alters = "\n".join(f"alter @vb_{gate}[dc] = {op['vlo_gate'] + signs[gate] * op['a_lo'] / 2 * math.cos(theta):.6f}"
                           for gate in sorted(gates))
        ac = "\n".join(f"""alter @vb_{gate}[acmag] = 1
ac lin 1 {F_IF} {F_IF}
let h = v(ip) - v(in)
let h_re = real(h)
let h_im = imag(h)
echo "h_{gate}_{i}_re = $&h_re"
echo "h_{gate}_{i}_im = $&h_im"
alter @vb_{gate}[acmag] = 0""" for gate in sorted(gates))
        steps.append(f"""{alters}
op
let ipair = (i(vmp) + i(vmn)) / 2
echo "i_pair_{i} = $&ipair"
echo "section: phase{i}"
noise v(ip,in) iinj lin 1 {F_IF} {F_IF} 1
print all
alter @iinj[acmag] = 1
ac lin 1 {F_IF} {F_IF}
let gd = real((v(ip) - v(in)) / v(sa))
echo "gd_{i} = $&gd"
alter @iinj[acmag] = 0
{admittance(i)}
{ac}""")
    steps.append("\n".join(f"alter @vb_{gate}[dc] = {op['vlo_gate']:.6f}" for gate in sorted(gates))
                 + "\nop\n" + admittance("bal"))
    body = f"""{chr(10).join(lines)}
{sources}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vfp fp 0 {op['mean_fp']}
Vfn fn 0 {op['mean_fn']}
Vcs vcs 0 {op['mean_vcs']}
Rlop lop 0 50
Rlon lon 0 50
Vmp ifp vip 0
Vmn ifn vin 0
Vifp vip 0 dc {op['mean_ifp']} ac 0
Vifn vin 0 dc {op['mean_ifn']} ac 0
Hp ip 0 Vmp 1
Hn in 0 Vmn 1
Iinj 0 sa dc 0 ac 0
.control
set num_threads=1
{chr(10).join(steps)}
.endc"""
    return f"* jolmix model noise: the quad's switches at static LO phases (schematic devices)\n.include {corner.header}\n{body}\n.end\n", sorted(gates)


def run_log(corner, name, text, wanted):
    """Runs a deck; returns its values and its log."""
    values = corner.run(name, text, wanted=wanted)
    return values, (corner.folder / f"{name}.log").read_text()


def operating(corner):
    """The gain transient: G over the EMF and over the pins, and the LO-on operating values."""
    gates = [f"g{p}{n}" for p in "ab" for n in "12"]
    names = ["vcs", "fp", "fn", "ifp", "ifn", "vlo", "vref"] + gates
    op = corner.run("noise_tran", transient_deck(corner), wanted=[f"mean_{name}" for name in names])
    columns = corner.load("noise_tran.dat")
    t = columns[next(iter(columns))]
    def difference(first, second, freq):
        wave = spice.measured(spice.measure.column, columns, first) - spice.measured(spice.measure.column, columns, second)
        return spice.measured(spice.measure.dft, t, wave, freq, 200e-9, 300e-9)

    out = difference("v(outp)", "v(outn)", F_IF)
    emf = difference("v(rsp)", "v(rsn)", F_RF)
    pin = difference("v(rfp)", "v(rfn)", F_RF)
    if abs(out) == 0 or abs(emf) == 0 or abs(pin) == 0:
        raise spice.ModelError("the gain transient has no signal")
    ga1, ga2 = (corner.inner("xcore", "xquad", net) for net in ("ga1", "ga2"))
    a_lo = offset.lo_amplitude(columns, F_LO_TRAN, 200e-9, 300e-9, f"v({ga1})", f"v({ga2})")
    return dict(op, a_lo=a_lo, vlo_gate=float(np.mean([op[f"mean_{g}"] for g in gates])),
                gain=abs(out) / abs(emf), gain_pin=abs(out) / abs(pin))


def balance(corner):
    """The balance bench: noise by part at the pairs' sources and the output, transfers, transimpedance."""
    wanted = [f"{side}{k}_{part}" for k in (1,) + HARMONICS for side in ("hp", "hn") for part in ("re", "im")] + ["zt", "zif"]
    values, log = run_log(corner, "noise_balance", balance_deck(corner), wanted)
    part = classifier(corner)
    return {
        "at_sa": {k: by_part(contributions(log, f"sa{k}"), part) for k in (1,) + HARMONICS},
        "at_out": by_part(contributions(log, "out"), part),
        "h": {k: (complex(values[f"hp{k}_re"], values[f"hp{k}_im"]), complex(values[f"hn{k}_re"], values[f"hn{k}_im"]))
              for k in (1,) + HARMONICS},
        "zt": values["zt"], "zif": values["zif"],
    }


def phases(corner, op):
    """The static-phase bench: noise by part, steering and gate transfers at each phase."""
    deck, gates = phase_deck(corner, op)
    wanted = [f"{name}_{i}" for name in ("gd", "i_pair", "yq") for i in range(PHASES)] + ["yq_bal"]
    wanted += [f"h_{g}_{i}_{p}" for g in gates for i in range(PHASES) for p in ("re", "im")]
    values, log = run_log(corner, "noise_phase", deck, wanted)
    part = classifier(corner)
    noise = [contributions(log, f"phase{i}") for i in range(PHASES)]
    return {
        "gd": [values[f"gd_{i}"] for i in range(PHASES)],
        "yq": [values[f"yq_{i}"] for i in range(PHASES)], "yq_bal": values["yq_bal"],
        "i_pair": float(np.mean([values[f"i_pair_{i}"] for i in range(PHASES)])),
        "per_phase": [by_part(each, part) for each in noise],
        "gate_noise": [{path: value for path, value in each.items() if part(path) == "gate_res"} for each in noise],
        "gate_h": {g: [complex(values[f"h_{g}_{i}_re"], values[f"h_{g}_{i}_im"]) for i in range(PHASES)] for g in gates},
    }


def measure(corner):
    """Runs the three benches and returns the noise model's parameters."""
    op = operating(corner)
    return dict(balance(corner), **phases(corner, op), op=op, gain=op["gain"], gain_pin=op["gain_pin"], a_lo=op["a_lo"])


def gate_resistors():
    """The instance names of the gate resistor (its segments in series) of each switch gate of the quad."""
    devices, ports = quad_devices()
    _, gates = quad_roles(devices, ports)
    return {gate: set(names) for gate, (names, _) in gate_chains(devices, gates, ports).items()}


def gate_resistor_noise(gate_h, gate_noise, resistors):
    """Output-current density (A^2/Hz) of the gate resistors, each a slow noise at its gate's bias."""
    total = 0.0
    for gate, transfers in gate_h.items():
        strongest = int(np.argmax(np.abs(transfers)))
        own = sum(value for path, value in gate_noise[strongest].items() if hierarchy(path)[0] in resistors.get(gate, ()))
        if abs(transfers[strongest]) == 0 or own <= 0:
            raise spice.ModelError(f"no transfer or no noise from the resistor of gate {gate}")
        total += slow_noise(transfers, own / abs(transfers[strongest]) ** 2)
    return total


def shares(params, gain):
    """Each part's share of F_dsb, with the conversion gain G (output over the EMF, at the IF) as an argument."""
    at_sa, h = params["at_sa"], params["h"]
    source = {k: source_density(*h[k]) for k in h}
    added = {k: at_sa[k].get("rf", 0.0) + at_sa[k].get("bias", 0.0) + at_sa[k].get("if", 0.0)
             + at_sa[k].get("if_core", 0.0) for k in at_sa}
    weights = harmonic_weights(full_period(params["gd"]), HARMONICS)
    z_t = switching_transimpedance(params["zt"], params["zt"] / params["zif"], params["yq_bal"], params["yq"])
    current_to_out = (z_t / 2) ** 2
    scale = (z_t / params["zt"]) ** 2
    switch = phase_average([p.get("switch", 0.0) for p in params["per_phase"]])
    lo = phase_average([p.get("lo", 0.0) for p in params["per_phase"]])
    gate = gate_resistor_noise(params["gate_h"], params["gate_noise"], gate_resistors())
    out = params["at_out"]
    return {
        "rf": rf_share(added[1], source[1]),
        "harmonics": harmonic_share(weights, {k: added[k] for k in HARMONICS}, {k: source[k] for k in HARMONICS}, source[1]),
        "switch": output_share(switch * current_to_out, gain),
        "gate_res": output_share(gate * current_to_out, gain),
        "lo": output_share(lo * current_to_out, gain),
        "if": output_share(scale * out.get("if_core", 0.0) + out.get("if", 0.0) + out.get("bias", 0.0), gain),
    }, weights, z_t, predicted_gain(*params["h"][1], full_period(params["gd"]), z_t)


def figures(params):
    """nf_dsb_db and its parts at one corner, by name."""
    gain = params["gain"]
    parts, weights, z_t, gain_model = shares(params, gain)
    factor = noise_factor(parts.values())
    gate_static = phase_average([p.get("gate_res", 0.0) for p in params["per_phase"]])
    balance = params["per_phase"][PHASES // 2]
    values = {"nf_dsb_db": nf_db(factor), "f_dsb": factor}
    values.update({f"share_{name}": parts[name] for name in PARTS})
    values.update({f"out_{name}_nv": output_nv(parts[name], gain) for name in PARTS})
    values.update({
        "out_source_nv": output_nv(1, gain),
        "gain_db": 20 * math.log10(gain),
        "gain_pin_db": 20 * math.log10(params["gain_pin"]),
        "gain_parts_db": 20 * math.log10(gain_model),
        "a_lo_v": params["a_lo"],
        "i_pair_ma": params["i_pair"] * 1e3,
        "zt_balance_ohm": params["zt"],
        "zt_ohm": z_t,
    })
    values.update({f"weight_{k}": weights[k] for k in HARMONICS})
    values.update({
        "share_gate_res_static": output_share(gate_static * (z_t / 2) ** 2, gain),
        "share_switch_balance": output_share(balance.get("switch", 0.0) * (z_t / 2) ** 2, gain),
        "share_gate_res_balance": output_share(balance.get("gate_res", 0.0) * (z_t / 2) ** 2, gain),
    })
    for name, value in values.items():
        if not math.isfinite(value):
            raise spice.ModelError(f"{name} is not finite")
    return values


def main():
    try:
        values = figures(measure(spice.Corner()))
    except spice.ModelError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: nf_dsb_db is an estimate from .noise runs (LO static), not a periodic noise analysis")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
