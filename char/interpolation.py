import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from char import characterise, function, liberty, spice
from char.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SHARE = 0.05                # of the transistor-level figure
FLOOR_NS = 0.002
FIGURES = {"delay_ns": "cell_{edge}", "transition_ns": "{edge}_transition"}
STATED = "stated"


class InterpolationError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    pin: str
    input_edge: str
    output_edge: str
    point: str
    slew: float
    load: float
    figure: str
    transistors: float
    table: float

    @property
    def agrees(self):
        return agrees(self.transistors, self.table)

    @property
    def used(self):
        """The table's distance from the transistors as a share of its bound; above 1 for a miss."""
        return abs(self.table - self.transistors) / bound(self.transistors)

    @property
    def kind(self):
        return FIGURES[self.figure].format(edge=self.output_edge)

    def error(self):
        return f"{(self.table - self.transistors) / self.transistors:+.1%}" if self.transistors else "n/a"


def centres(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def bound(transistors):
    """SHARE of the transistors' figure or FLOOR_NS, whichever is wider."""
    return max(SHARE * abs(transistors), FLOOR_NS)


def agrees(transistors, table):
    # A point exactly on the bound passes, so the bound gets a hair of slack against rounding
    return abs(table - transistors) <= bound(transistors) * (1 + 1e-9)


def tables(library, cell, pin, output_edge):
    """The delay and transition tables of one arc, which must share one index."""
    found = {key: liberty.lookup(library, cell.name, cell.output, pin, kind.format(edge=output_edge))
             for key, kind in FIGURES.items()}
    indices = {(tuple(found[key][0]), tuple(found[key][1])) for key in found}
    if len(indices) != 1:
        raise InterpolationError(f"{cell.name}: the tables from {pin} to a {output_edge} of {cell.output} do not "
                                 f"share one index")
    return found


def points(found, stated):
    """(label, slew, load) at the centre of every cell of the grid, and the stated point."""
    index_1, index_2 = next(iter(found.values()))[:2]
    rows = [[(f"c{i}_{j}", slew, load) for j, load in enumerate(centres(index_2))]
            for i, slew in enumerate(centres(index_1))]
    return rows, (STATED, *stated)


def worst(measured, key):
    """Greatest figure over the side states of one input edge at each point; every state must give each point."""
    if not measured:
        raise InterpolationError("no side state was measured")
    labels = set(next(iter(measured.values())))
    found = {}
    for arc, edges in measured.items():
        if set(edges) != labels:
            missing = sorted(labels ^ set(edges))
            raise InterpolationError(f"side state {characterise.arc_name(arc)} lacks point {', '.join(missing)}")
        for label, edge in edges.items():
            value = edge.get(key)
            if not isinstance(value, float):
                raise InterpolationError(f"side state {characterise.arc_name(arc)} has no {key} at {label}")
            found[label] = max(found.get(label, value), value)
    return found


def compare(head, found, measured, slews_loads):
    """A row for every point of every figure of one input edge; head names the cell, corner and arc."""
    rows = []
    for key in FIGURES:
        values = worst(measured, key)
        for label, (slew, load) in slews_loads.items():
            rows.append(Row(*head, label, slew, load, key, values[label], liberty.interpolate(found[key], slew, load)))
    return rows


def stated_slew_load(library, cell, reference):
    load = liberty.load_pf(library, cell.load, cell.name)
    return {"rise": (reference["rise_slew"], load), "fall": (reference["fall_slew"], load)}


def cell_jobs(cell, corner, netlist, library, reference, folder):
    """One job a side state and a slew row of centres, and one for the stated point."""
    stated = stated_slew_load(library, cell, reference)
    plan, jobs = [], []
    groups = {}
    for arc in cell.arcs():
        groups.setdefault((arc.pin, arc.input_edge, arc.output_edge), []).append(arc)
    for (pin, input_edge, output_edge), arcs in sorted(groups.items()):
        found = tables(library, cell, pin, output_edge)
        rows, point = points(found, stated[input_edge])
        mine = []
        for arc in arcs:
            here = Path(folder) / characterise.arc_name(arc)
            mine += [characterise.Job(cell, corner, netlist, here / f"row{i}", arc, row) for i, row in enumerate(rows)]
            mine.append(characterise.Job(cell, corner, netlist, here / STATED, arc, [point]))
        slews_loads = {label: (slew, load) for row in rows + [[point]] for label, slew, load in row}
        plan.append((pin, input_edge, output_edge, found, slews_loads, mine))
        jobs += mine
    return plan, jobs


def judge(cell, corner, plan, results):
    rows = []
    for pin, input_edge, output_edge, found, slews_loads, jobs in plan:
        measured = {}
        for job in jobs:
            measured.setdefault(job.arc, {}).update(results[id(job)])
        rows += compare((cell.name, corner.name, pin, input_edge, output_edge), found, measured, slews_loads)
    return rows


def closest(rows):
    """The row that uses most of its bound; the first listed wins a tie."""
    if not rows:
        raise InterpolationError("no point to judge")
    found = rows[0]
    for row in rows[1:]:
        if row.used > found.used:
            found = row
    return found


def report(rows, out):
    """Writes every row, prints the point nearest the bound in each table and every miss; returns the misses."""
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["cell,corner,pin,input_edge,output_edge,point,slew_ns,load_pf,figure,transistors_ns,liberty_ns,agrees"]
    lines += [f"{r.cell},{r.corner},{r.pin},{r.input_edge},{r.output_edge},{r.point},{r.slew:.6g},{r.load:.6g},"
              f"{r.figure},{r.transistors:.6g},{r.table:.6g},{'yes' if r.agrees else 'no'}" for r in rows]
    out.write_text("\n".join(lines) + "\n")
    groups = {}
    for row in rows:
        groups.setdefault((row.cell, row.corner, row.pin, row.input_edge, row.kind), []).append(row)
    misses = 0
    for (name, corner, pin, input_edge, kind), found in groups.items():
        far = closest([row for row in found if row.point != STATED])
        text = (f"{name} {corner} {pin} {input_edge} {kind}: {len(found) - 1} centres, nearest the bound at "
                f"{far.slew * 1000:.1f} ps and {far.load * 1000:.2f} fF, {far.error()}")
        for row in found:
            if row.point == STATED:
                text += (f"; stated load {row.load * 1000:.2f} fF at {row.slew * 1000:.1f} ps, transistors "
                         f"{row.transistors * 1000:.1f} ps, Liberty {row.table * 1000:.1f} ps, {row.error()}")
        print("  " + text)
        for row in found:
            if not row.agrees:
                misses += 1
                print(f"  FAIL {name} {corner} {pin} {input_edge} {kind} at {row.point} ({row.slew * 1000:.1f} ps, "
                      f"{row.load * 1000:.2f} fF): transistors {row.transistors * 1000:.2f} ps, Liberty "
                      f"{row.table * 1000:.2f} ps, {row.error()}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="char.interpolation")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/interpolation")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        cells = function.load(args.cells)
        rows = []
        for corner in spice.load_corners():
            library = liberty.read(ROOT / args.lib / f"{corner.library_name}.lib")
            reference = liberty.fo4(library, *liberty.REFERENCE)
            plans, jobs = [], []
            for cell in cells.values():
                netlist = (ROOT / args.extracted / f"{cell.name}.spice").resolve()
                folder = ROOT / args.out / "run" / corner.name / cell.name
                plan, mine = cell_jobs(cell, corner, netlist, library, reference, folder)
                plans.append((cell, plan))
                jobs += mine
            results = {id(job): result for job, result in zip(jobs, characterise.run_jobs(jobs, args.workers))}
            for cell, plan in plans:
                rows += judge(cell, corner, plan, results)
        misses = report(rows, ROOT / args.out / "points.csv")
    except (InterpolationError, characterise.CharError, MeasureError, liberty.LibertyError, spice.SpiceError,
            function.FunctionError) as error:
        print(f"interpolation: {error}", file=sys.stderr)
        return 1
    print(f"interpolation: {len(rows) - misses} of {len(rows)} points within {SHARE:.0%} or "
          f"{FLOOR_NS * 1000:g} ps of the transistors")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
