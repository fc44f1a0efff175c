"""Random UP/DN mismatch and net charge from the kit's mismatch parameters"""

import glob
import math
import os
import re
import subprocess
import tempfile

import numpy as np

from benches import measure

from .spice import ROOT, ModelError

KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
KIT_MISMATCH = "sg13g2_moslv_mismatch.lib"
CORE = os.path.join(ROOT, "circuits", "cp_core.spice")

# The cells run at their nominal current, a fixed 20 uA and a trim 5 uA in
# each DN unit, and every unit is split into two halves.
UNIT_CURRENT = 25e-6
DN_FIXED_SHARE = 0.8
MAIN_UNITS = 4

# source drain-source voltage, 0.2 V of the cell's headroom
SOURCE_VDS = 0.2

# groups of source devices, by instance name
GROUPS = {
    "up_main": r"xup_src\d[ab]$", "up_replica": r"xrup_src[ab]$",
    "dn_fixed_main": r"xdn_fix\d[ab]$", "dn_trim_main": r"xdn_trim\d[ab]$",
    "dn_fixed_replica": r"xrdn_fix[ab]$", "dn_trim_replica": r"xrdn_trim[ab]$",
}
PARAMETERS = ("delvto", "factuo", "dw", "dl")


def kit_parameters(path):
    """One-sigma mismatch parameters of the sg13_lv devices, by polarity."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the kit's mismatch parameters: {error}") from error
    values = {}
    for polarity in ("nmos", "pmos"):
        values[polarity] = {}
        for name in PARAMETERS:
            found = re.search(rf"^\.param\s+sg13g2_lv_{polarity}_{name}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not found:
                raise ModelError(f"{path} has no mismatch parameter {polarity} {name}")
            values[polarity][name] = float(found.group(1))
    return values


def kit_path():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return os.path.join(root, KIT_MODELS, KIT_MISMATCH)


def scaled(text):
    """A SPICE number with its scale suffix, such as 15u."""
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scales = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if not found or found.group(2).lower() not in scales:
        raise ModelError(f"cannot read the number {text}")
    return float(found.group(1)) * scales[found.group(2).lower()]


def source_devices(path=CORE):
    """Width and length of every source device of the cells, by group."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.lower().startswith("x")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    groups = {name: [] for name in GROUPS}
    for fields in lines:
        for group, pattern in GROUPS.items():
            if re.match(pattern, fields[0].lower()):
                sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                groups[group].append((scaled(sizes["w"]), scaled(sizes["l"])))
    for group, devices in groups.items():
        if not devices:
            raise ModelError(f"{path} has no device of the group {group}")
    return groups


def current_sigma(gm_over_id, width, length, parameters):
    """Relative one-sigma error of a device's drain current.

    Threshold and mobility scale with one over the root of the area, as the
    kit draws them, and width and length errors are absolute:
    sigma^2 = (gm/Id A_vt)^2 / WL + A_u^2 / WL + (dW/W)^2 + (dL/L)^2, with
    W and L in um for the area. Derived here.
    """
    if width <= 0 or length <= 0 or gm_over_id <= 0:
        raise ModelError("a device needs a positive size and gm/Id")
    area = width * length * 1e12
    return math.sqrt((gm_over_id * parameters["delvto"]) ** 2 / area + parameters["factuo"] ** 2 / area
                     + (parameters["dw"] / width) ** 2 + (parameters["dl"] / length) ** 2)


def group_sigma(device_sigmas):
    """Relative sigma of the sum of equal devices at equal current, each drawn on its own."""
    device_sigmas = np.asarray(device_sigmas, dtype=float)
    if device_sigmas.size == 0:
        raise ModelError("a group needs one device or more")
    return math.sqrt(float(np.sum(device_sigmas ** 2))) / device_sigmas.size


def mismatch_sigma(up_main, up_replica, down_main, down_replica):
    """Relative sigma of (Iup - Idn) / Icp at mid-rail.

    The replica loop makes the replica UP and DN units equal, so the main
    cells differ by their own errors less those of their replica units:
    (Iup - Idn) / Icp = d_up,main - d_up,rep - d_dn,main + d_dn,rep, four
    independent terms. Derived here.
    """
    return math.sqrt(up_main ** 2 + up_replica ** 2 + down_main ** 2 + down_replica ** 2)


def split_sigma(fixed, trim, fixed_share=DN_FIXED_SHARE):
    """Relative sigma of a DN cell whose fixed and trim parts carry the shares fixed_share and the rest."""
    return math.sqrt((fixed_share * fixed) ** 2 + ((1 - fixed_share) * trim) ** 2)


