"""IF DC offset sigma of jolmix at the outputs (differential, LO on, no RF), from sizes and the kit."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
KIT_COEFFICIENTS = {
    "sky130_fd_pr__pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "res_body": "sw_mm_sky130_fd_pr__res_high_po",
    "res_head": "sw_mm_sky130_fd_pr__res_generic_po_head",
}


def subckt_lines(path, subckt):
    """One subcircuit of a SPICE file as lines, its .subckt header first, continuation lines joined;
    empty when the file has no such subcircuit."""
    lines, inside = [], False
    for raw in pathlib.Path(path).read_text().split("\n"):
        line = raw.strip()
        if re.match(rf"(?i)^\.subckt\s+{re.escape(subckt)}\b", line):
            inside = True
            lines = [line]
        elif re.match(r"(?i)^\.ends\b", line):
            inside = False
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return lines


def ports(path, subckt):
    """The port names of one subcircuit in a SPICE file, in lower case."""
    lines = subckt_lines(path, subckt)
    if not lines:
        raise spice.ModelError(f"{path}: no subcircuit {subckt}")
    return {word.lower() for word in lines[0].split()[2:] if "=" not in word}


def instances(path, subckt):
    """Instance lines of one subcircuit in a SPICE file: name -> (nodes, model, params in um)."""
    found = {}
    for line in subckt_lines(path, subckt)[1:]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = {key.lower(): float(value) for key, value in
                  (word.split("=", 1) for word in words if "=" in word)}
        plain = [word for word in words[1:] if "=" not in word]
        found[words[0].lower()] = (plain[:-1], plain[-1].lower(), params)
    if not found:
        raise spice.ModelError(f"{path}: no instances in subcircuit {subckt}")
    return found


def pick(devices, prefix):
    """The devices whose names start with prefix; raises when there are none."""
    chosen = {name: value for name, value in devices.items() if name.startswith(prefix)}
    if not chosen:
        raise spice.ModelError(f"no device named {prefix}*")
    return chosen


def same_size(devices):
    """(model, W, L) shared by every device given; raises when they differ."""
    sizes = {(model, params["w"], params["l"]) for _, model, params in devices.values()}
    if len(sizes) != 1:
        raise spice.ModelError(f"matched devices differ in size: {sorted(devices)}")
    return sizes.pop()


def kit_file(header, name):
    """A model file of the kit that the corner's header includes, found by its file name."""
    for path in re.findall(r"(?mi)^\s*\.include\s+\"?([^\s\"]+)", pathlib.Path(header).read_text()):
        if pathlib.Path(path).name == name:
            return pathlib.Path(path)
    raise spice.ModelError(f"{header} includes no {name}")


