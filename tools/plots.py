#!/usr/bin/env python3
"""The datasheet's plots (doc/*.png), drawn from a signoff run of signoff/jolmix.toml and the recorded runs."""
import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#ff7f0e", "ff_hot": "#d62728",
           "ff_hot_temp_-20": "#9467bd"}


def printed(path):
    """The `name = number` lines of a log."""
    text = pathlib.Path(path).read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$", text)}


def model_curves(run, corner):
    """The model's curves that the model bench wrote at a corner, by quantity."""
    curves = {}
    with open(run / "spec" / "model" / corner / "model_curves.csv") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(row["quantity"], []).append((float(row["f_hz"]), float(row["value"])))
    return {name: np.array(points) for name, points in curves.items()}


def figure(width=6.0, height=3.6):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, color="#dddddd")
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"plots: wrote {path}")


def gain_rf(run, records, out):
    fig, axis = figure()
    for corner in CORNERS:
        values = printed(records / "flat" / "spec" / "flat" / corner / "post.log")
        f = sorted(int(key.split("_")[1]) for key in values if re.fullmatch(r"gain_\d+_db", key))
        axis.plot(np.array(f) / 1e3, [values[f"gain_{mhz}_db"] for mhz in f], "o", color=COLOURS[corner],
                  label=f"{corner}, extracted")
        curve = model_curves(run, corner)["gain_rf_db"]
        axis.plot(curve[:, 0] / 1e9, curve[:, 1], "-", color=COLOURS[corner], lw=1, label=f"{corner}, model")
    axis.axhline(5, color="k", lw=0.8, ls="--")
    axis.set_xlabel("RF (GHz), IF 10 MHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "gain_rf.png")


def gain_if(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        values = printed(run / "spec" / "conv" / corner / "post.log")
        axis.plot([10, 264], [values["gain_db"], values["gain_if264_db"]], "o", color=COLOURS[corner],
                  label=f"{corner}, extracted")
        curve = model_curves(run, corner)["gain_if_db"]
        axis.semilogx(curve[:, 0] / 1e6, curve[:, 1], "-", color=COLOURS[corner], lw=1, label=f"{corner}, model")
    axis.set_xlabel("IF (MHz), RF 5.0 GHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "gain_if.png")


def two_tone(run, records, out):
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 3.4), dpi=100, sharey=True)
    for axis, corner in zip(axes, ["tt", "ss_cold", "ff_hot"]):
        folder = records / f"twotone-{corner}" / "spec" / "twotone" / corner
        levels, tones, im3 = [-35.0, -30.0], [], []
        for name in ("twotone_low.dat", "twotone_high.dat"):
            data = measure.load(folder / name)
            t = data[next(iter(data))]
            diff = data["v(outp)"] - data["v(outn)"]
            tones.append(np.mean([abs(measure.dft(t, diff, f, 200e-9, 300e-9)) for f in (50e6, 60e6)]))
            im3.append(max(abs(measure.dft(t, diff, f, 200e-9, 300e-9)) for f in (40e6, 70e6)))
        model = printed(run / "spec" / "model" / corner / "command.log")
        p = np.linspace(-45, model["iip3_dbm"] + 5, 50)
        # the model's lines start from the transistors' fundamental at the low level
        fund0 = 20 * np.log10(tones[0])
        axis.plot(p, fund0 + (p - levels[0]), "-", color="#1f77b4", lw=1, label="model, tone")
        axis.plot(p, fund0 + (p - levels[0]) - 2 * (model["iip3_dbm"] - p), "-", color="#d62728", lw=1,
                  label="model, IM3")
        axis.plot(levels, 20 * np.log10(tones), "o", color="#1f77b4", label="extracted, tone")
        axis.plot(levels, 20 * np.log10(im3), "s", color="#d62728", label="extracted, IM3")
        axis.axvline(model["iip3_dbm"], color="k", lw=0.8, ls="--")
        axis.set_title(f"{corner}: model IIP3 {model['iip3_dbm']:.1f} dBm", fontsize=9)
        axis.set_xlabel("input power a tone (dBm)")
        axis.grid(True, color="#dddddd")
    axes[0].set_ylabel("differential output (dBV peak)")
    axes[0].legend(fontsize=7)
    save(fig, out / "twotone.png")


def offset(run, out):
    samples = []
    for folder in sorted((run / "spec" / "offset").glob("tt_sample_*")):
        samples.append(printed(folder / "run.log")["vos_mv"])
    if len(samples) < 2:
        raise SystemExit("plots: no offset samples in the run")
    model = printed(run / "spec" / "model" / "tt" / "command.log")["vos_sigma_mv"]
    fig, axis = figure()
    axis.hist(samples, bins=10, color="#9ecae1", edgecolor="#3182bd",
              label=f"extracted, {len(samples)} samples, sigma {np.std(samples, ddof=1):.2f} mV")
    x = np.linspace(-4 * model, 4 * model, 200)
    width = (max(samples) - min(samples)) / 10
    axis.plot(x, len(samples) * width * np.exp(-x ** 2 / (2 * model ** 2)) / (model * math.sqrt(2 * math.pi)),
              "-", color="#d62728", lw=1, label=f"model, sigma {model:.2f} mV")
    axis.set_xlabel("IF DC offset at the outputs, LO 4 GHz, tt (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    save(fig, out / "offset.png")


def cmfb(run, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    for folder in sorted((run / "spec" / "cmfb").iterdir()):
        one, two = measure.load(folder / "tian1.dat"), measure.load(folder / "tian2.dat")
        f = one[next(iter(one))]
        loop = measure.tian(measure.complex_column(one, "va"), measure.complex_column(two, "ib"))
        label = folder.name.replace("_temp_-20", " at -20 C")
        magnitude.semilogx(f, 20 * np.log10(abs(loop)), color=COLOURS.get(folder.name, "k"), lw=1, label=label)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS.get(folder.name, "k"), lw=1)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, color="#dddddd")
    magnitude.legend(fontsize=7)
    save(fig, out / "cmfb_loop.png")


def startup(run, records, out):
    fig, (step, ramp) = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=100)
    for corner in CORNERS:
        data = measure.load(run / "spec" / "startup" / corner / "startup.dat")
        t = data[next(iter(data))]
        step.plot(t * 1e6, -data["i(vsup)"] * 1e3, color=COLOURS[corner], lw=1, label=corner)
        data = measure.load(records / "ramp" / "spec" / "ramp" / corner / "ramp.dat")
        t = data[next(iter(data))]
        ramp.plot(t * 1e6, -data["i(vsup)"] * 1e3, color=COLOURS[corner], lw=1, label=corner)
    step.set_xlim(0, 1.0)
    step.set_title("10 ns supply step", fontsize=9)
    ramp.set_title("100 us supply ramp", fontsize=9)
    for axis in (step, ramp):
        axis.set_xlabel("time (us)")
        axis.grid(True, color="#dddddd")
    step.set_ylabel("supply current (mA)")
    step.legend(fontsize=7)
    save(fig, out / "startup.png")


