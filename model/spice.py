"""ngspice runs of the model's block decks"""

import glob
import os
import re
import subprocess

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ModelError(ValueError):
    pass


# lines of an ngspice log that void a run
FAILURES = re.compile(r"\berror\b|timestep too small|aborted|no such vector|"
                      r"can't find|cannot find|not found|unknown subckt|unknown model", re.IGNORECASE)


def template(name):
    path = os.path.join(DECKS, f"{name}.sp")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the deck {path}: {error}") from error


def bare_top(path=os.path.join(ROOT, "circuits", "cp_top.spice")):
    """cp_top and cp_top_loops without their .include lines.

    The leaf cells must come from the netlist that signoff writes, because the
    schematic includes would replace the extracted cp_core.
    """
    with open(path) as handle:
        lines = [line for line in handle if not line.lstrip().lower().startswith(".include")]
    text = "".join(lines)
    for name in ("cp_top", "cp_top_loops"):
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f"{path} has no subcircuit {name}")
    return text


def with_control(text, control):
    """A deck's circuit with another control section in place of its own."""
    found = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ModelError("the deck has no control section")
    return text[:found.start()] + control.rstrip("\n") + "\n" + text[found.end():].lstrip("\n")


def trim_control(codes, vdd):
    """Control lines that sweep the cells with UP and then DN on, at each trim code in turn.

    The trim and force sources are altered in place, because a reset of the
    whole circuit at each code took most of the run.
    """
    if any(not 0 <= int(code) <= 15 for code in codes):
        raise ModelError("trim codes run from 0 to 15")
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for code in codes:
        lines += ["", f"* code {int(code)}"]
        lines += [f"alter vtrim{bit} dc = {vdd * ((int(code) >> bit) & 1):.6g}" for bit in range(4)]
        for up, down, polarity in ((vdd, 0, "up"), (0, vdd, "down")):
            lines += [f"alter vupf dc = {up:.6g}", f"alter vdnf dc = {down:.6g}",
                      "dc vset $&low $&high $&step vvbn $&vbn_low $&vbn_high $&vbn_step",
                      f"wrdata trim_{polarity}_{int(code)}.txt v(vbn) i(vout) i(vdump) i(vrep) i(vcore_vdd) "
                      "i(vcore_vss)"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def compose(text, header, netlist, params=None, extra=""):
    """A deck with the corner's header and cells after its title line."""
    title, _, body = text.partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if extra:
        lines.append(extra.rstrip("\n"))
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
    return "\n".join(lines) + "\n" + body


def spiceinit(header):
    """Lines of .spiceinit that load the kit's compiled device models beside the header's model files."""
    with open(header) as handle:
        text = handle.read()
    found = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", text, re.MULTILINE)
    if not found:
        raise ModelError(f"{header} does not load the kit's MOS corner library")
    osdi = sorted(glob.glob(os.path.join(found.group(1), "osdi", "*.osdi")))
    if not osdi:
        raise ModelError(f"no compiled device models under {found.group(1)}/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(folder, name, deck, init, outputs, minutes=10):
    """Run one deck in its own folder and return the paths of the tables that it must write."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    for output in outputs:
        path = os.path.join(work, output)
        if os.path.exists(path):
            os.remove(path)
    # name the deck, so that it can source itself from a settled state
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(init + f"set deck_file={name}.sp\n")
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    log = os.path.join(work, f"{name}.log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{name}: ngspice did not finish: {error}") from error
    with open(log) as handle:
        bad = [line.strip() for line in handle if FAILURES.search(line)]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit status {done.returncode}"
        raise ModelError(f"{name}: simulation failed ({detail}), see {log}")
    paths = [os.path.join(work, output) for output in outputs]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise ModelError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return paths
