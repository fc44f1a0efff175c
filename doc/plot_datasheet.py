# Datasheet plots from a sign-off run

import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
LIMITS = os.path.join(ROOT, "signoff", "chargepump.limits.toml")
LOOPS = {"dump": ("pm_dump_buffer", "dump-node buffer"), "replica": ("pm_replica", "replica loop")}

# 16 cm wide at 150 dpi
WIDTH_IN = 6.3
DPI = 150


class PlotError(Exception):
    pass


def say(message):
    print(f"plot_datasheet: {message}", flush=True)


# run folder

def read_values(run):
    """Rows of spec/values.csv as dictionaries."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = reader.fieldnames or []
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    missing = {"row", "where", "value", "unit", "netlist"} - set(header)
    if missing:
        raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
    for number, row in enumerate(rows, start=2):
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}:{number}: value {row['value']!r} is not a number") from error
    return rows


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error


def corner_supplies(limits):
    supplies = {corner.get("name"): corner.get("vdd") for corner in limits.get("corner", [])}
    for corner in CORNERS:
        if not isinstance(supplies.get(corner), (int, float)):
            raise PlotError(f"the specification has no supply for corner {corner}")
    return {corner: float(supplies[corner]) for corner in CORNERS}


def row_points(limits, name):
    """Every combination of a row's swept parameters, keys in alphabetical order."""
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise PlotError(f"the specification has {len(rows)} rows named {name}")
    sweep = rows[0].get("at", {})
    points = [()]
    for key in sorted(sweep):
        values = sweep[key] if isinstance(sweep[key], list) else [sweep[key]]
        points = [point + ((key, float(value)),) for point in points for value in values]
    return points


def folder_name(corner, point):
    """signoff names a run folder by its corner and parameters, as typical_vout_frac_0.5."""
    return corner + "".join(f"_{key}_{value:g}" for key, value in point)


def where_name(corner, point):
    return " ".join([corner] + [f"{key}={value:g}" for key, value in point])


def row_value(values, row, where):
    found = [entry["value"] for entry in values if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise PlotError(f"values.csv has {len(found)} {row} rows at {where}")
    return found[0]


def check_row(values, row, where, figure, folder):
    """The plot must show the figure that the row judged."""
    value = row_value(values, row, where)
    if not math.isclose(value, figure, rel_tol=1e-4, abs_tol=1e-9):
        raise PlotError(f"{folder}: {row} {figure:.6g} from the tables, but values.csv has {value:.6g}")


def output_voltage(vout_frac, vdd):
    """The benches place cpout at 0.42 V plus a fraction of the output range."""
    return post.RANGE_MARGIN + vout_frac * (vdd - 2 * post.RANGE_MARGIN)


def run_folder(run, bench, name):
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} run {name}: {folder} is missing")
    return folder


def netlist_label(folders):
    """Which cells were extracted, from the title above each .subckt in cells.spice; every run must agree."""
    labels = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        try:
            with open(path) as handle:
                lines = [line.strip() for line in handle if line.strip()]
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error}") from error
        extracted, schematic = [], []
        for title, line in zip(lines, lines[1:]):
            fields = line.split()
            if fields[0].lower() != ".subckt" or len(fields) < 2 or not title.startswith("*"):
                continue
            title = title[1:].strip()
            if title.startswith(f"{fields[1]}, extracted"):
                extracted.append(title.replace(",", ""))
            elif title == fields[1]:
                schematic.append(title)
        if not extracted and not schematic:
            raise PlotError(f"{path}: no titled cells")
        label = ", ".join(sorted(extracted)) or "schematic"
        if extracted and schematic:
            label += ", other cells schematic"
        labels.add(label)
    if len(labels) != 1:
        raise PlotError(f"the runs of one plot used different netlists: {'; '.join(sorted(labels))}")
    return labels.pop()


