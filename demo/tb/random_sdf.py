import argparse
import random
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells" / "verilog"

# The random delay goes on the inputs of every gate, not on its IOPATH, so that it acts ahead of
# the hold UDP. Icarus drops an input pulse shorter than its delay before the gate sees it, where
# an IOPATH delay only postpones a state the UDP has already taken.
DELAY_RANGE_NS = (0.02, 0.50)  # on top of the specify delay

INSTANCE = re.compile(r"\b(\w+)\s+(\w+)\s*\(\s*(\.\w+\s*\([^()]*\)\s*(?:,\s*\.\w+\s*\([^()]*\)\s*)*)\)\s*;")
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def declared(text, kind):
    names = []
    for group in re.findall(rf"\b{kind}\b([^;]*);", text):
        names += [name.strip() for name in group.split(",") if name.strip()]
    return names


def read_netlist(path):
    text = strip_comments(Path(path).read_text())
    module = re.search(r"\bmodule\s+(\w+)", text).group(1)
    instances = [(cell, name, dict(PIN.findall(pins))) for cell, name, pins in INSTANCE.findall(text)]
    return module, declared(text, "input"), instances


def cell_inputs(cell):
    path = CELLS / f"{cell}.v"
    if not path.exists():
        raise SystemExit(f"random_sdf: no model {path} for cell {cell}")
    return declared(strip_comments(path.read_text()), "input")


def interconnects(netlist):
    """(driver, load, instance) for every gate input driven by a block input or an instance pin."""
    module, inputs, instances = read_netlist(netlist)
    drivers = {port: port for port in inputs}
    loads = []
    for cell, name, pins in instances:
        gate_inputs = cell_inputs(cell)
        for pin, net in pins.items():
            if pin in gate_inputs:
                loads.append((net, f"{name}.{pin}", name))
            else:
                drivers[net] = f"{name}.{pin}"
    return module, [(drivers[net], load, name) for net, load, name in loads if net in drivers]


def write_sdf(netlist, seed, out):
    module, arcs = interconnects(netlist)
    generator = random.Random(seed)
    delays = {}
    lines = []
    for driver, load, name in arcs:
        # One rising and one falling delay per instance, on each of its inputs
        if name not in delays:
            delays[name] = [round(generator.uniform(*DELAY_RANGE_NS), 3) for _ in range(2)]
        rise, fall = delays[name]
        lines.append(f"        (INTERCONNECT {driver} {load} ({rise:.3f}) ({fall:.3f}))")

    Path(out).write_text("\n".join([
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{module}")',
        "  (TIMESCALE 1ns)",
        "  (CELL",
        f'    (CELLTYPE "{module}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
        *lines,
        "      )",
        "    )",
        "  )",
        ")",
        "",
    ]))
    return delays


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Random interconnect SDF for a netlist of ember-thresh cells")
    parser.add_argument("netlist")
    parser.add_argument("seed", type=int)
    parser.add_argument("out")
    options = parser.parse_args()
    for name, (rise, fall) in write_sdf(options.netlist, options.seed, options.out).items():
        print(f"{name} rise {rise:.3f} fall {fall:.3f}")
