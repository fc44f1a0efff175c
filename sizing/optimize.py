"""Sizing run of the amplifier on fitted device models."""

import json
import math

import numpy as np
from scipy.optimize import minimize

from . import amplifier

# Free sizes, W and L in um, with their bounds
BOUNDS = {
    "w_in_n": (1, 32), "l_in_n": (0.25, 2),
    "w_in_p": (1, 32), "l_in_p": (0.25, 2),
    "w_cas_n": (4, 32), "w_cas_p": (1, 32), "l_cas": (0.25, 2),
    "w_out_n": (1, 32), "w_out_p": (1, 32), "l_out": (0.25, 1),
    "cc": (0.3e-12, 4e-12), "rz": (500, 50e3),
}
NAMES = tuple(BOUNDS)

# Mirror devices, set by the bias unit rather than by the run
FIXED = {"w_src": 9.0, "l_src": 1.0, "w_snk": 6.0, "l_snk": 2.0,
         "w_float_n": 1.0, "w_float_p": 2.0, "l_float": 0.5}

# Targets of the run
MIN_GAIN_DB = 80.0
MIN_MARGIN_DEG = 65.0
MAX_UGB_HZ = 14e6
MIN_UGB_HZ = 5e6
MIN_PAIR_AREA = 4.0  # um2 per input device, for offset
LOADS = (100e-6, 0.0, -100e-6)
ZERO_RATIO = 2.0
MAX_DENSITY = 12.0  # uA per um
PEAK_CURRENT = 130e-6
CMIM_DENSITY = 1.5e-15  # F per um2

# Starting points, as fractions of each bound in log scale
STARTS = (0.5, 0.35, 0.65)


def to_size(vector):
    size = {name: float(math.exp(v)) for name, v in zip(NAMES, vector)}
    size.update(FIXED)
    return size


def area(size):
    """Gate area of one amplifier's sized devices and its Miller capacitor, um2."""
    gates = 2 * (size["w_in_n"] * size["l_in_n"] + size["w_in_p"] * size["l_in_p"]
                 + size["w_src"] * size["l_src"] + size["w_snk"] * size["l_snk"]
                 + (size["w_cas_n"] + size["w_cas_p"]) * size["l_cas"])
    gates += (size["w_out_n"] + size["w_out_p"]) * size["l_out"]
    return gates + size["cc"] / CMIM_DENSITY


def cases(size, models):
    """Evaluate every load and input-pair case of one sizing."""
    results = {}
    for load in LOADS:
        results[f"both_{load * 1e6:+.0f}uA"] = amplifier.performance(size, models, load)
    for pair in ("nmos", "pmos"):
        results[f"{pair}_only_0uA"] = amplifier.performance(size, models, 0.0, (pair,))
    return results


def constraints(size, models):
    """Return constraint values that must all be positive."""
    nmos, pmos = models["nmos"], models["pmos"]
    results = cases(size, models)
    both = results["both_+0uA"]
    values = [both["gain_db"] - MIN_GAIN_DB,
              (MAX_UGB_HZ - both["ugb_hz"]) / 1e6]
    values += [r["phase_margin_deg"] - MIN_MARGIN_DEG for r in results.values()]
    values += [(results[f"{p}_only_0uA"]["ugb_hz"] - MIN_UGB_HZ) / 1e6 for p in ("nmos", "pmos")]
    values += [size["w_in_n"] * size["l_in_n"] - MIN_PAIR_AREA,
               size["w_in_p"] * size["l_in_p"] - MIN_PAIR_AREA]

    # Keep cascodes at high gm/Id
    fold = amplifier.FOLD_CURRENT * 1e6
    branch = fold - amplifier.TAIL_CURRENT / 2 * 1e6
    vds = amplifier.PLANNED_VDS
    values.append(nmos["gm"](size["w_cas_n"], size["l_cas"], branch, vds["cas_n"])
                  / (branch * 1e-6) - 16)
    values.append(pmos["gm"](size["w_cas_p"], size["l_cas"], branch, vds["cas_p"])
                  / (branch * 1e-6) - 16)

    # Output devices must carry the peak current in saturation
    peak = PEAK_CURRENT * 1e6
    values.append(nmos["gm"](size["w_out_n"], size["l_out"], peak, vds["out_n"]) / PEAK_CURRENT - 6)
    values.append(pmos["gm"](size["w_out_p"], size["l_out"], peak, vds["out_p"]) / PEAK_CURRENT - 6)

    # Nulling resistor above 1/gm of the weakest output state
    weakest = min(r["gm_out"] for r in results.values())
    values.append(size["rz"] * weakest - 1.2)

    # Keep the zero above crossover so the margin does not lean on a doublet
    values += [r["zero_hz"] / r["ugb_hz"] - ZERO_RATIO for r in results.values()]

    # Stay inside the swept current densities
    half_tail = amplifier.TAIL_CURRENT / 2 * 1e6
    for width, current in ((size["w_in_n"], half_tail), (size["w_in_p"], half_tail),
                           (size["w_src"], fold), (size["w_snk"], fold),
                           (size["w_cas_n"], branch), (size["w_cas_p"], branch),
                           (size["w_out_n"], peak), (size["w_out_p"], peak)):
        values.append(MAX_DENSITY - current / width)
    return np.array(values)


def size_amplifier(models):
    """Minimise area under the constraints from each fixed start, keep the best."""
    low = np.log([BOUNDS[n][0] for n in NAMES])
    high = np.log([BOUNDS[n][1] for n in NAMES])
    best = None
    for start in STARTS:
        x0 = low + start * (high - low)
        result = minimize(lambda v: area(to_size(v)), x0, method="SLSQP",
                          bounds=list(zip(low, high)),
                          constraints=[{"type": "ineq", "fun": lambda v: constraints(to_size(v), models)}],
                          options={"maxiter": 300, "ftol": 1e-6})
        feasible = bool(np.all(constraints(to_size(result.x), models) > -1e-3))
        print(f"size: start {start:.2f} area {area(to_size(result.x)):.1f} um2 "
              f"feasible {feasible} ({result.message})", flush=True)
        if feasible and (best is None or result.fun < best.fun):
            best = result
    if best is None:
        raise RuntimeError("no start reached a feasible sizing")
    return to_size(best.x)


def write_record(path, run, size, models, fit_errors):
    record = dict(run=run, corner="typical (tt, 1.2 V, 27 C)",
                  currents_a=dict(tail=amplifier.TAIL_CURRENT, fold=amplifier.FOLD_CURRENT,
                                  idle=amplifier.IDLE_CURRENT),
                  size=size, area_um2=area(size), cases=cases(size, models),
                  fit_errors=fit_errors)
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
    return record