def read_model(path, names):
    """A model curve written as CSV, with the named columns and vout rising."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    if [name for name in names if name not in header]:
        raise PlotError(f"{path}: header {','.join(header)}, expected {','.join(names)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(reader, start=1):
        for name in names:
            try:
                columns[name].append(float(row[name]))
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path}: data row {number}: {name} {row[name]!r} is not a number") from error
    curve = {name: np.array(values) for name, values in columns.items()}
    if curve[names[0]].size < 2:
        raise PlotError(f"{path}: fewer than two points")
    if not all(np.all(np.isfinite(values)) for values in curve.values()):
        raise PlotError(f"{path}: values that are not finite")
    if not np.all(np.diff(curve[names[0]]) > 0):
        raise PlotError(f"{path}: {names[0]} is not rising")
    return curve


# mismatch against vout

def from_tables(folder, reader, *arguments):
    """Call a reader of the bench tables, naming the run folder in its errors."""
    try:
        return reader(folder, *arguments)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from error


def mismatch_tables(folder):
    """Signed UP/DN mismatch in percent over the match bench's sweep."""
    post.match(folder)
    up_table = post.table(folder, "match_up.txt")
    down_table = post.table(folder, "match_down.txt")
    vout = measure.column(up_table, "v-sweep")
    if not np.allclose(vout, measure.column(down_table, "v-sweep")):
        raise measure.MeasureError("the UP and DN sweeps differ")
    up = measure.column(up_table, "i(vhold)")
    down = measure.column(down_table, "i(vhold)")
    return vout, measure.mismatch_percent(up, down)


def read_mismatch(run, values, limits):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(run, "match", corner)
        say(f"reading {folder}")
        vout, percent = from_tables(folder, mismatch_tables)
        check_row(values, "mismatch_range", corner, float(np.max(np.abs(percent))), folder)
        model_path = os.path.join(run, "spec", "model", corner, "mismatch.csv")
        say(f"reading {model_path}")
        model = read_model(model_path, ["vout_v", "transistor_pct", "model_pct"])
        curves[corner] = {"folder": folder, "vout": vout, "percent": percent, "model": model}
    netlist = netlist_label([curve["folder"] for curve in curves.values()])
    return {"curves": curves, "netlist": netlist}


# net charge against vout

def read_charge(run, values, limits):
    supplies = corner_supplies(limits)
    curves = {}
    for corner in CORNERS:
        vout, charges, folders = [], [], []
        for point in row_points(limits, "net_charge"):
            if [key for key, _ in point] != ["vout_frac"]:
                swept = ", ".join(key for key, _ in point)
                raise PlotError(f"net_charge sweeps {swept}, expected vout_frac alone")
            folder = run_folder(run, "charge", folder_name(corner, point))
            say(f"reading {folder}")
            charge = from_tables(folder, post.charge)["net_fc"]
            check_row(values, "net_charge", where_name(corner, point), charge, folder)
            vout.append(output_voltage(point[0][1], supplies[corner]))
            charges.append(charge)
            folders.append(folder)
        model_path = os.path.join(run, "spec", "model", corner, "charge.csv")
        say(f"reading {model_path}")
        model = read_model(model_path, ["vout_v", "model_fc"])
        order = np.argsort(vout)
        curves[corner] = {"folders": folders, "vout": np.array(vout)[order],
                          "charge": np.array(charges)[order], "model": model}
    netlist = netlist_label([folder for curve in curves.values() for folder in curve["folders"]])
    return {"curves": curves, "netlist": netlist}


# Monte Carlo at mid-rail

