"""Production trim of the pump current"""

import math
import os
import re
import sys

from benches import measure
from model import spice
from model.bench import environment, number
from model.spice import ModelError

# target and band of the trimmed UP-only current
TARGET_UA = 100.0
BAND_PCT = 2.0

# 4-bit code on trim3 to trim0
BITS = 4
CODES = 1 << BITS

DECK = os.path.join(spice.ROOT, "benches", "trim_read.sp")
PAD_LIBRARY = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"

# An operating point that ngspice finds only by its transient fallback is
# refused, because that fallback can settle on a state the DC circuit does not hold.
FALLBACK = re.compile(r"transient op", re.IGNORECASE)


class TrimError(ValueError):
    pass


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


class Search:
    """Readings of one part, each code read once, every reading checked against the others."""

    def __init__(self, read, target_ua=TARGET_UA, band_pct=BAND_PCT, bits=BITS):
        self.read = read
        self.target = target_ua
        self.band = band_pct
        self.bits = bits
        self.readings = {}

    def current(self, code):
        if code not in self.readings:
            value = self.read(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"code {code} read {value!r}, not a number")
            if value <= 0:
                raise TrimError(f"code {code} read {value:g} uA, which does not flow out of the pin")
            self.readings[code] = float(value)
            self.check_monotonic()
        return self.readings[code]

    def check_monotonic(self):
        codes = sorted(self.readings)
        for low, high in zip(codes, codes[1:]):
            if not self.readings[high] > self.readings[low]:
                raise TrimError(f"the trim is not monotonic: code {low} reads {self.readings[low]:.4g} uA "
                                f"and code {high} reads {self.readings[high]:.4g} uA")

    def run(self):
        """Successive approximation from the MSB, then the nearer of the two codes about the target."""
        # Successive approximation is used because it needs no step size, so a
        # part whose steps are off still trims, and it takes five reads at most.
        # A guess from one read and the nominal step needs two or three when the
        # step is right but more when it is not.

        # find the highest code at or below the target
        code = 0
        for bit in reversed(range(self.bits)):
            trial = code | (1 << bit)
            if self.current(trial) <= self.target:
                code = trial

        # keep the nearer neighbour, the lower one on a tie
        # One of the two is always read already, so this costs one read at most.
        candidates = [code] if code == (1 << self.bits) - 1 else [code, code + 1]
        best = min(candidates, key=lambda each: abs(self.current(each) - self.target))

        current = self.readings[best]
        low = self.target * (1 - self.band / 100)
        high = self.target * (1 + self.band / 100)
        out_of_reach = (best == 0 and current > high) or (best == (1 << self.bits) - 1 and current < low)
        return {
            "code": best,
            "current_ua": current,
            "error_pct": 100 * (current / self.target - 1),
            "out_of_reach": int(out_of_reach),
            "reads": len(self.readings),
        }


def kit_root(header):
    """The kit folder that the corner's MOS models come from."""
    with open(header) as handle:
        found = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/cornerMOSlv\.lib", handle.read(), re.MULTILINE)
    if not found:
        raise TrimError(f"{header} does not load the kit's MOS corner library")
    return found.group(1)


class Tester:
    """One ngspice run a reading, on the cells and corner that signoff supplies."""

    def __init__(self, header, netlist, vdd, iref_ua, folder):
        for path in (header, netlist, DECK):
            if not os.path.isfile(path):
                raise TrimError(f"no file {path}")
        pad = os.path.join(kit_root(header), PAD_LIBRARY)
        if not os.path.isfile(pad):
            raise TrimError(f"no pad library {pad}")
        with open(DECK) as handle:
            self.deck = handle.read()
        # ngspice runs in each read's own folder
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.extra = spice.bare_top() + f'.include "{pad}"\n'
        self.params = {"vdd": vdd, "iref_ua": iref_ua}
        self.folder = os.path.abspath(folder)
        self.init = spice.spiceinit(header)
        self.nodes = {}

    def read(self, code):
        text = spice.compose(self.deck, self.header, self.netlist, dict(self.params, trim_code=code), self.extra)
        name = f"read_code{code}"
        read_path, nodes_path = spice.run(self.folder, name, text, self.init, ["read.txt", "nodes.txt"])
        with open(os.path.join(self.folder, name, f"{name}.log")) as handle:
            if FALLBACK.search(handle.read()):
                raise TrimError(f"code {code}: ngspice found the operating point only by a transient")
        current = reading(read_path, code)
        self.nodes[code] = {key: float(values[0]) for key, values in measure.read_table(nodes_path).items()}
        progress(f"code {code:2d} reads {current:.4f} uA")
        return current


def reading(path, code):
    """The current in uA that one read wrote, checked against the code asked for."""
    table = measure.read_table(path)
    codes = measure.column(table, "code")
    currents = measure.column(table, "current")
    if codes.size != 1 or codes[0] != code:
        raise TrimError(f"{path} holds codes {list(codes)}, not code {code} alone")
    return float(currents[0]) * 1e6


def write_reads(path, readings, nodes):
    names = sorted({key for each in nodes.values() for key in each if key != "code"})
    with open(path, "w") as handle:
        handle.write(",".join(["code", "current_ua"] + names) + "\n")
        for code in sorted(readings):
            values = [f"{nodes.get(code, {}).get(key, float('nan')):.9g}" for key in names]
            handle.write(",".join([str(code), f"{readings[code]:.9g}"] + values) + "\n")


def main():
    folder = environment("SIGNOFF_DIR")
    iref_ua = number("SIGNOFF_IREF_UA")
    tester = Tester(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), number("SIGNOFF_VDD"),
                    iref_ua, folder)
    progress(f"{iref_ua:g} uA reference at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")

    search = Search(tester.read)
    try:
        figures = search.run()
    finally:
        write_reads(os.path.join(folder, "reads.csv"), search.readings, tester.nodes)
    if figures["out_of_reach"]:
        progress(f"out of reach: code {figures['code']} reads {figures['current_ua']:.4f} uA")
    progress(f"code {figures['code']} chosen after {figures['reads']} reads")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, ModelError, measure.MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
