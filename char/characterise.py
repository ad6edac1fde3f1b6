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
# Five of the kit's seven index values on each axis
SLEWS_NS = [0.0186, 0.174, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.039, 0.108, 0.18, 0.3]
SEARCH_POINTS = [(0, 0), (4, 4)]
SLEW_SHARE = 0.6            # 20 to 80 % of a straight ramp
SETTLED = 0.01              # of VDD, at the end of every window

# Each window outlasts the ramp by this much, so a slow output settles before the next edge
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 40.0
START_NS = 0.1
STEP_NS_PER_PF = 4.0        # the largest step follows the slower of input ramp and output edge


class CharError(Exception):
    pass


def ramp_ns(slew):
    return slew / SLEW_SHARE


def window_ns(slew, load):
    return ramp_ns(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load


def node(port):
    return port.lower()


# DECKS
def circuit(cell, corner, netlist, sources):
    ports = spice.subckt_ports(netlist, cell.name)
    lines = [f"* {cell.name} at {corner.name}", spice.header(corner), f'.include "{netlist}"',
             f"xdut {' '.join(node(p) for p in ports)} {cell.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += sources
    lines.append(f"cload {node(cell.output)} 0 1f")
    lines.append(".option method=gear reltol=1e-4")
    return lines


def grid_deck(cell, corner, netlist, pin, side, points):
    """One transient per point: the pin rises at START, falls one window later."""
    sources = [f"v{node(name)} {node(name)} 0 {corner.vdd if level else 0:g}" for name, level in side]
    sources.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} "
                   f"{{t2}} {{vdd}} {{t2+ramp}} 0)")
    lines = circuit(cell, corner, netlist, sources)
    lines.append(".param t1=0.1n ramp=0.1n t2=10n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, j in points:
        slew, load = SLEWS_NS[i], LOADS_PF[j]
        ramp, window = ramp_ns(slew), window_ns(slew, load)
        stop = START_NS + 2.01 * window
        step = min(max(max(ramp, STEP_NS_PER_PF * load) / 50, 0.0002), 0.02)
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam t1={START_NS:g}n",
                  f"alterparam t2={START_NS + window:.6g}n", "reset",
                  f"alter cload = {load:g}p",
                  f"tran {step / 5:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata p{i}{j}.txt v({node(pin)}) v({node(cell.output)}) i(vvdd) i(v{node(pin)})",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, netlist, states):
    sources = [f"v{node(name)} {node(name)} 0 0" for name in cell.inputs]
    lines = circuit(cell, corner, netlist, sources)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (values, _) in enumerate(states):
        lines += [f"alter v{node(name)} dc = {corner.vdd if level else 0:g}" for name, level in values.items()]
        currents = " ".join(f"i(v{node(name)})" for name in cell.inputs)
        lines += ["op", f"wrdata s{index}.txt i(vvdd) {currents}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENTS
def measure_point(path, cell, corner, pin, slew, load):
    table = spice.read_table(path)
    try:
        times = table["time"]
        vin = table[f"v({node(pin)})"]
        vout = table[f"v({node(cell.output)})"]
        supply = table["i(vvdd)"]
        source = table[f"i(v{node(pin)})"]
    except KeyError as error:
        raise CharError(f"{path}: no column {error}")
    vdd = corner.vdd
    ramp, window = ramp_ns(slew) * 1e-9, window_ns(slew, load) * 1e-9
    edges = {}
    for number, input_edge in enumerate(("rise", "fall")):
        start = START_NS * 1e-9 + number * window
        end = start + window
        rising_in = input_edge == "rise"
        before = value_at(times, vout, start)
        settled = value_at(times, vout, end)
        rising_out = settled > before
        for label, level in (("start", before), ("end", settled)):
            if min(level, vdd - level) > SETTLED * vdd:
                raise CharError(f"{path}: output at {level:.4g} V at the {label} of the input {input_edge}, "
                                f"not within {SETTLED:.0%} of a rail")
        if abs(settled - before) < 0.5 * vdd:
            raise CharError(f"{path}: the output does not switch on the input {input_edge}")
        half = crossing(times, vin, vdd / 2, rising_in, start)
        edges[input_edge] = {
            "output_edge": "rise" if rising_out else "fall",
            "delay_ns": (crossing(times, vout, vdd / 2, rising_out, start) - half) * 1e9,
            "transition_ns": transition(times, vout, vdd, rising_out, start) * 1e9,
            "supply_energy_pj": -vdd * integrate(times, supply, start, end) * 1e12,
            "input_charge_pc": (-1 if rising_in else 1) * integrate(times, source, start, end) * 1e12,
            "window_ns": window * 1e9,
        }
        if edges[input_edge]["input_charge_pc"] <= 0:
            raise CharError(f"{path}: input {pin} gave back charge on its {input_edge}")
    return edges


def measure_leakage(folder, cell, corner, states):
    """Power that every source gives the cell in each static state, gate leakage of the inputs included."""
    found = []
    for index, (values, output) in enumerate(states):
        path = Path(folder) / f"s{index}.txt"
        table = spice.read_table(path)
        levels = {"vdd": corner.vdd, **{node(name): corner.vdd * level for name, level in values.items()}}
        power = 0.0
        for source, volts in levels.items():
            current = table.get(f"i(v{source})")
            if current is None or len(current) != 1:
                raise CharError(f"{path}: no operating point current of v{source}")
            power -= volts * current[0]
        found.append({"state": values, "output": output, "power_pw": power * 1e12})
    return found


# JOBS
class Job:
    def __init__(self, cell, corner, netlist, folder, pin=None, side=(), points=()):
        self.cell, self.corner, self.netlist, self.folder = cell, corner, netlist, Path(folder)
        self.pin, self.side, self.points = pin, side, list(points)

    def __call__(self):
        if self.pin is None:
            states = self.cell.states()
            spice.run(leakage_deck(self.cell, self.corner, self.netlist, states), self.folder, "leakage")
            return measure_leakage(self.folder, self.cell, self.corner, states)
        deck = grid_deck(self.cell, self.corner, self.netlist, self.pin, self.side, self.points)
        spice.run(deck, self.folder, "grid")
        results = {}
        for i, j in self.points:
            results[(i, j)] = measure_point(self.folder / f"p{i}{j}.txt", self.cell, self.corner, self.pin,
                                            SLEWS_NS[i], LOADS_PF[j])
        return results


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def side_name(side):
    return "".join(f"{name}{level}" for name, level in side) or "none"


def characterise(cell, corners, netlist, folder, workers):
    """Characterises one cell at every corner; returns a result for each corner."""
    if cell.hysteresis:
        raise CharError(f"{cell.name}: state-holding cells are not characterised yet")
    arcs = cell.arcs()
    candidates = {}
    for arc in arcs:
        candidates.setdefault((arc.pin, arc.input_edge), []).append(arc.side)

    # SIDE-STATE SEARCH AND LEAKAGE
    jobs, searched = [], {}
    for corner in corners:
        here = Path(folder) / corner.name
        for (pin, _), sides in candidates.items():
            for side in sides:
                if len(sides) > 1 and (corner.name, pin, side) not in searched:
                    searched[(corner.name, pin, side)] = len(jobs)
                    jobs.append(Job(cell, corner, netlist, here / f"search_{pin}_{side_name(side)}", pin, side,
                                    SEARCH_POINTS))
        jobs.append(Job(cell, corner, netlist, here / "leakage"))
    first = run_jobs(jobs, workers)
    leakage = {job.corner.name: result for job, result in zip(jobs, first) if job.pin is None}

    chosen = {}
    for corner in corners:
        for (pin, input_edge), sides in candidates.items():
            if len(sides) == 1:
                chosen[(corner.name, pin, input_edge)] = sides[0]
                continue
            totals = {side: sum(first[searched[(corner.name, pin, side)]][point][input_edge]["delay_ns"]
                                for point in SEARCH_POINTS) for side in sides}
            chosen[(corner.name, pin, input_edge)] = slowest(totals)

    # FULL GRID, ONE JOB A SLEW
    jobs = []
    for corner in corners:
        here = Path(folder) / corner.name
        for pin, side in sorted(set((p, s) for (c, p, _), s in chosen.items() if c == corner.name)):
            for i in range(len(SLEWS_NS)):
                points = [(i, j) for j in range(len(LOADS_PF))]
                jobs.append(Job(cell, corner, netlist, here / f"grid_{pin}_{side_name(side)}_{i}", pin, side,
                                points))
    measured = {}
    for job, result in zip(jobs, run_jobs(jobs, workers)):
        measured.setdefault((job.corner.name, job.pin, job.side), {}).update(result)

    return {corner.name: assemble(cell, corner, arcs, chosen, measured, leakage[corner.name])
            for corner in corners}


def assemble(cell, corner, arcs, chosen, measured, leakage):
    leak = {tuple(sorted(entry["state"].items())): entry["power_pw"] for entry in leakage}
    out = {"cell": cell.name, "corner": corner.__dict__, "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF,
           "arcs": [], "leakage": leakage}
    for (name, pin, input_edge), side in sorted(chosen.items()):
        if name != corner.name:
            continue
        points = measured[(name, pin, side)]
        after = dict(side, **{pin: int(input_edge == "rise")})
        leak_pw = leak[tuple(sorted(after.items()))]
        tables = {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                  for key in ("delay_ns", "transition_ns", "supply_energy_pj", "energy_pj", "capacitance_pf")}
        output_edges = set()
        for (i, j), edges in points.items():
            edge = edges[input_edge]
            output_edges.add(edge["output_edge"])
            load_energy = LOADS_PF[j] * corner.vdd ** 2 if edge["output_edge"] == "rise" else 0.0
            leak_energy = leak_pw * 1e-12 * edge["window_ns"] * 1e-9 * 1e12
            tables["delay_ns"][i][j] = edge["delay_ns"]
            tables["transition_ns"][i][j] = edge["transition_ns"]
            tables["supply_energy_pj"][i][j] = edge["supply_energy_pj"]
            tables["energy_pj"][i][j] = edge["supply_energy_pj"] - leak_energy - load_energy
            tables["capacitance_pf"][i][j] = edge["input_charge_pc"] / corner.vdd
        expected = {a.output_edge for a in arcs if a.pin == pin and a.input_edge == input_edge}
        if output_edges != expected:
            raise CharError(f"{cell.name} at {corner.name}: input {pin} {input_edge} moved the output "
                            f"{'/'.join(sorted(output_edges))}, the function says {'/'.join(sorted(expected))}")
        out["arcs"].append({"pin": pin, "input_edge": input_edge, "output_edge": expected.pop(),
                            "side": dict(side), **tables})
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