def read_deck(run_deck):
    try:
        with open(run_deck) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {run_deck}: {error}") from error


def draws_mismatch(run_deck):
    """Whether a run's deck loads the kit's MOS library with its mismatch section, as a Monte Carlo sample does."""
    text = read_deck(run_deck)
    found = re.search(r"^\.lib\s+\S+cornerMOSlv\.lib\s+(\w+)\s*$", text, re.MULTILINE)
    if not found:
        raise ModelError(f"{run_deck} does not load the kit's MOS corner library")
    return found.group(1).endswith("_mismatch")


def header_library(run_deck):
    """The kit's library lines and temperature of a run's deck, on the plain corner without mismatch."""
    text = read_deck(run_deck)
    libraries = re.findall(r"^\.lib\s+(\S+)\s+(\w+?)(?:_mismatch)?\s*$", text, re.MULTILINE)
    if not any(path.endswith("cornerMOSlv.lib") for path, _ in libraries):
        raise ModelError(f"{run_deck} does not load the kit's MOS corner library")
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not temp:
        raise ModelError(f"{run_deck} sets no temperature")
    return "".join(f".lib {path} {section}\n" for path, section in libraries) + f".temp {temp.group(1)}\n"


def gm_over_id(x, current, target):
    """d ln(I) / dV at the point where the current reaches target, from a swept gate."""
    current = np.abs(np.asarray(current, dtype=float))
    if not np.all(np.diff(current) > 0):
        raise ModelError("the swept current does not rise with the gate")
    if not current[0] < target < current[-1]:
        raise ModelError(f"the sweep does not reach {target:g} A")
    slope = np.gradient(np.log(current), x)
    return float(np.interp(target, current, slope))


def device_line(name, polarity, drain, gate, source, width, length):
    bulk = "sup" if polarity == "pmos" else "0"
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{polarity} w={width:.6g} l={length:.6g} "
            f"ad=1p as=1p pd=4u ps=4u")


def simulate(run_deck, body, outputs):
    """Run a small deck on the plain corner of a run's deck, and read its tables."""
    library = header_library(run_deck)
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    osdi = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise ModelError("the kit has no compiled device models")
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
        with open(os.path.join(work, "small.sp"), "w") as handle:
            handle.write(f"* small deck of the spread model\n{library}{body}")
        try:
            done = subprocess.run(["ngspice", "-b", "small.sp"], cwd=work, capture_output=True, text=True,
                                  timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"ngspice did not finish: {error}") from error
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"\berror\b|not found|can't find", log, re.IGNORECASE):
            raise ModelError(f"a small deck of the spread model failed: {log[-400:]}")
        try:
            return [measure.read_table(os.path.join(work, name)) for name in outputs]
        except measure.MeasureError as error:
            raise ModelError(str(error)) from error


def device_ratios(run_deck, vdd, devices):
    """gm/Id of each device at its current, with its gate swept and its drain held.

    devices maps a name to (polarity, width, length, current, drain-source
    voltage). NMOS sources sit at 0 and PMOS sources at vdd.
    """
    lines = [f"vdd sup 0 {vdd}", "vx x 0 0.5", f"bgp gp 0 v={vdd} - v(x)"]
    saved = []
    for name, (polarity, width, length, _, vds) in devices.items():
        drain = vdd - vds if polarity == "pmos" else vds
        gate, source = ("gp", "sup") if polarity == "pmos" else ("x", "0")
        lines.append(f"vd_{name} d_{name} 0 {drain:.6g}")
        lines.append(f"vm_{name} d_{name} m_{name} 0")
        lines.append(device_line(name, polarity, f"m_{name}", gate, source, width, length))
        saved.append(f"i(vm_{name})")
    body = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vx 0.1 1.1 0.001