def lo_level(records, out):
    fig, axis = figure()
    sweeps = (("losweep-tt", r"tt_alo_([0-9.]+)", "tt", COLOURS["tt"]),
              ("losweep-tt", r"tt_alo_([0-9.]+)_vdd_1.71", "tt at 1.71 V", "#17becf"),
              ("losweep-ff_lv", r"ff_hot_alo_([0-9.]+)_vdd_1.71", "ff_hot at 1.71 V", COLOURS["ff_hot"]))
    for sweep, pattern, label, colour in sweeps:
        points = []
        for folder in (records / sweep / "spec" / "conv").iterdir():
            level = re.fullmatch(pattern, folder.name)
            if level:
                points.append((4e3 * float(level.group(1)), printed(folder / "post.log")["gain_db"]))
        if len(points) < 2:
            raise SystemExit(f"plots: no LO sweep {pattern} in {records / sweep}")
        points.sort()
        axis.plot(*zip(*points), "o-", color=colour, lw=1, label=f"{label}, extracted")
    axis.axhline(5, color="k", lw=0.8, ls="--")
    axis.axvline(600, color="#999999", lw=0.8, ls=":")
    axis.set_xlabel("LO level (mVpp differential), RF 5.0 GHz, IF 10 MHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7)
    save(fig, out / "gain_lo.png")


def trim_residual(run, out):
    """The trim search's residual at each LO, beside the offset before trim at LO 4 GHz."""
    fig, axis = figure()
    before = [printed(folder / "run.log")["vos_mv"] for folder in sorted((run / "spec" / "offset").glob("tt_sample_*"))]
    bins = np.linspace(-1, 1, 21)
    for f_lo, colour in (("3100000000.0", "#2ca02c"), ("4000000000.0", "#1f77b4"), ("5000000000.0", "#d62728")):
        residual = [printed(folder / "run.log")["vres_mv"]
                    for folder in sorted((run / "spec" / "trim").glob(f"tt_flo_{f_lo}_sample_*"))]
        if len(residual) < 2:
            raise SystemExit(f"plots: no trim samples at LO {f_lo} Hz in the run")
        axis.hist(residual, bins=bins, histtype="step", color=colour, lw=1.5,
                  label=f"LO {float(f_lo) / 1e9:.1f} GHz, sigma {np.std(residual, ddof=1):.2f} mV")
    axis.set_xlabel("IF DC offset after the trim search, 30 samples, tt, extracted (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"before trim at LO 4 GHz: sigma {np.std(before, ddof=1):.2f} mV, "
                   f"{min(before):.1f} to {max(before):.1f} mV", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, out / "trim_residual.png")


PLOTS = {
    "gain_rf": gain_rf,
    "gain_if": lambda run, records, out: gain_if(run, out),
    "twotone": two_tone,
    "offset": lambda run, records, out: offset(run, out),
    "trim_residual": lambda run, records, out: trim_residual(run, out),
    "cmfb": lambda run, records, out: cmfb(run, out),
    "startup": startup,
    "gain_lo": lambda run, records, out: lo_level(records, out),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/jolmix", help="a signoff run of signoff/jolmix.toml")
    parser.add_argument("--records", default="build/records", help="the recorded runs (make twotone, ramp, curves, losweep)")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    args = parser.parse_args()
    run, records, out = pathlib.Path(args.run), pathlib.Path(args.records), pathlib.Path(args.out)
    try:
        for name in args.only or PLOTS:
            PLOTS[name](run, records, out)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"plots: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
