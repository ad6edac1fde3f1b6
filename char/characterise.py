import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import function, spice
from char.measure import MeasureError, crossing, integrate, slowest, transition, value_at

ROOT = Path(__file__).resolve().parents[1]

# GRID
# The kit's seven index values on each axis, with a slew of 50 ps and loads of 4 and 11 fF added where the
# figures bend most, so that a table read bilinearly holds between its points (char/interpolation.py)
SLEWS_NS = [0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.004, 0.011, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
SEARCH_POINTS = [(0, 0), (len(SLEWS_NS) - 1, len(LOADS_PF) - 1)]
STAGE, FEEDBACK = "z", "fb"   # inner nets of the hold loop, as the networks and the CDL name them
SLEW_SHARE = 0.6            # 20 to 80 % of a straight ramp
SETTLED = 0.01              # of VDD, at the end of every window

# Each window outlasts the ramp by this much, so a slow output settles before the window ends
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 40.0
MOVE_NS = 0.05              # inputs leave the preset vector for the arc's start state
MOVE_RAMP_NS = 0.02
START_NS = 0.3              # the measured edge
STEP_NS_PER_PF = 4.0        # the largest step follows the slower of input ramp and output edge
MAX_STEP_NS = 0.002         # a 40 ps output edge at the least load still takes 20 steps


class CharError(Exception):
    pass


def ramp_ns(slew):
    return slew / SLEW_SHARE


def window_ns(slew, load):
    return ramp_ns(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load


def node(port):
    return port.lower()


def start_state(arc):
    return dict(arc.side, **{arc.pin: int(arc.input_edge == "fall")})


# DECKS
def circuit(cell, corner, netlist, sources, extra=()):
    ports = spice.subckt_ports(netlist, cell.name)
    lines = [f"* {cell.name} at {corner.name}", spice.header(corner), f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += sources
    lines.append(f"cload {node(cell.output)} 0 1f")
    lines += list(extra)
    lines.append(".option method=gear reltol=1e-4")
    return lines


def grid_deck(cell, corner, netlist, arc, points):
    """One transient per (label, slew, load) point: the inputs go from a vector that stores the arc's
    starting output to the arc's start state, and then the measured pin ramps at START."""
    before = 1 if arc.output_edge == "fall" else 0
    preset = cell.preset(before)
    start = start_state(arc)
    sources = []
    for name in cell.inputs:
        first, second = corner.vdd * preset[name], corner.vdd * start[name]
        wave = f"0 {first:g} {MOVE_NS:g}n {first:g} {MOVE_NS + MOVE_RAMP_NS:g}n {second:g}"
        if name == arc.pin:
            wave += f" {{t1}} {second:g} {{t1+ramp}} {corner.vdd - second:g}"
        sources.append(f"v{node(name)} {node(name)} 0 pwl({wave})")
    lines = circuit(cell, corner, netlist, sources)
    lines.append(f".param t1={START_NS:g}n ramp=0.1n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, slew, load in points:
        ramp, window = ramp_ns(slew), window_ns(slew, load)
        stop = START_NS + 1.01 * window
        step = min(max(max(ramp, STEP_NS_PER_PF * load) / 50, 0.0002), MAX_STEP_NS)
        lines += [f"alterparam ramp={ramp:.6g}n", "reset",
                  f"alter cload = {load:g}p",
                  f"tran {step / 5:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata {label}.txt v({node(arc.pin)}) v({node(cell.output)}) i(vvdd) i(v{node(arc.pin)})",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def nodeset(cell, corner, netlist, output):
    """Both nodes of the hold loop at the stored level; the output alone would not pick the side of
    an inverted gate's loop."""
    levels = {node(cell.output): output}
    if cell.hysteresis:
        inner = spice.subckt_nets(netlist, cell.name)
        loop = {STAGE: output if cell.inverted else 1 - output}
        if cell.inverted:
            loop[FEEDBACK] = 1 - output
        for name, level in loop.items():
            if name not in inner:
                raise CharError(f"{netlist}: no net {name} in the hold loop of {cell.name}")
            levels[f"xdut.{name}"] = level
    return ".nodeset " + " ".join(f"v({name})={corner.vdd * level:g}" for name, level in levels.items())


def leakage_deck(cell, corner, netlist, states, output):
    """Operating points of the states with one output level; a nodeset picks the stored level."""
    sources = [f"v{node(name)} {node(name)} 0 0" for name in cell.inputs]
    lines = circuit(cell, corner, netlist, sources, [nodeset(cell, corner, netlist, output)])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (values, level) in enumerate(states):
        if level != output:
            continue
        lines += [f"alter v{node(name)} dc = {corner.vdd if bit else 0:g}" for name, bit in values.items()]
        currents = " ".join(f"i(v{node(name)})" for name in cell.inputs)
        lines += ["op", f"wrdata s{index}.txt i(vvdd) v({node(cell.output)}) {currents}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENTS
def rail_check(path, level, expected, vdd, what):
    if abs(level - expected * vdd) > SETTLED * vdd:
        raise CharError(f"{path}: output at {level:.4g} V {what}, not within {SETTLED:.0%} of "
                        f"{'VDD' if expected else 'VSS'}")


def measure_point(path, cell, corner, arc, slew, load):
    table = spice.read_table(path)
    try:
        times = table["time"]
        vin = table[f"v({node(arc.pin)})"]
        vout = table[f"v({node(cell.output)})"]
        supply = table["i(vvdd)"]
        source = table[f"i(v{node(arc.pin)})"]
    except KeyError as error:
        raise CharError(f"{path}: no column {error}")
    vdd = corner.vdd
    window = window_ns(slew, load) * 1e-9
    start = START_NS * 1e-9
    end = start + window
    rising_in = arc.input_edge == "rise"
    rising_out = arc.output_edge == "rise"
    before, settled = value_at(times, vout, start), value_at(times, vout, end)
    for label, level in (("start", before), ("end", settled)):
        if min(level, vdd - level) > SETTLED * vdd:
            raise CharError(f"{path}: output at {level:.4g} V at the {label} of the input {arc.input_edge}, "
                            f"not within {SETTLED:.0%} of a rail")
    if abs(settled - before) < 0.5 * vdd:
        raise CharError(f"{path}: the output does not switch on the input {arc.input_edge}")
    rail_check(path, before, 0 if rising_out else 1, vdd, f"before the input {arc.input_edge}")
    half = crossing(times, vin, vdd / 2, rising_in, start)
    edge = {
        "delay_ns": (crossing(times, vout, vdd / 2, rising_out, start) - half) * 1e9,
        "transition_ns": transition(times, vout, vdd, rising_out, start) * 1e9,
        "supply_energy_pj": -vdd * integrate(times, supply, start, end) * 1e12,
        "input_charge_pc": (-1 if rising_in else 1) * integrate(times, source, start, end) * 1e12,
        "window_ns": window * 1e9,
    }
    if edge["input_charge_pc"] <= 0:
        raise CharError(f"{path}: input {arc.pin} gave back charge on its {arc.input_edge}")
    return edge


def measure_leakage(folder, cell, corner, states):
    """Power that every source gives the cell in each static state, gate leakage of the inputs included."""
    found = []
    for index, (values, output) in enumerate(states):
        path = Path(folder) / f"s{index}.txt"
        table = spice.read_table(path)
        level = table.get(f"v({node(cell.output)})")
        if level is None or len(level) != 1:
            raise CharError(f"{path}: no operating point of the output")
        rail_check(path, level[0], output, corner.vdd, f"in state {function.when(values)}")
        levels = {"vdd": corner.vdd, **{node(name): corner.vdd * bit for name, bit in values.items()}}
        power = 0.0
        for source, volts in levels.items():
            current = table.get(f"i(v{source})")
            if current is None or len(current) != 1:
                raise CharError(f"{path}: no operating point current of v{source}")
            power -= volts * current[0]
        found.append({"state": values, "output": output, "power_pw": power * 1e12})
    return found


# JOBS
def grid_points(indices):
    """(label, slew, load) of grid points given as (slew index, load index)."""
    return [(f"p{i}_{j}", SLEWS_NS[i], LOADS_PF[j]) for i, j in indices]


def grid_index(label):
    i, j = label[1:].split("_")
    return int(i), int(j)


class Job:
    """Leakage of a cell, or one arc at (label, slew, load) points; an arc gives its edges by label."""

    def __init__(self, cell, corner, netlist, folder, arc=None, points=()):
        self.cell, self.corner, self.netlist, self.folder = cell, corner, netlist, Path(folder)
        self.arc, self.points = arc, list(points)

    def __call__(self):
        if self.arc is None:
            states = self.cell.states()
            for output in sorted({level for _, level in states}):
                spice.run(leakage_deck(self.cell, self.corner, self.netlist, states, output), self.folder,
                          f"leakage{output}")
            return measure_leakage(self.folder, self.cell, self.corner, states)
        spice.run(grid_deck(self.cell, self.corner, self.netlist, self.arc, self.points), self.folder, "grid")
        return {label: measure_point(self.folder / f"{label}.txt", self.cell, self.corner, self.arc, slew, load)
                for label, slew, load in self.points}


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def arc_name(arc):
    side = "".join(f"{name}{level}" for name, level in arc.side) or "none"
    return f"{arc.pin}_{arc.input_edge}_{side}"


def choose(candidates, delays):
    """The slowest side state of each input edge from the summed search delays."""
    chosen = {}
    for key, arcs in candidates.items():
        if len(arcs) == 1:
            chosen[key] = arcs[0]
            continue
        missing = [arc_name(arc) for arc in arcs if arc not in delays]
        if missing:
            raise CharError(f"side state {', '.join(missing)} was not measured")
        chosen[key] = slowest({arc: delays[arc] for arc in arcs})
    return chosen


def characterise(cell, corners, netlist, folder, workers):
    """Characterises one cell at every corner; returns a result for each corner."""
    candidates = {}
    for arc in cell.arcs():
        candidates.setdefault((arc.pin, arc.input_edge), []).append(arc)

    # SIDE-STATE SEARCH AND LEAKAGE
    jobs = []
    for corner in corners:
        here = Path(folder) / corner.name
        for arcs in candidates.values():
            if len(arcs) > 1:
                jobs += [Job(cell, corner, netlist, here / f"search_{arc_name(arc)}", arc, grid_points(SEARCH_POINTS))
                         for arc in arcs]
        jobs.append(Job(cell, corner, netlist, here / "leakage"))
    first = run_jobs(jobs, workers)
    leakage = {job.corner.name: result for job, result in zip(jobs, first) if job.arc is None}
    chosen = {}
    for corner in corners:
        delays = {job.arc: sum(edge["delay_ns"] for edge in result.values())
                  for job, result in zip(jobs, first) if job.arc is not None and job.corner is corner}
        for key, arc in choose(candidates, delays).items():
            chosen[(corner.name, *key)] = arc

    # FULL GRID, ONE JOB A SLEW
    jobs = []
    for corner in corners:
        here = Path(folder) / corner.name
        for (name, _, _), arc in sorted(chosen.items()):
            if name != corner.name:
                continue
            for i in range(len(SLEWS_NS)):
                points = grid_points((i, j) for j in range(len(LOADS_PF)))
                jobs.append(Job(cell, corner, netlist, here / f"grid_{arc_name(arc)}_{i}", arc, points))
    measured = {}
    for job, result in zip(jobs, run_jobs(jobs, workers)):
        measured.setdefault((job.corner.name, job.arc), {}).update(
            {grid_index(label): edge for label, edge in result.items()})

    return {corner.name: assemble(cell, corner, chosen, measured, leakage[corner.name]) for corner in corners}


def assemble(cell, corner, chosen, measured, leakage):
    leak = {(tuple(sorted(entry["state"].items())), entry["output"]): entry["power_pw"] for entry in leakage}
    out = {"cell": cell.name, "corner": corner.__dict__, "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF,
           "arcs": [], "leakage": leakage}
    for (name, pin, input_edge), arc in sorted(chosen.items()):
        if name != corner.name:
            continue
        points = measured.get((name, arc))
        if points is None:
            raise CharError(f"{cell.name} at {name}: arc {arc_name(arc)} was not measured")
        after = dict(start_state(arc), **{pin: int(input_edge == "rise")})
        leak_pw = leak[(tuple(sorted(after.items())), int(arc.output_edge == "rise"))]
        tables = {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                  for key in ("delay_ns", "transition_ns", "supply_energy_pj", "energy_pj", "capacitance_pf")}
        for (i, j), edge in points.items():
            load_energy = LOADS_PF[j] * corner.vdd ** 2 if arc.output_edge == "rise" else 0.0
            leak_energy = leak_pw * 1e-12 * edge["window_ns"] * 1e-9 * 1e12
            tables["delay_ns"][i][j] = edge["delay_ns"]
            tables["transition_ns"][i][j] = edge["transition_ns"]
            tables["supply_energy_pj"][i][j] = edge["supply_energy_pj"]
            tables["energy_pj"][i][j] = edge["supply_energy_pj"] - leak_energy - load_energy
            tables["capacitance_pf"][i][j] = edge["input_charge_pc"] / corner.vdd
        out["arcs"].append({"pin": pin, "input_edge": input_edge, "output_edge": arc.output_edge,
                            "side": dict(arc.side), "held": arc.held, **tables})
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="char.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    args = parser.parse_args(argv)
    try:
        cells = function.load(args.cells)
        corners = spice.load_corners()
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corners}
            if unknown:
                raise CharError(f"unknown corner {', '.join(sorted(unknown))}")
            corners = [c for c in corners if c.name in args.corner]
        for cell in cells.values():
            netlist = (ROOT / args.extracted / f"{cell.name}.spice").resolve()
            started = time.monotonic()
            results = characterise(cell, corners, netlist, ROOT / args.out / "run" / cell.name, args.workers)
            for name, result in results.items():
                path = ROOT / args.out / cell.name / f"{name}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"char: {cell.name} at {', '.join(results)}: {time.monotonic() - started:.1f} s "
                  f"on {args.workers} workers")
    except (CharError, MeasureError, spice.SpiceError, function.FunctionError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