wrdata ratios.txt {' '.join(saved)}
.endc
.end
"""
    (data,) = simulate(run_deck, body, ["ratios.txt"])
    try:
        x = measure.column(data, "v-sweep")
        return {name: gm_over_id(x, measure.column(data, f"i(vm_{name})"), current)
                for name, (_, _, _, current, _) in devices.items()}
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error


def source_gm_over_id(run_deck, vdd, devices):
    """gm/Id of an UP source half, a fixed DN half and a trim DN half at their currents, plain corner."""
    half = UNIT_CURRENT / 2
    up, fixed, trim = devices["up_main"][0], devices["dn_fixed_main"][0], devices["dn_trim_main"][0]
    return device_ratios(run_deck, vdd, {
        "up": ("pmos", *up, half, SOURCE_VDS),
        "dn_fixed": ("nmos", *fixed, DN_FIXED_SHARE * half, SOURCE_VDS),
        "dn_trim": ("nmos", *trim, (1 - DN_FIXED_SHARE) * half, SOURCE_VDS),
    })
def predicted_mismatch_sigma(run_deck, vdd):
    """Relative sigma of the UP/DN mismatch at mid-rail for the corner of a run's deck."""
    devices = source_devices()
    kit = kit_parameters(kit_path())
    ratios = source_gm_over_id(run_deck, vdd, devices)

    def sigmas(group, polarity, ratio):
        return [current_sigma(ratio, width, length, kit[polarity]) for width, length in devices[group]]

    up_main = group_sigma(sigmas("up_main", "pmos", ratios["up"]))
    up_replica = group_sigma(sigmas("up_replica", "pmos", ratios["up"]))
    # fixed and trim halves pair up, one of each in every DN half-unit
    down = {}
    for place in ("main", "replica"):
        fixed = sigmas(f"dn_fixed_{place}", "nmos", ratios["dn_fixed"])
        trim = sigmas(f"dn_trim_{place}", "nmos", ratios["dn_trim"])
        if len(fixed) != len(trim):
            raise ModelError(f"the {place} DN cells have {len(fixed)} fixed and {len(trim)} trim devices")
        down[place] = group_sigma([split_sigma(a, b) for a, b in zip(fixed, trim)])
    return mismatch_sigma(up_main, up_replica, down["main"], down["replica"])


# net charge

AMP = os.path.join(ROOT, "circuits", "cp_amp.spice")

# devices of the dump buffer's first stage that set its offset, and their
# currents: 3 uA in each input device, 9 uA in each fold source and sink
AMP_DEVICES = {"xn1": ("nmos", 3e-6), "xn2": ("nmos", 3e-6), "xp1": ("pmos", 3e-6), "xp2": ("pmos", 3e-6),
               "xps1": ("pmos", 9e-6), "xps2": ("pmos", 9e-6), "xns1": ("nmos", 9e-6), "xns2": ("nmos", 9e-6)}
AMP_INPUTS = (("xn1", "nmos"), ("xp1", "pmos"))
AMP_VDS = 0.3

# the steering switches on the output, and the whole pump current through each
SWITCHES = {"up": ("xup_out", "pmos"), "down": ("xdn_out", "nmos")}
PUMP_CURRENT = 4 * UNIT_CURRENT
ON_TIME = 200e-12
AC_FREQUENCY = 10e6


