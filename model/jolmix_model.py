#!/usr/bin/env python3
"""jolmix's model: conversion gain, IF bandwidth, compression, IIP3, offset and DSB noise figure,
from block benches that it runs at the corner that signoff gives."""
import concurrent.futures
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gain  # noqa: E402
import linearity  # noqa: E402
import noise  # noqa: E402
import offset  # noqa: E402
import spice  # noqa: E402

HEADLINE = ("iip3_dbm", "p1db_dbm", "gain_4g_db", "bw_mhz", "vos_sigma_mv", "nf_dsb_db")
IF_CURVE = [10 ** (6 + k / 10) for k in range(31)]


def curves(parameters):
    """The model's gain against RF at IF 10 MHz and against IF at RF 5.0 GHz, for the datasheet."""
    rows = [("gain_rf_db", f_rf, gain.db(parameters.gain(f_rf))) for f_rf in sorted(parameters.gm)]
    rows += [("gain_if_db", f_if, gain.db(parameters.gain(5.0e9, f_if))) for f_if in IF_CURVE]
    return rows


def write_curves(folder, rows):
    with open(folder / "model_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "f_hz", "value"])
        writer.writerows(rows)


def model(corner):
    """Every figure of the model at the corner: the headline first, then each part's."""
    # the parts' block benches are independent decks, each of one thread: run them side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        running = {name: pool.submit(part.measure, corner)
                   for name, part in (("gain", gain), ("linearity", linearity), ("offset", offset), ("noise", noise))}
        measured = {name: future.result() for name, future in running.items()}
    parameters, offset_parameters = measured["gain"], measured["offset"]
    parts = {
        "gain": gain.figures(parameters),
        "linearity": linearity.figures(measured["linearity"]),
        "offset": offset.terms(offset_parameters),
        "trim": offset.trim_terms(offset_parameters, parameters.r_l),
        "noise": noise.figures(measured["noise"]),
    }
    return combine(parts), curves(parameters)


def combine(parts):
    """The headline figures, each from the one part that gives it, then every part's own figures;
    a name that two parts give takes its part's name in front."""
    values = {}
    for name in HEADLINE:
        found = [figures[name] for figures in parts.values() if name in figures]
        if len(found) != 1:
            raise spice.ModelError(f"{len(found)} parts give {name}")
        values[name] = found[0]
    for part, figures in parts.items():
        for name, value in figures.items():
            if name not in HEADLINE:
                values[name if name not in values else f"{part}_{name}"] = value
    return values


def check(corner):
    """The model's gain at RF 4 GHz against a transistor run of the whole mixer at the same corner."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        model_run = pool.submit(gain.measure, corner)
        transistor_run = pool.submit(gain.transistor_gain_db, corner)
        model_db, transistor_db = gain.db(model_run.result().gain()), transistor_run.result()
    return {"err_db": abs(model_db - transistor_db), "err_signed_db": model_db - transistor_db,
            "model_gain_4g_db": model_db, "transistor_gain_4g_db": transistor_db}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["check"]):
        print("usage: python3 model/jolmix_model.py [check]", file=sys.stderr)
        return 2
    try:
        corner = spice.Corner()
        if argv == ["check"]:
            values = check(corner)
        else:
            values, rows = model(corner)
            write_curves(corner.folder, rows)
        for name, value in values.items():
            if not math.isfinite(value):
                raise spice.ModelError(f"{name} is not finite")
    except spice.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: corner {corner.name or '?'}, {'extracted' if corner.extracted else 'schematic'} core; "
          "nf_dsb_db is an estimate from .noise runs, not a periodic noise analysis")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
