"""Fitted prediction at the operating point of the drawn amplifier."""

import re
from pathlib import Path

from . import amplifier, optimize

# Device of cp_amp that stands for each sized role
ROLE_DEVICES = {
    "in_n": ("xn1", "nmos"), "in_p": ("xp1", "pmos"),
    "src": ("xps2", "pmos"), "snk": ("xns2", "nmos"),
    "cas_p": ("xpc2", "pmos"), "cas_n": ("xnc2", "nmos"),
    "float_n": ("xnf2", "nmos"), "float_p": ("xpf2", "pmos"),
    "out_n": ("xno", "nmos"), "out_p": ("xpo", "pmos"),
}
MILLER_CAPACITORS = ("xccp", "xccn")
NULLING_RESISTORS = ("xrzp", "xrzn")
RPPD_SHEET = 260.0  # ohm per square, nominal rppd

NUMBER = r"([0-9.]+)u"


def circuit_sizes(path):
    """Return the sized W and L in um, Cc in F and Rz in ohm of a cp_amp netlist.

    A size given as a subcircuit parameter takes that parameter's default,
    which is the replica amplifier's.
    """
    lines = {}
    defaults = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            defaults.update(field.split("=", 1) for field in fields if "=" in field)
        elif fields and fields[0].startswith("x"):
            lines[fields[0]] = re.sub(r"\{(\w+)\}", lambda match: defaults.get(match.group(1), match.group(0)), line)

    def geometry(name):
        if name not in lines:
            raise ValueError(f"{path}: no device {name}")
        width = re.search(r"\bw=" + NUMBER, lines[name])
        length = re.search(r"\bl=" + NUMBER, lines[name])
        if not width or not length:
            raise ValueError(f"{path}: no w or l on {name}")
        return float(width.group(1)), float(length.group(1))

    size = {}
    for role, (device, _) in ROLE_DEVICES.items():
        width_key, length_key = amplifier.GEOMETRY[role]
        size[width_key], size[length_key] = geometry(device)

    # Both Miller halves act as one capacitor with the resistors in parallel
    size["cc"] = sum(w * l for w, l in map(geometry, MILLER_CAPACITORS)) * optimize.CMIM_DENSITY
    halves = [RPPD_SHEET * l / w for w, l in map(geometry, NULLING_RESISTORS)]
    size["rz"] = 1 / sum(1 / r for r in halves)
    return size


def vector(device, kind, quantity):
    return f"@n.xamp.{device}.nsg13_lv_{kind}[{quantity}]"


def operating_point(table):
    """Return role to (drain current in A, VDS in V) from an op table of the devices."""
    operating = {}
    for role, (device, kind) in ROLE_DEVICES.items():
        values = []
        for quantity in ("ids", "vds"):
            name = vector(device, kind, quantity).lower()
            if name not in table:
                raise ValueError(f"operating point has no {name}")
            values.append(abs(float(table[name][0])))
        operating[role] = tuple(values)
    return operating


def predict(models, size, operating):
    """Gain and unity-gain bandwidth from the fits at a simulated operating point."""
    return amplifier.performance(size, models, operating=operating)