def sizes(path, names):
    """Width and length of named devices of a block's file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.lower().startswith("x")]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    found = {}
    for fields in rows:
        if fields[0].lower() in names:
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            found[fields[0].lower()] = (scaled(values["w"]), scaled(values["l"]))
    missing = sorted(set(names) - set(found))
    if missing:
        raise ModelError(f"{path} has no device {', '.join(missing)}")
    return found


def offset_sigma(currents, device_sigmas, input_gm):
    """Input-referred sigma of an amplifier from the current errors of its first-stage devices.

    Each device's error current I s reaches the output as a signal current
    would, so it refers to the input over the sum of the input pairs' gm:
    sigma = sqrt(sum (I s)^2) / gm_in. Derived here.
    """
    if input_gm <= 0:
        raise ModelError("the input transconductance is not positive")
    errors = np.asarray(currents, dtype=float) * np.asarray(device_sigmas, dtype=float)
    return math.sqrt(float(np.sum(errors ** 2))) / input_gm


def net_charge_sigma(mismatch, icp, on_time, buffer_offset, common_up, common_down, switch_up, switch_down):
    """Sigma of the net charge a cycle from independent random terms.

    The UP/DN mismatch flows for the on-time. The dump buffer's offset
    stands across both common nodes, which release C (v_dump - v_cpout) as
    they steer to the output. A threshold error between a cell's output and
    dump switches moves its common node between the two states in the same
    way, on that node alone. Derived here.
    """
    terms = [mismatch * icp * on_time, buffer_offset * (common_up + common_down),
             common_up * switch_up, common_down * switch_down]
    if min(icp, on_time, common_up, common_down) <= 0:
        raise ModelError("a current, time or capacitance of the net-charge spread is not positive")
    return math.sqrt(sum(term ** 2 for term in terms))


def switch_coupling(run_deck, vdd):
    """Move of each common node for 1 mV of its output switch's threshold, at the pump current.

    The switch's gate sits at its on rail and its drain at mid-rail, and its
    source is swept until it carries the pump current, once with the gate
    moved by 1 mV against the switch.
    """
    switches = sizes(CORE, [name for name, _ in SWITCHES.values()])
    middle = vdd / 2
    lines = [f"vdd sup 0 {vdd}", "vy y 0 0", f"vmid mid 0 {middle}",
             f"bsp sp 0 v={middle} + v(y)", f"bsn sn 0 v={middle} - v(y)",
             "vgp0 gp0 0 0", "vgp1 gp1 0 1m", f"vgn0 gn0 0 {vdd}", f"vgn1 gn1 0 {vdd - 1e-3}"]
    saved = []
    for cell, (name, polarity) in SWITCHES.items():
        width, length = switches[name]
        for shift in (0, 1):
            gate = f"g{polarity[0]}{shift}"
            source = "sp" if polarity == "pmos" else "sn"
            lines.append(f"vm_{cell}{shift} mid m_{cell}{shift} 0")
            lines.append(device_line(f"{cell}{shift}", polarity, f"m_{cell}{shift}", gate, source, width, length))
            saved.append(f"i(vm_{cell}{shift})")
    body = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vy 0.01 {middle - 0.05:.4g} 0.0005
wrdata switches.txt {' '.join(saved)}
.endc
.end
"""
    (data,) = simulate(run_deck, body, ["switches.txt"])
    try:
        y = measure.column(data, "v-sweep")
        coupling = {}
        for cell in SWITCHES:
            levels = [np.interp(PUMP_CURRENT, np.abs(measure.column(data, f"i(vm_{cell}{shift})")), y)
                      for shift in (0, 1)]
            coupling[cell] = (levels[1] - levels[0]) / 1e-3
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    return coupling


def common_capacitances(run_deck, vdd, cells):
    """Capacitance of the UP and DN common nodes, from the dump node's admittance with each cell away."""
    with open(os.path.join(ROOT, "model", "decks", "common.sp")) as handle:
        deck = handle.read()
    title, _, body = deck.partition("\n")
    body = f".include {os.path.abspath(cells)}\n.param vdd={vdd}\n" + body
    tables = simulate(run_deck, body, ["common_both.txt", "common_up.txt", "common_down.txt"])
    try:
        both, up, down = (-measure.complex_column(table, "i(vdump)")[0] for table in tables)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    omega = 2 * math.pi * AC_FREQUENCY
    return (both.imag - up.imag) / omega, (both.imag - down.imag) / omega


def predicted_charge_sigma(run_deck, vdd, cells):
    """Sigma of the net charge a cycle at mid-rail for the corner of a run's deck."""
    kit = kit_parameters(kit_path())
    mismatch = predicted_mismatch_sigma(run_deck, vdd)

    # dump buffer offset
    amp = sizes(AMP, list(AMP_DEVICES))
    ratios = device_ratios(run_deck, vdd, {name: (polarity, *amp[name], current, AMP_VDS)
                                           for name, (polarity, current) in AMP_DEVICES.items()})
    device_sigmas = [current_sigma(ratios[name], *amp[name], kit[AMP_DEVICES[name][0]]) for name in AMP_DEVICES]
    currents = [AMP_DEVICES[name][1] for name in AMP_DEVICES]
    input_gm = sum(ratios[name] * AMP_DEVICES[name][1] for name, _ in AMP_INPUTS)
    buffer = offset_sigma(currents, device_sigmas, input_gm)

    # switch thresholds, the pair's difference, as common-node moves
    switches = sizes(CORE, [name for name, _ in SWITCHES.values()])
    coupling = switch_coupling(run_deck, vdd)
    moves = {}
    for cell, (name, polarity) in SWITCHES.items():
        width, length = switches[name]
        moves[cell] = math.sqrt(2) * kit[polarity]["delvto"] / math.sqrt(width * length * 1e12) * coupling[cell]

    common_up, common_down = common_capacitances(run_deck, vdd, cells)
    sigma = net_charge_sigma(mismatch, PUMP_CURRENT, ON_TIME, buffer, common_up, common_down,
                             moves["up"], moves["down"])
    return sigma, {"mismatch": mismatch, "buffer_offset": buffer, "common_up": common_up,
                   "common_down": common_down, "switch_up": moves["up"], "switch_down": moves["down"],
                   "coupling_up": coupling["up"], "coupling_down": coupling["down"]}
