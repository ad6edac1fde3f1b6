import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ember_thresh.limits.toml"

# ngspice reports these and may still exit 0
FAILURES = re.compile(r"^(error|.*\berror:)|timestep too small|simulation\(s\) aborted|"
                      r"could not find a valid modelname|unknown subckt|no such vector", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"ember_thresh_{self.name}_{volts}V_{self.temp:g}C"


def load_corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return [Corner(e["name"], e["process"], float(e["vdd"]), float(e["temp"]),
                       e.get("res", "typ"), e.get("cap", "typ"), e.get("hbt", "typ")) for e in entries]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise SpiceError(f"{path}: no corners: {error!r}")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SpiceError(f"no ngspice set-up of the kit in {path}")
    return path


def header(corner):
    models = kit() / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    try:
        match = pattern.search(Path(netlist).read_text())
    except OSError as error:
        raise SpiceError(f"{cell}: no extracted netlist: {error}")
    if not match:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def subckt_nets(netlist, cell):
    """Every net named on a device or capacitor line of the cell, in lower case."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"{cell}: no extracted netlist: {error}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    nets = set()
    for line in match.group(0).splitlines()[1:-1]:
        fields = [field for field in line.split() if "=" not in field]
        if not fields:
            continue
        if fields[0][0].upper() in "XM":
            nets.update(field.lower() for field in fields[1:-1])
        elif fields[0][0].upper() in "CR":
            nets.update(field.lower() for field in fields[1:3])
    return nets


def run(deck, folder, name, timeout=None):
    """Runs one deck on one thread in its own folder and returns the log; a run past timeout seconds fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no OSDI models in {kit() / 'osdi'}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {p}\n" for p in osdi))
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp: ngspice ran past {timeout:g} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURES.search(line.strip())]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SpiceError(f"{folder / name}.sp: ngspice failed: {detail}")
    return log


def read_table(path):
    """Reads a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SpiceError(f"{path}: ngspice wrote no output")
    if not lines:
        raise SpiceError(f"{path}: empty ngspice output")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != len(names):
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: garbled result line: {line.strip()[:60]!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(lines) < 2:
        raise SpiceError(f"{path}: no rows")
    return columns