def read_mc(run, values, limits):
    rows = [row for row in limits.get("spec", []) if row.get("name") == "mismatch_random"]
    if len(rows) != 1 or not isinstance(rows[0].get("samples"), int):
        raise PlotError("the specification has no sample count for mismatch_random")
    count = rows[0]["samples"]
    limits_pct = [rows[0][side] for side in ("min", "max") if side in rows[0]]

    # one folder a sample, numbered from 1
    say(f"reading {count} samples in {os.path.join(run, 'spec', 'mc')}")
    folders, percent = [], []
    for number in range(1, count + 1):
        folder = run_folder(run, "mc", f"typical_sample_{number}")
        folders.append(folder)
        percent.append(from_tables(folder, post.mc)["mismatch_pct"])
    extra = os.path.join(run, "spec", "mc", f"typical_sample_{count + 1}")
    if os.path.exists(extra):
        raise PlotError(f"{extra} is beyond the {count} samples of the specification")

    # the row holds mean - 3 sigma and mean + 3 sigma, sigma of the sample (n - 1)
    percent = np.array(percent)
    mean, sigma = float(np.mean(percent)), float(np.std(percent, ddof=1))
    where = f"typical, 3sigma of {count} samples"
    found = sorted(entry["value"] for entry in values
                   if entry["row"] == "mismatch_random" and entry["where"] == where)
    expected = [mean - 3 * sigma, mean + 3 * sigma]
    if len(found) != 2 or not np.allclose(found, expected, rtol=1e-4, atol=1e-9):
        raise PlotError(f"values.csv has mismatch_random {found} at {where}, "
                        f"the samples give {expected[0]:.6g} and {expected[1]:.6g}")
    return {"percent": percent, "mean": mean, "sigma": sigma, "limits": limits_pct,
            "netlist": netlist_label(folders)}


# loop gains

def loop_tables(folder, loop):
    """Frequency, loop gain T, crossover and margin of one amplifier."""
    frequency, gain = post.loop_curve(folder, loop)
    crossover, margin = measure.phase_margin(frequency, gain)
    return {"frequency": frequency, "gain": gain, "crossover": crossover, "margin": margin}


def worst_point(margins):
    """Key of the least phase margin."""
    if not margins:
        raise PlotError("no phase margins to compare")
    return min(margins, key=lambda key: margins[key])


def read_loops(run, values, limits):
    chosen = {}
    for corner in CORNERS:
        say(f"reading the stability runs at {corner}")
        for loop, (row, _) in LOOPS.items():
            curves = {}
            for point in row_points(limits, row):
                folder = run_folder(run, "stability", folder_name(corner, point))
                curve = from_tables(folder, loop_tables, loop)
                check_row(values, row, where_name(corner, point), curve["margin"], folder)
                curve["folder"] = folder
                curve["where"] = where_name(corner, point)
                curves[point] = curve
            curve = curves[worst_point({point: curve["margin"] for point, curve in curves.items()})]
            say(f"{curve['where']}: least {row} of {len(curves)} points, {curve['margin']:.1f} deg")
            chosen[(corner, loop)] = curve
    netlist = netlist_label([curve["folder"] for curve in chosen.values()])
    return {"curves": chosen, "netlist": netlist}


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 6.5})
    return plt


def save(plt, fig, outdir, name):
    from PIL import Image

    # a 256-colour palette keeps line plots to a third of their RGBA size
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    path = os.path.join(outdir, name)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def caption(run, netlist):
    return f"sign-off run {os.path.basename(os.path.normpath(run))}, {netlist}"


def plot_against_vout(curves, run, outdir, netlist, figure, model_column, ylabel, title, name,
                      magnitude=False):
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(WIDTH_IN, 3.0), layout="constrained")
    for corner, curve in curves.items():
        axes.plot(curve["vout"], curve[figure], "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}, transistors")
        model = curve["model"][model_column]
        axes.plot(curve["model"]["vout_v"], np.abs(model) if magnitude else model, "--",
                  color=COLOURS[corner], label=f"{corner}, model")
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{caption(run, netlist)}", fontsize=8)
    axes.legend(ncol=3)
    save(plt, fig, outdir, name)


def plot_mismatch(inputs, run, outdir):
    plot_against_vout(inputs["curves"], run, outdir, inputs["netlist"], "percent", "model_pct",
                      "(Iup - Idn) / Icp (%)",
                      "UP/DN mismatch against output voltage", "mismatch.png")


def plot_charge(inputs, run, outdir):
    plot_against_vout(inputs["curves"], run, outdir, inputs["netlist"], "charge", "model_fc",
                      "|net charge| per cycle (fC)",
                      "Net charge per cycle at 625 MHz in lock", "net_charge.png", magnitude=True)


