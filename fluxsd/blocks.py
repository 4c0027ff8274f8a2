"""Block simulations inside a command bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

# ngspice lines that void a run
FAILURES = re.compile(r"(?i)(\berror\b|timestep too small|singular matrix|no convergence|"
                      r"meas\w*.*\bfailed\b|could not find|unknown (?:parameter|subckt|model))")


def progress(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def node_voltages(text):
    """Every 'v(node) = number' line of a simulator's output."""
    return {found[1].lower(): float(found[2]) for found in re.finditer(rf"(?m)^\s*v\((\S+?)\)\s*=\s*({NUMBER})\s*$", text)}


class Setting:
    """The sign-off run that a command bench serves, from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.seed = environment.get("SIGNOFF_SEED", "")
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise MeasureError(f"unreadable corner setting: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")

        # parameters of the row or of --at, which the decks take as .param
        known = {"HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT", "SEED"}
        self.parameters = {name[8:].lower(): value for name, value in environment.items()
                           if name.startswith("SIGNOFF_") and name[8:] not in known and value != ""}

    @property
    def sample(self):
        """True for a mismatch sample, false for the corner's nominal run."""
        return bool(self.seed)


def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines."""
    return {found.lower() for found in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def split_deck(path, cells=()):
    """Circuit lines of a project deck, with the includes of the given cells dropped, and its control lines."""
    path = Path(path)
    cells = {name.lower() for name in cells}
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if word == ".end":
            continue
        if inside:
            control.append(line)
            continue
        # models come from the sign-off header
        if re.match(r"(?i)^\s*\.lib\s", line):
            continue
        found = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if found:
            target = (path.parent / found[1].strip("'\"")).resolve()
            # cells come from the sign-off netlist
            if target.parent == ROOT / "spice" and target.stem.lower() in cells:
                continue
            if "pdk" in found[1].lower() or "libs.tech" in found[1]:
                continue
            line = f".include {target}"
        circuit.append(line)
    if not control:
        raise MeasureError(f"{path} has no control section")
    return circuit, control


def nets(netlist, name):
    """Net names inside one subcircuit of a netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s(.*?)^\s*\.ends", text)
    if not found:
        raise MeasureError(f"{netlist} defines no {name}")
    names = set()
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        names.update(word.lower() for word in words if "=" not in word)
    return names


def flatten_probes(lines, circuit, netlist):
    """Probe paths into an extracted cell, rewritten to its flat net names (xint1.xota.foldn to xint1.xota_foldn)."""
    instances = {}
    for line in circuit:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = next((word for word in reversed(words) if "=" not in word), "")
            instances[words[0].lower()] = cell.lower()
    known = {}

    def rewrite(found):
        instance, rest = found[1].lower(), found[2].lower()
        cell = instances.get(instance)
        if cell is None:
            return found[0]
        if cell not in known:
            try:
                known[cell] = nets(netlist, cell)
            except MeasureError:
                known[cell] = set()
        flat = rest.replace(".", "_")
        if rest not in known[cell] and flat in known[cell]:
            return f"{instance}.{flat}"
        return found[0]

    return [re.sub(r"(?i)\b(x\w+)\.(x\w+(?:\.\w+)+)", rewrite, line) for line in lines]


def between(lines, first, last):
    """The lines after the first that starts with `first`, up to the one that starts with `last`."""
    start = next((index for index, line in enumerate(lines) if line.strip().startswith(first)), None)
    if start is None:
        raise MeasureError(f"no line starting with '{first}'")
    end = next((index for index, line in enumerate(lines) if index > start and line.strip().startswith(last)),
               None)
    if end is None:
        raise MeasureError(f"no line starting with '{last}' after '{first}'")
    return lines[start + 1:end]


def kit_cells():
    """The kit's standard-cell netlist, for the cells that the top level uses beside the blocks."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def deck(setting, title, circuit, control):
    """A whole deck on the sign-off header and netlist, at the run's supply."""
    cells = [f".include {kit_cells()}"] if any("sky130_fd_sc_hd__" in line for line in circuit) or any(
        "spice/fluxsd.spice" in line for line in circuit) else []
    given = [f".param {name}={value}" for name, value in setting.parameters.items()]
    return "\n".join([title, f".include {setting.header}", f".include {setting.netlist}", *cells, *circuit,
                      f".param vdd={setting.vdd:g}", *given, ".control", *control, ".endc", ".end", ""])


def figures(text):
    """Every 'name = number' line of a simulator's output, in order."""
    values = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            values[found[1].lower()] = float(found[2])
    return values


def run(setting, name, text, minutes=20):
    """Run one deck in the run folder and return its output; any ngspice failure raises."""
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    log = setting.folder / f"{name}.log"
    progress(f"{name} at {setting.corner}" + (f", seed {setting.seed}" if setting.seed else ""))
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=setting.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} took more than {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    bad = [line.strip() for line in output.splitlines() if FAILURES.search(line)]
    if bad:
        raise MeasureError(f"{name}: {bad[0]}; see {log}")
    return output


def require(values, names, where):
    """The named figures, or an error naming the first that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return [values[name] for name in names]