def kit_parameter(path, name):
    """A number that the kit file assigns to a parameter (first literal in its expression)."""
    match = re.search(rf"(?m)^\s*\+?\s*(?:\.param\s+)?{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)",
                      pathlib.Path(path).read_text())
    if not match:
        raise spice.ModelError(f"{path}: no value for {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise spice.ModelError(f"{path}: {name} is not a number: {match.group(1)!r}") from None


def mismatch_coefficients(header):
    """Per-device mismatch coefficients of the kit's continuous models: V um for Vt, 1 (or um^0.5) for resistors."""
    path = kit_file(header, "models_global.spice")
    return {key: kit_parameter(path, name) for key, name in KIT_COEFFICIENTS.items()}


def head_body(header, width, length):
    """Head and body resistance (ohm) of one res_high_po segment, by the kit's subcircuit."""
    folder = kit_file(header, "models_global.spice").parent
    rhead_ps = kit_parameter(folder / "models_resistors.spice", "rhead_ps")
    sheet = kit_parameter(folder / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    return rhead_ps / (width + 0.1558), sheet * (length + 0.247) / width


def sigma_vt(coefficient, width, length):
    """Threshold sigma (V) of one device: coefficient (V um) over sqrt(W L) (um)."""
    return coefficient / math.sqrt(width * length)


def pair_sigma(sigma_device):
    """Sigma of the difference of two matched devices."""
    return math.sqrt(2) * sigma_device


def vos_pair(v_ref, dvt_pair, a_lo):
    """IF offset (V) of one current-fed switch pair: (2/pi) V_ref dVt / A_LO, A_LO the differential gate amplitude."""
    if a_lo <= 0:
        raise spice.ModelError(f"LO amplitude at the gates is not positive: {a_lo}")
    return 2 / math.pi * v_ref * dvt_pair / a_lo


def resistor_sigma(width, length, body, head, r_head, r_body):
    """Relative sigma of one res_high_po segment: body over sqrt(W L), head over sqrt(W), weighted by share."""
    body_term = r_body * body / math.sqrt(width * length)
    head_term = r_head * head / math.sqrt(width)
    return math.hypot(body_term, head_term) / (r_head + r_body)


def network_sigma(segment_sigma, segments):
    """Relative sigma of a series-parallel network of equal segments."""
    return segment_sigma / math.sqrt(segments)


def vos_load(v_ref, side_sigma):
    """IF offset (V) from the two load sides: V_ref times their relative difference."""
    return v_ref * pair_sigma(side_sigma)


def follower_gain(gm_follower, gds_follower, gds_source):
    """DC gain of a source follower whose body is its source."""
    return gm_follower / (gm_follower + gds_follower + gds_source)


def vos_buffer(sigma_follower, sigma_source, gm_follower, gds_follower, gm_source, gds_source):
    """Output offset (V) of the two followers and their current sources."""
    conductance = gm_follower + gds_follower + gds_source
    follower = follower_gain(gm_follower, gds_follower, gds_source) * sigma_follower
    source = gm_source * sigma_source / conductance
    return pair_sigma(math.hypot(follower, source))


def vos_total(*terms):
    """Sum in power of independent offset terms."""
    return math.sqrt(sum(term ** 2 for term in terms))


def trim_lsb(i_unit, r_if, a_buf):
    """Output step (V) of one DAC unit: its current into one IF node moves the differential IF by
    i_unit r_if, the followers pass a_buf of it."""
    return i_unit * r_if * a_buf


def trim_residual(lsb):
    """Residual sigma (V) after a noiseless search: the last decision leaves abs(residual) under one
    LSB, uniform, with the sign of the offset, so the residual spreads evenly over +-lsb."""
    return lsb / math.sqrt(3)


def sizes():
    """The sizes that set the offset, from the ip files' instance lines."""
    quad = instances(ROOT / "ip" / "jolmix_quad.spice", "jolmix_quad")
    load = instances(ROOT / "ip" / "jolmix_load.spice", "jolmix_load")
    buf = instances(ROOT / "ip" / "jolmix_buf.spice", "jolmix_buf")
    switches = {name: value for name, value in quad.items() if value[0][1].lower().startswith("g")
                and "pfet" in value[1]}
    pairs = {}
    for name, (nodes, _, _) in switches.items():
        pairs.setdefault(nodes[0].lower(), {})[name] = switches[name]
    if len(pairs) != 2:
        raise spice.ModelError(f"expected two switch pairs, found sources {sorted(pairs)}")
    loads_p = {name: value for name, value in pick(load, "xrl").items() if name.startswith("xrlp")}
    loads_n = {name: value for name, value in pick(load, "xrl").items() if name.startswith("xrln")}
    if len(loads_p) != len(loads_n) or same_size(loads_p) != same_size(loads_n):
        raise spice.ModelError("the two load sides differ")
    trim = instances(ROOT / "ip" / "jolmix_trim.spice", "jolmix_trim")
    diodes = pick(trim, "xdiode")
    diode_models = {model for _, model, _ in diodes.values()}
    if len(diode_models) != 1:
        raise spice.ModelError("ip/jolmix_trim.spice: the unit gate diode's devices differ in model")
    followers = {name: buf[name] for name in buf if buf[name][0][1].lower() in ("ifp", "ifn")}
    sources = {name: buf[name] for name in buf if buf[name][0][1].lower() == "vbp"}
    return {
        "pairs": [same_size(pair) for pair in pairs.values()],
        "load": same_size(loads_p),
        "load_segments": len(loads_p),
        "follower": same_size(followers),
        "source": same_size(sources),
        "trim_diode": (diode_models.pop(), sum(params["nf"] for _, _, params in diodes.values()), sorted(diodes)),
    }


TOP = "\n".join([spice.BIAS, spice.CHOKES, spice.core(), spice.BUFFER, spice.SUPPLY]) + "\n"


def drive(f_rf, a_rf, f_lo, a_lo, noisy=True):
    """The 50 ohm RF and LO sources of the benches (peak EMF a side); ac 1 on rfp for .noise."""
    flag = "" if noisy else " noisy=0"
    return f"""Vrfp rsp 0 dc 0 ac 1 sin(0 {a_rf} {f_rf} 0 0 0)
Rrfp rsp rfp 50{flag}
Vrfn rsn 0 dc 0 sin(0 {a_rf} {f_rf} 0 0 180)
Rrfn rsn rfn 50{flag}
Vlop lsp 0 dc 0 sin(0 {a_lo} {f_lo} 0 0 0)
Rlop lsp lop 50
Vlon lsn 0 dc 0 sin(0 {a_lo} {f_lo} 0 0 180)
Rlon lsn lon 50
"""


def device(instance, name, model):
    """The ngspice name of a kit MOS inside a schematic subcircuit instance."""
    return f"@m.{instance}.{name}.m{model}"


def copies():
    """The buffer's and the trim DAC's schematics as copies on the mixer's own nodes, for the device
    probes: an extracted cell numbers its devices anew, and probes reach only the schematic's names.
    The copies take the mixer's inputs, vbp and vcs through unit-gain sources, so each device sits
    at its operating point in the mixer; they load nothing of it."""
    text = []
    for cell in ("jolmix_buf", "jolmix_trim"):
        for line in (ROOT / "ip" / f"{cell}.spice").read_text().split("\n"):
            if not line.lower().startswith(".include"):
                text.append(re.sub(rf"\b{cell}\b", f"{cell}_copy", line))
    return "\n".join(text + [
        "Ecopy_ifp copy_ifp 0 ifp 0 1", "Ecopy_ifn copy_ifn 0 ifn 0 1",
        "Ecopy_vbp copy_vbp 0 vbp 0 1", "Ecopy_vcs copy_vcs 0 vcs 0 1",
        "xbufcopy copy_ifp copy_ifn copy_outp copy_outn copy_vbp 0 vdd 0 jolmix_buf_copy",
        "xtrimcopy copy_ifp copy_ifn 0 0 0 0 0 0 0 0 vdd 0 copy_vcs jolmix_trim_copy"]) + "\n"


def operating_deck(corner, size, f_lo=4e9, a_lo=0.15, stop=40e-9):
    """LO-on run of the whole mixer, no RF: the buffer's small-signal values (.op), then the gates' LO."""
    ga1, ga2 = (corner.inner("xcore", "xquad", net) for net in ("ga1", "ga2"))
    follower, source = size["follower"][0], size["source"][0]
    probes = "\n".join(
        f"let {key} = {device('xbufcopy', name, model)}[{param}]\necho \"{key} = $&{key}\""
        for key, name, model, param in (
            ("gm_f", "xfp", follower, "gm"), ("gds_f", "xfp", follower, "gds"),
            ("gm_s", "xsp", source, "gm"), ("gds_s", "xsp", source, "gds"), ("id_f", "xfp", follower, "id")))
    diode, _, names = size["trim_diode"]
    probes += "\nlet id_trim = " + " + ".join(f"{device('xtrimcopy', name, diode)}[id]" for name in names)
    probes += "\necho \"id_trim = $&id_trim\""
    body = f"""{TOP}{copies()}{drive(4e9, 0, f_lo, a_lo)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{probes}
tran 2p {stop} 0 10p
meas tran vref_v avg v(vref) from={stop / 2} to={stop}
meas tran vlo_v avg v(vlo) from={stop / 2} to={stop}
meas tran vcm_if avg v(ifp) from={stop / 2} to={stop}
echo "vref_v = $&vref_v"
echo "vlo_v = $&vlo_v"
echo "vcm_if = $&vcm_if"
wrdata offset_gates.dat v({ga1}) v({ga2})
.endc"""
    return corner.deck("jolmix model offset: LO-on operating run", body)


def lo_amplitude(columns, f_lo, t0, t1, first, second):
    """Peak amplitude (V) of first - second at the LO frequency over [t0, t1]."""
    t = columns[next(iter(columns))]
    wave = spice.measured(spice.measure.column, columns, first) - spice.measured(spice.measure.column, columns, second)
    return abs(spice.measured(spice.measure.dft, t, wave, f_lo, t0, t1))


def measure(corner, f_lo=4e9):
    """Runs the LO-on bench and returns the offset's parameters."""
    size = sizes()
    stop = 40e-9
    values = corner.run("offset_op", operating_deck(corner, size, f_lo, stop=stop),
                        wanted=["gm_f", "gds_f", "gm_s", "gds_s", "vref_v", "vlo_v", "vcm_if", "id_trim"])
    ga1, ga2 = (corner.inner("xcore", "xquad", net) for net in ("ga1", "ga2"))
    columns = corner.load("offset_gates.dat")
    t0 = stop - round(stop / 2 * f_lo) / f_lo
    a_lo = lo_amplitude(columns, f_lo, t0, stop, f"v({ga1})", f"v({ga2})")
    return dict(values, a_lo=a_lo, size=size, coefficients=mismatch_coefficients(corner.header),
                header=corner.header)


def terms(params):
    """The offset terms at the outputs (V) from the parameters of measure()."""
    size, coef = params["size"], params["coefficients"]
    v_ref = params["vref_v"]
    quad_pairs = [vos_pair(v_ref, pair_sigma(sigma_vt(coef[model], w, l)), params["a_lo"])
                  for model, w, l in size["pairs"]]
    _, w_load, l_load = size["load"]
    r_head, r_body = head_body(params["header"], w_load, l_load)
    segment = resistor_sigma(w_load, l_load, coef["res_body"], coef["res_head"], r_head, r_body)
    load = vos_load(v_ref, network_sigma(segment, size["load_segments"]))
    follower_model, w_f, l_f = size["follower"]
    source_model, w_s, l_s = size["source"]
    buf = vos_buffer(sigma_vt(coef[follower_model], w_f, l_f), sigma_vt(coef[source_model], w_s, l_s),
                     params["gm_f"], params["gds_f"], params["gm_s"], params["gds_s"])
    a_buf = follower_gain(params["gm_f"], params["gds_f"], params["gds_s"])
    quad = a_buf * vos_total(*quad_pairs)
    load = a_buf * load
    return {"vos_quad_mv": quad * 1e3, "vos_load_mv": load * 1e3, "vos_buf_mv": buf * 1e3,
            "vos_sigma_mv": vos_total(quad, load, buf) * 1e3, "a_buf": a_buf}


def trim_terms(params, r_if):
    """The trim's LSB at the outputs and the residual sigma after a noiseless search (mV), from the
    unit gate diode's current a finger (a unit is one finger) and the IF node's resistance with the LO on."""
    fingers = params["size"]["trim_diode"][1]
    i_unit = abs(params["id_trim"]) / fingers
    a_buf = follower_gain(params["gm_f"], params["gds_f"], params["gds_s"])
    lsb = trim_lsb(i_unit, r_if, a_buf)
    return {"trim_unit_ua": i_unit * 1e6, "trim_lsb_mv": lsb * 1e3, "vos_trim_sigma_mv": trim_residual(lsb) * 1e3}


def main():
    try:
        corner = spice.Corner()
        params = measure(corner)
        figures = terms(params)
    except spice.ModelError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print("offset: model from sizes, the kit's mismatch coefficients and an LO-on run; terms at the outputs")
    for name in ("vos_sigma_mv", "vos_quad_mv", "vos_load_mv", "vos_buf_mv"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"a_lo_v = {params['a_lo']:.4g}")
    print(f"vref_v = {params['vref_v']:.4g}")
    print(f"vcm_if_v = {params['vcm_if']:.4g}")
    print(f"gm_f_ms = {params['gm_f'] * 1e3:.4g}")
    print(f"a_buf = {figures['a_buf']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
