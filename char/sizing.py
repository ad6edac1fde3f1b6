import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import function, liberty, spice
from char.measure import MeasureError, crossing

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss"
BALANCE = 1.10              # slower of DATA and NULL over the faster
TRIP_SHARE = 0.7            # a firing input must flip Z by this share of its swing against the keeper
DC_STEP = 0.001             # of VDD
RAMP_NS = 1000.0            # slow enough to be a second DC sweep
OPINION = (0.95, 1.05)
OPINION_CORNER = "tt"
NMOS_NM = [740, 770]        # from INV_X1's widths to the windows
PMOS_NM = [1120, 1190, 1260, 1330, 1400]
MOVE_NS = 0.1
EDGE_NS = 1.0
STOP_NS = 4.0


class SizingError(Exception):
    pass


def library_with(widths):
    """cells/library.toml with the given (nmos, pmos) widths of some cells."""
    text = (ROOT / "cells/library.toml").read_text()
    blocks = re.split(r"(?m)^(?=\[\[cell\]\])", text)
    for index, block in enumerate(blocks):
        match = re.search(r'(?m)^name = "(\w+)"', block)
        if match and match.group(1) in widths:
            nmos, pmos = widths[match.group(1)]
            block = re.sub(r"(?m)^nmos_width = \d+", f"nmos_width = {nmos}", block)
            block = re.sub(r"(?m)^pmos_width = \d+", f"pmos_width = {pmos}", block)
            blocks[index] = block
    return "".join(blocks)


