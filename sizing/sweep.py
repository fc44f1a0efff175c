"""Device sweeps for the sizing fits."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
MODEL_LIB = f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/.spiceinit"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gmb", "gds", "cgs", "vdss")

# Geometry grids in um (training and held-out validation)
TRAIN_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
TRAIN_LENGTHS = (0.25, 0.5, 1.0, 2.0)
CHECK_WIDTHS = (1.4, 2.8, 5.6, 11.3, 22.6)
CHECK_LENGTHS = (0.35, 0.7, 1.4)

# Drain-source voltages in V, training and held-out validation
TRAIN_VDS = (0.1, 0.2, 0.4, 0.7, 1.0)
CHECK_VDS = (0.15, 0.3, 0.55, 0.85)

# Gate sweep of every device
VGS_STOP = 1.2
VGS_STEP = 0.005

# Drain currents in A at which the fits are sampled
CURRENTS = tuple(0.5e-6 * 2 ** (k / 2) for k in range(18))
DENSITY_RANGE = (0.02e-6, 20e-6)  # A per um of width

# Saturation voltage limit of the samples
# Samples reach down to the edge of saturation, where the amplifier's NMOS
# cascodes sit. Leaving them out halved the held-out gds error but moved the
# predicted gain 2 dB away from ngspice.
VDSAT_LIMIT = 0.3


def geometries():
    """Return (set, W, L) for every swept device, W and L in um."""
    rows = [("train", w, l) for w in TRAIN_WIDTHS for l in TRAIN_LENGTHS]
    rows += [("check", w, l) for w in CHECK_WIDTHS for l in CHECK_LENGTHS]
    return rows


def drain_voltages():
    """Return (set, VDS) for every sweep deck, VDS in V."""
    return [("train", v) for v in TRAIN_VDS] + [("check", v) for v in CHECK_VDS]


def sample_set(geometry_set, vds_set):
    """A sample is held out when its geometry or its drain voltage is."""
    return "train" if geometry_set == vds_set == "train" else "check"


def junction(width_um):
    """Return ad/as in m2 and pd/ps in m for one unfingered device."""
    extent = 0.34e-6
    width = width_um * 1e-6
    return width * extent, 2 * (width + extent)


def instance_name(index):
    return f"xd{index}"


def vector_name(kind, index, quantity):
    inner = "nsg13_lv_nmos" if kind == "nmos" else "nsg13_lv_pmos"
    return f"@n.{instance_name(index)}.{inner}[{quantity}]"


def write_deck(kind, path, data_file, vds, corner="mos_tt"):
    """Write the DC sweep deck of one device type at one drain voltage."""
    lines = [f"* {kind} sweep for sizing fits at {vds} V", f".lib {MODEL_LIB} {corner}",
             ".option num_threads=1", ".temp 27"]

    # Drain at vds from the source, gate swept by vg
    sign = 1 if kind == "nmos" else -1
    lines.append(f"vd d 0 {sign * vds}")
    lines.append("vg g 0 0" if kind == "nmos" else "vg 0 g 0")
    names = []
    for index, (_, width, length) in enumerate(geometries()):
        area, perimeter = junction(width)
        lines.append(f"{instance_name(index)} d g 0 0 {DEVICES[kind]} w={width}u l={length}u "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        names += [vector_name(kind, index, q) for q in QUANTITIES]

    lines += [".control", "save " + " ".join(names),
              f"dc vg 0 {VGS_STOP} {VGS_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(names), ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return names


def read_table(path):
    """Read a wrdata table with a header row into (names, 2-D array)."""
    text = Path(path).read_text().splitlines()
    if len(text) < 2:
        raise ValueError(f"{path}: no data rows")
    names = text[0].split()
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    return names, np.array(rows)


def sample_at_currents(vgs, curves, currents=CURRENTS):
    """Interpolate gm, gmb, gds and cgs at target drain currents.

    curves holds ids, gm, gmb, gds and cgs against vgs. Returns rows of
    (id, vgs, gm, gmb, gds, cgs, vdss) for every target current reached inside
    the sweep. Interpolation runs on log current, so ids must rise with vgs.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(curves["ids"], dtype=float)
    if vgs.ndim != 1 or ids.shape != vgs.shape or len(vgs) < 3:
        raise ValueError("vgs and ids must be equal 1-D arrays of 3 or more points")
    if np.any(~np.isfinite(ids)) or np.any(ids <= 0):
        raise ValueError("drain current must be positive and finite")
    if np.any(np.diff(ids) <= 0):
        raise ValueError("drain current must rise with vgs")
    log_ids = np.log(ids)
    rows = []
    for current in currents:
        target = math.log(current)
        if not log_ids[0] < target < log_ids[-1]:
            continue
        gate = float(np.interp(target, log_ids, vgs))
        values = [float(np.interp(gate, vgs, np.asarray(curves[q], dtype=float)))
                  for q in ("gm", "gmb", "gds", "cgs", "vdss")]
        rows.append((current, gate, *values))
    return rows