def plot_mc(samples, run, outdir):
    percent, mean, sigma = samples["percent"], samples["mean"], samples["sigma"]
    plt = pyplot()
    fig, axes = plt.subplots(figsize=(WIDTH_IN, 2.6), layout="constrained")
    axes.hist(percent, bins=12, color="tab:blue", alpha=0.7, label=f"transistors, {percent.size} samples")
    axes.axvline(mean, color="black", label=f"mean {mean:.3g} %")
    for side in (-1, 1):
        axes.axvline(mean + side * 3 * sigma, color="tab:red", linestyle="--",
                     label=f"mean \u00b1 3 sigma ({mean - 3 * sigma:.3g} to {mean + 3 * sigma:.3g} %)"
                     if side > 0 else None)
    bounds = " and ".join(f"{value:g}" for value in samples["limits"])
    for number, limit in enumerate(samples["limits"]):
        axes.axvline(limit, color="gray", linestyle=":", label=f"limits {bounds} %" if number == 0 else None)
    axes.set_xlabel("(Iup - Idn) / Icp at mid-rail (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"Random UP/DN mismatch at typical\n{caption(run, samples['netlist'])}", fontsize=8)
    axes.legend(loc="upper left")
    save(plt, fig, outdir, "mismatch_mc.png")


def plot_loops(inputs, run, outdir):
    chosen = inputs["curves"]
    plt = pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(WIDTH_IN, 4.4), sharex=True, layout="constrained")
    for column, (loop, (_, title)) in enumerate(LOOPS.items()):
        magnitude, phase = axes[0][column], axes[1][column]
        for corner in CORNERS:
            curve = chosen[(corner, loop)]
            colour = COLOURS[corner]
            degrees = np.degrees(np.unwrap(np.angle(curve["gain"])))
            magnitude.semilogx(curve["frequency"], 20 * np.log10(np.abs(curve["gain"])), color=colour,
                               label=curve["where"])
            magnitude.plot(curve["crossover"], 0, "o", color=colour, markersize=3)

            # margin drawn as a bar from the phase at crossover down to -180 degrees
            at = np.interp(np.log10(curve["crossover"]), np.log10(curve["frequency"]), degrees)
            phase.semilogx(curve["frequency"], degrees, color=colour,
                           label=f"PM {curve['margin']:.1f} deg at {curve['crossover'] / 1e6:.3g} MHz")
            phase.plot([curve["crossover"]] * 2, [at, at - curve["margin"]], color=colour, linewidth=2.5)
        phase.axhline(-180, color="gray", linewidth=0.8)
        magnitude.set_title(f"{title}, transistors", fontsize=8)
        magnitude.set_ylabel("|T| (dB)")
        phase.set_ylabel("phase of T (deg)")
        phase.set_xlabel("frequency (Hz)")
        magnitude.legend(loc="lower left")
        phase.legend(loc="lower left")
    title = "Loop gains at the least phase margin of each corner"
    fig.suptitle(f"{title}\n{caption(run, inputs['netlist'])}", fontsize=8)
    save(plt, fig, outdir, "loop_gain.png")


PLOTS = {"mismatch": (read_mismatch, plot_mismatch), "net_charge": (read_charge, plot_charge),
         "mismatch_mc": (read_mc, plot_mc), "loop_gain": (read_loops, plot_loops)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", nargs="?", default=os.path.join("build", "signoff", "chargepump"))
    parser.add_argument("outdir", nargs="?", default=os.path.join("doc", "plots"))
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    arguments = parser.parse_args(argv)
    wanted = [name for name in arguments.only.split(",") if name]
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown or not wanted:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")

    try:
        # read every input first, so that no plot is drawn from part of a run
        say(f"reading {arguments.run}")
        values = read_values(arguments.run)
        limits = read_limits()
        inputs = {name: PLOTS[name][0](arguments.run, values, limits) for name in wanted}

        # draw
        os.makedirs(arguments.outdir, exist_ok=True)
        for name in wanted:
            PLOTS[name][1](inputs[name], arguments.run, arguments.outdir)
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    say(f"wrote {len(wanted)} plots to {arguments.outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