def netlists(folder, widths):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "library.toml"
    path.write_text(library_with(widths))
    thresh = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))
    result = subprocess.run([thresh, "netlist", "--library", str(path)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(result.stderr.strip() or "thresh netlist failed")
    # the kit's devices are subcircuits
    return re.sub(r"(?m)^(M\w+ )", r"X\1", result.stdout)


def load_instances(cell, cells):
    """One instance a pin of the stated load, other inputs low; wire as a capacitor."""
    lines = []
    for number, term in enumerate(cell.load.split("+")):
        term = term.strip()
        match = liberty.LOAD_TERM.match(term)
        if not match:
            raise SizingError(f"{cell.name}: load term {term!r} is neither 'N CELL.PIN' nor 'W fF'")
        if match.group(4) is not None:
            lines.append(f"cwire{number} y 0 {float(match.group(4)):g}f")
            continue
        count, name, pin = int(match.group(1)), match.group(2), match.group(3)
        load = cells[name]
        for k in range(count):
            nets = {p: ("y" if p == pin else "0") for p in load.inputs}
            nets[load.output] = f"open{number}_{k}"
            ports = list(load.inputs) + [load.output]
            lines.append(f"xload{number}_{k} {' '.join(nets[p] for p in ports)} vdd 0 {name}")
    return lines


def deck(cell, cells, corner, text, pin, slews):
    """DATA then NULL of one pin, the other inputs already at the firing value."""
    others = [name for name in cell.inputs if name != pin]
    ports = list(cell.inputs) + [cell.output]
    nets = {name: name.lower() for name in cell.inputs}
    nets[cell.output] = "y"
    vdd = corner.vdd
    rise, fall = slews["rise"] / 0.6, slews["fall"] / 0.6
    lines = [f"* sizing of {cell.name}, input {pin}", spice.header(corner), text,
             "vvdd vdd 0 {vdd}", f"x0 {' '.join(nets[p] for p in ports)} vdd 0 {cell.name}"]
    lines += load_instances(cell, cells)
    for name in others:
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl(0 0 {MOVE_NS}n 0 {MOVE_NS + rise:g}n {vdd:g} "
                     f"{EDGE_NS + STOP_NS / 2 - 1:g}n {vdd:g} {EDGE_NS + STOP_NS / 2 - 1 + fall:g}n 0)")
    second = EDGE_NS + STOP_NS / 2
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + rise:g}n {vdd:g} "
                 f"{second:g}n {vdd:g} {second + fall:g}n 0)")
    lines += [".option method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.0005n {EDGE_NS + STOP_NS:g}n 0 0.002n", f"wrdata wave.txt v({pin.lower()}) v(y)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def delays(folder, cell, corner, pin):
    table = spice.read_table(folder / "wave.txt")
    times, vin, vout = table["time"], table[f"v({pin.lower()})"], table["v(y)"]
    half = corner.vdd / 2
    data_out, null_out = (False, True) if cell.inverted else (True, False)
    first, second = EDGE_NS * 1e-9, (EDGE_NS + STOP_NS / 2) * 1e-9
    data = crossing(times, vout, half, data_out, first) - crossing(times, vin, half, True, first)
    null = crossing(times, vout, half, null_out, second) - crossing(times, vin, half, False, second)
    if data >= second - first or null <= 0:
        raise SizingError(f"{folder}: the output missed an edge")
    return data * 1e12, null * 1e12


def measure(cell, cells, corner, slews, widths, folder):
    text = netlists(folder, widths)
    found = {}
    for pin in cell.inputs:
        here = folder / pin
        spice.run(deck(cell, cells, corner, text, pin, slews), here, "sizing")
        found[pin] = delays(here, cell, corner, pin)
    data = max(d for d, _ in found.values())
    null = max(n for _, n in found.values())
    return data, null


def balanced(data, null):
    return max(data, null) / min(data, null)


def pick(rows):
    """Least total width among the balanced rows; the first listed wins a tie."""
    best = None
    for row in rows:
        if balanced(row["data_ps"], row["null_ps"]) > BALANCE:
            continue
        if best is None or row["total_nm"] < best["total_nm"]:
            best = row
    return best


# KEEPER MARGIN
def keeper_netlist(text, cell):
    """The gate's subcircuit with its hold devices gated by a node KEEP instead of the fed-back output."""
    feedback = "FB" if cell.inverted else cell.output
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith(".SUBCKT"):
            inside = line.split()[1] == cell.name
            if inside:
                line += " KEEP"
        elif inside and line.startswith("X"):
            fields = line.split()
            if fields[2] == feedback and cell.output not in (fields[1], fields[3]):
                fields[2] = "KEEP"
                line = " ".join(fields)
        lines.append(line)
    if not any("KEEP" in line for line in lines if not line.startswith(".SUBCKT")):
        raise SizingError(f"{cell.name}: no hold device gated by {feedback}")
    return "\n".join(lines) + "\n"


def keeper_deck(cell, corner, text, pin, data, ramp_ns=None):
    """Z against one firing input swept in DC, the keeper held at the level of the state being left; with
    a ramp time, the same sweep as a slow transient."""
    vdd = corner.vdd
    ports = list(cell.inputs) + [cell.output]
    nets = {name: name.lower() for name in cell.inputs}
    nets[cell.output] = "y"
    others = [f"v{name.lower()} {name.lower()} 0 {vdd if data else 0:g}" for name in cell.inputs if name != pin]
    return "\n".join([
        f"* keeper margin of {cell.name}, input {pin}, {'DATA' if data else 'NULL'}", spice.header(corner),
        keeper_netlist(text, cell), "vvdd vdd 0 {vdd}", f"vkeep keep 0 {0 if data else vdd:g}",
        f"x0 {' '.join(nets[p] for p in ports)} vdd 0 keep {cell.name}", *others,
        f"vin {pin.lower()} 0 " + (f"pwl(0 0 {ramp_ns:g}n {vdd:g})" if ramp_ns else "0"),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {ramp_ns / 2000:g}n {ramp_ns:g}n" if ramp_ns else f"dc vin 0 {vdd:g} {DC_STEP * vdd:g}",
        f"wrdata dc.txt v({pin.lower()}) v(x0.z)", "quit", ".endc", ".end", ""])


def trip(levels, stage, vdd):
    """Input level at which Z first crosses VDD/2."""
    for k in range(1, len(levels)):
        before, after = stage[k - 1] - vdd / 2, stage[k] - vdd / 2
        if before == 0:
            return levels[k - 1]
        if before * after < 0:
            return levels[k - 1] + (levels[k] - levels[k - 1]) * before / (before - after)
    raise SizingError("Z never crosses VDD/2 over the sweep")


def keeper_ok(level, vdd, data):
    """A rising DATA input must trip Z below TRIP_SHARE of VDD, a falling NULL input above the rest."""
    return level <= TRIP_SHARE * vdd if data else level >= (1 - TRIP_SHARE) * vdd


def keeper_opinion(cell, corner, folder):
    """The DC trip of one DATA input against a 1 us ramp of the same circuit, which must agree within 5 %."""
    text = netlists(folder, {})
    pin = cell.inputs[0]
    levels = {}
    for name, ramp in (("dc", None), ("ramp", RAMP_NS)):
        here = folder / f"opinion_{name}"
        spice.run(keeper_deck(cell, corner, text, pin, True, ramp), here, "keeper")
        table = spice.read_table(here / "dc.txt")
        try:
            levels[name] = trip(table[f"v({pin.lower()})"], table["v(x0.z)"], corner.vdd)
        except KeyError as error:
            raise SizingError(f"{here}: no column {error}")
    ratio = levels["dc"] / levels["ramp"]
    good = OPINION[0] <= ratio <= OPINION[1]
    print(f"  {'pass' if good else 'FAIL'} {cell.name} at {corner.name}, {pin} rising: DC trip "
          f"{levels['dc'] / corner.vdd:.3f} VDD against {levels['ramp'] / corner.vdd:.3f} VDD from a "
          f"{RAMP_NS / 1000:g} us ramp, ratio {ratio:.3f} (bounds {OPINION[0]:g} to {OPINION[1]:g})")
    return good


def keeper(names, folder):
    cells = function.load(names)
    ok = True
    for corner in spice.load_corners():
        for cell in cells.values():
            if not cell.hysteresis:
                raise SizingError(f"{cell.name} is not a state-holding gate")
            text = netlists(folder / cell.name, {})
            for pin in cell.inputs:
                for data in (True, False):
                    here = folder / cell.name / corner.name / f"{pin}_{'data' if data else 'null'}"
                    spice.run(keeper_deck(cell, corner, text, pin, data), here, "keeper")
                    table = spice.read_table(here / "dc.txt")
                    try:
                        level = trip(table["v-sweep"], table["v(x0.z)"], corner.vdd)
                    except KeyError as error:
                        raise SizingError(f"{here}: no column {error}")
                    good = keeper_ok(level, corner.vdd, data)
                    ok &= good
                    print(f"  {'pass' if good else 'FAIL'} {cell.name} at {corner.name}, {pin} "
                          f"{'rising (DATA)' if data else 'falling (NULL)'} against the keeper: Z trips at "
                          f"{level / corner.vdd:.3f} VDD (bound {TRIP_SHARE if data else 1 - TRIP_SHARE:g})")
    return ok


def extracted_balance(library, cell):
    """Slowest DATA and NULL delays over the inputs at the stated load, from the Liberty of the extracted cell."""
    data_edge, null_edge = ("fall", "rise") if cell.inverted else ("rise", "fall")
    points = [liberty.stated_point(library, cell, pin) for pin in cell.inputs]
    return max(p[data_edge] for p in points) * 1000, max(p[null_edge] for p in points) * 1000


def check(names, lib):
    corner = {c.name: c for c in spice.load_corners()}[CORNER]
    library = liberty.read(ROOT / lib / f"{corner.library_name}.lib")
    cells = function.load(names)
    ok = True
    for cell in cells.values():
        if not cell.hysteresis:
            raise SizingError(f"{cell.name} is not a state-holding gate")
        data, null = extracted_balance(library, cell)
        ratio = balanced(data, null)
        good = ratio <= BALANCE
        ok &= good
        print(f"  {'pass' if good else 'FAIL'} {cell.name} at {corner.name}, {cell.load}: DATA {data:.1f} ps, "
              f"NULL {null:.1f} ps, slower / faster {ratio:.3f} (at most {BALANCE:g})")
    return ok


def device_counts(text, name):
    count = {"N": 0, "P": 0}
    inside = False
    for line in text.splitlines():
        if line.startswith(".SUBCKT"):
            inside = line.split()[1] == name
        elif inside and line.startswith("X"):
            count["N" if "nmos" in line else "P"] += 1
    return count


def study(name, lib, workers, out):
    """Prints the sweep of one gate's row widths and the pair that the sizing rule picks."""
    cells = function.load()
    if name not in cells:
        raise SizingError(f"no logic cell {name}")
    cell = cells[name]
    corner = {c.name: c for c in spice.load_corners()}[CORNER]
    library = liberty.read(ROOT / lib / f"{corner.library_name}.lib")
    reference = liberty.fo4(library, *liberty.REFERENCE)
    slews = {"rise": reference["rise_slew"], "fall": reference["fall_slew"]}
    grid = [(n, p) for n in NMOS_NM for p in PMOS_NM]
    folder = out / name
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(measure, cell, cells, corner, slews, {name: size}, folder / f"n{size[0]}_p{size[1]}")
                   for size in grid]
        results = [future.result() for future in futures]
    count = device_counts(netlists(folder, {}), name)
    rows = [{"nmos_nm": n, "pmos_nm": p, "total_nm": count["N"] * n + count["P"] * p,
             "data_ps": data, "null_ps": null} for (n, p), (data, null) in zip(grid, results)]
    print(f"sizing: {name} at {corner.name}, load {cell.load}, input slews {slews['rise'] * 1000:.1f} ps "
          f"rise and {slews['fall'] * 1000:.1f} ps fall (FO4 of INV_X1 in {lib})")
    print("| N (nm) | P (nm) | Total width (um) | DATA (ps) | NULL (ps) | Slower / faster |")
    print("| --- | --- | --- | --- | --- | --- |")
    for row in rows:
        print(f"| {row['nmos_nm']} | {row['pmos_nm']} | {row['total_nm'] / 1000:.2f} | {row['data_ps']:.1f} | "
              f"{row['null_ps']:.1f} | {balanced(row['data_ps'], row['null_ps']):.3f} |")
    best = pick(rows)
    if best is None:
        raise SizingError(f"{name}: no width pair balances DATA and NULL within {BALANCE:g}")
    now = {c["name"]: c for c in tomllib.loads((ROOT / "cells/library.toml").read_text())["cell"]}[name]
    print(f"sizing: least total width within {BALANCE:g}: N {best['nmos_nm']} nm, P {best['pmos_nm']} nm; "
          f"library.toml has N {now['nmos_width']} nm, P {now['pmos_width']} nm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="char.sizing")
    parser.add_argument("cell", nargs="+")
    parser.add_argument("--check", action="store_true", help="judge the extracted cells' balance in --lib")
    parser.add_argument("--lib", default="lib", help="Liberty of the slews and pin capacitances")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    try:
        if args.check:
            ok = check(args.cell, args.lib)
            ok &= keeper(args.cell, ROOT / args.out / "keeper")
            first = function.load(args.cell[:1])[args.cell[0]]
            corner = {c.name: c for c in spice.load_corners()}[OPINION_CORNER]
            ok &= keeper_opinion(first, corner, ROOT / args.out / "keeper" / first.name / corner.name)
            print("sizing: " + ("every cell balanced, every input wins" if ok else "FAILED"))
            return 0 if ok else 1
        if len(args.cell) != 1:
            raise SizingError("the sweep takes one cell")
        study(args.cell[0], args.lib, args.workers, ROOT / args.out)
    except (SizingError, MeasureError, liberty.LibertyError, spice.SpiceError, function.FunctionError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