def collect(kind, table_path, vds, vds_set="train"):
    """Turn one raw sweep table at one drain voltage into sample rows for the fits."""
    names, data = read_table(table_path)
    vgs = data[:, 0]
    column = {name: i for i, name in enumerate(names)}
    samples = []
    for index, (group, width, length) in enumerate(geometries()):
        try:
            curves = {q: np.abs(data[:, column[vector_name(kind, index, q)]]) for q in QUANTITIES}
        except KeyError as missing:
            raise ValueError(f"{table_path}: column {missing} missing") from None

        # Drop the flat subthreshold floor where ids is not yet rising
        start = int(np.argmax(curves["ids"] > 1e-10))
        trimmed = {q: v[start:] for q, v in curves.items()}
        for current, gate, gm, gmb, gds, cgs, vdsat in sample_at_currents(vgs[start:], trimmed):
            density = current / width
            if DENSITY_RANGE[0] <= density <= DENSITY_RANGE[1] and vdsat <= min(VDSAT_LIMIT, vds):
                samples.append(dict(kind=kind, set=sample_set(group, vds_set), w=width,
                                    l=length, id=current, vds=vds, vgs=gate, vdsat=vdsat, gm=gm, gmb=gmb,
                                    gds=gds, cgs=cgs))
    return samples


def run_ngspice(deck, workdir, timeout=300):
    """Run one batch ngspice job in workdir and raise on any failure."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    workdir = Path(workdir)
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {deck} (see {Path(deck).stem}.log)")
    return log


def sweep(build_dir, jobs=2):
    """Run every device and drain-voltage sweep, two ngspice jobs at once, and return all samples."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    shutil.copy(SPICEINIT, build_dir / ".spiceinit")
    waiting = [(kind, group, vds) for kind in DEVICES for group, vds in drain_voltages()]
    running = []
    samples = []

    # Keep at most jobs ngspice runs going
    while waiting or running:
        while waiting and len(running) < jobs:
            kind, group, vds = waiting.pop(0)
            stem = f"sweep_{kind}_{vds * 1000:.0f}mv"
            write_deck(kind, build_dir / f"{stem}.sp", f"{stem}.txt", vds)
            print(f"sweep: starting ngspice on {stem}.sp", flush=True)
            log = open(build_dir / f"{stem}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=build_dir, env=env,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((kind, group, vds, stem, process, log))
        kind, group, vds, stem, process, log = running.pop(0)
        code = process.wait(timeout=600)
        log.close()
        if code != 0:
            raise RuntimeError(f"ngspice failed on {stem}.sp, exit {code}")

        # ngspice exits 0 after a missing vector, so read its log as well
        if "error" in (build_dir / f"{stem}.log").read_text().lower():
            raise RuntimeError(f"ngspice reported an error on {stem}.sp (see {stem}.log)")
        rows = collect(kind, build_dir / f"{stem}.txt", vds, group)
        print(f"sweep: {stem} gave {len(rows)} samples", flush=True)
        samples += rows
    return samples
