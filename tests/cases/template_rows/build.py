import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ET
from collections import Counter
from itertools import cycle
from pathlib import Path

CASE = Path(__file__).resolve().parent
ROOT = CASE.parents[2]
LIBRARY = CASE / "library.toml"
STARTS = CASE / "starts"  # written by make starts
BUILD = ROOT / "build" / "template_rows"
TOP = "TEMPLATE_ROWS"
BOUNDARY = (189, 4)
INVERTER = "INV_FULL"
TAP = "TAP"
STEP_TIMEOUT = 300
DECK_TIMEOUT = 900

# ROWS
# Offsets are in sites. Row 0 is flipped and mirrored in x (R180), row 2 is
# flipped (M0), and row 1 alternates plain and mirrored (M90) inverters. Row 0
# is shifted one site from row 1, and row 2 starts two sites left of row 1, so
# its first TAP meets the TAP of row 1 corner to corner across the VDD rail.
# The offsets and the TAPs inside rows 0 and 2 also put one gate line straight
# above another across each rail.
ROWS = [
    {"offset": 3, "tap": "R180", "inverters": ["R180"], "cells": "TAP INV INV TAP INV INV TAP"},
    {"offset": 2, "tap": "R0", "inverters": ["R0", "M90"], "cells": "TAP INV INV INV INV TAP"},
    {"offset": 0, "tap": "M0", "inverters": ["M0"], "cells": "TAP INV INV TAP INV INV TAP"},
]

# A category path such as main.'M1.a' quotes only the names that hold a dot
REFERENCE = re.compile(r"'((?:[^'\\]|\\.)*)'|([^.']+)")

# Deck log lines that mean a table was lost while the run still went on
DECK_FAILURES = ("generated an exception", "Error parsing", "Traceback")


class CheckError(Exception):
    pass


# RESULTS DATABASE
def category_names(element):
    names = []
    for category in element.findall("category"):
        name = category.findtext("name", "").strip()
        names.append(name)
        inner = category.find("categories")
        if inner is not None:
            names.extend(f"{name}.{child}" for child in category_names(inner))
    return names


def reference_name(text):
    parts = REFERENCE.findall(text.strip())
    return ".".join(quoted or plain for quoted, plain in parts)


def read_results(path):
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except FileNotFoundError:
        raise CheckError(f"no results database at {path}")
    except (OSError, ET.ParseError) as error:
        raise CheckError(f"cannot read results database {path}: {error}")
    if root.tag != "report-database":
        raise CheckError(f"{path} is not a KLayout results database (root <{root.tag}>)")

    categories = root.find("categories")
    names = category_names(categories) if categories is not None else []
    if not names:
        raise CheckError(f"{path} has no rule categories, so the deck checked nothing")

    counts = Counter({name: 0 for name in names})
    samples = {}
    items = root.find("items")
    for item in items.findall("item") if items is not None else []:
        rule = reference_name(item.findtext("category", ""))
        counts[rule] += 1
        value = item.findtext("values/value", "").strip()
        samples.setdefault(rule, []).append((item.findtext("cell", "").strip(), value))
    return dict(counts), samples


def violations(counts):
    return {rule: count for rule, count in sorted(counts.items()) if count}


def summary(counts, samples, limit=3):
    failed = violations(counts)
    lines = [f"{len(counts)} rules checked, {len(failed)} violated, {sum(failed.values())} markers"]
    if failed:
        lines.append(f"{'rule':<24} {'count':>6}")
        lines.extend(f"{rule:<24} {count:>6}" for rule, count in failed.items())
        for rule in failed:
            for cell, value in samples.get(rule, [])[:limit]:
                lines.append(f"{rule} in {cell}: {value}")
    return "\n".join(lines) + "\n"


def table(counts):
    lines = [f"{'rule':<24} {'count':>6}"]
    lines.extend(f"{rule:<24} {count:>6}" for rule, count in sorted(counts.items()))
    return "\n".join(lines) + "\n"


def deck_failures(log):
    return [line.strip() for line in log.splitlines() if any(mark in line for mark in DECK_FAILURES)]


def find_results(run_dir):
    found = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if len(found) != 1:
        raise CheckError(f"expected one *_full.lyrdb in {run_dir}, found {len(found)}")
    return found[0]


# GENERATOR
def run(command, timeout=STEP_TIMEOUT):
    print("+", " ".join(str(word) for word in command), flush=True)
    result = subprocess.run([str(word) for word in command], cwd=ROOT, timeout=timeout)
    if result.returncode != 0:
        raise CheckError(f"{Path(str(command[0])).name} exited with {result.returncode}")


def generate():
    thresh = os.environ.get("THRESH", "target/release/thresh")
    solver = os.environ.get("SOLVER_PYTHON", "python3")
    library = LIBRARY.relative_to(ROOT)
    out = BUILD.relative_to(ROOT)
    run([thresh, "model", "--library", library, "--out", out])
    for cell in (INVERTER, TAP):
        run([solver, "solve/solve_cell.py", out / "model", cell, "cpsat", "--out", out / "solve", "--thresh", thresh,
             "--library", library, "--start", STARTS.relative_to(ROOT) / f"{cell}.cpsat.json"])
    run([thresh, "draw", "--library", library, "--out", out])


# ASSEMBLY
def copy_cell(layout, path, name):
    import klayout.db as db

    if layout.has_cell(name):
        raise CheckError(f"cell {name} is already in the layout")
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-9:
        raise CheckError(f"{path} has a database unit of {source.dbu}, not {layout.dbu}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def placement(orient, x, y, width, height):
    import klayout.db as db

    origins = {
        "R0": (x, y),
        "M90": (x + width, y),
        "M0": (x, y + height),
        "R180": (x + width, y + height),
    }
    return db.Trans(*origins[orient]) * getattr(db.Trans, orient)


def assemble(gds_dir, out):
    import klayout.db as db

    template = tomllib.loads((ROOT / "template.toml").read_text())
    site = template["site"]["width"]
    height = template["site"]["height"]

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: copy_cell(layout, Path(gds_dir) / f"{name}.gds", name) for name in (TAP, INVERTER)}
    boundary = layout.find_layer(*BOUNDARY)
    widths = {name: cell.bbox_per_layer(boundary).width() for name, cell in cells.items()}
    for name, width in widths.items():
        if width <= 0 or width % site:
            raise CheckError(f"{name} has a boundary {width} nm wide, not a whole number of sites")
    top = layout.create_cell(TOP)

    placed = []
    for number, row in enumerate(ROWS):
        x = row["offset"] * site
        y = number * height
        inverters = cycle(row["inverters"])
        for word in row["cells"].split():
            name = TAP if word == "TAP" else INVERTER
            orient = row["tap"] if name == TAP else next(inverters)
            top.insert(db.CellInstArray(cells[name].cell_index(), placement(orient, x, y, widths[name], height)))
            placed.append((number, name, orient, x, y))
            x += widths[name]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return placed


# KIT DECK
def run_deck(gds, run_dir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set")
    deck = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)

    # Keep --mp at 2 or more, because with one worker run_drc.py ignores
    # --run_dir and writes into a dated folder under the current directory.
    workers = max(2, len(os.sched_getaffinity(0)))

    # Start from an empty folder so that results of an earlier run are never read.
    shutil.rmtree(run_dir, ignore_errors=True)
    command = [python, deck, f"--path={gds}", f"--topcell={TOP}", f"--run_dir={run_dir}",
               "--no_density", f"--mp={workers}"]
    print("+", " ".join(str(word) for word in command), flush=True)

    # The deck starts one klayout per table. Run it in its own process group
    # and end the whole group on a time-out, so that none of them is left behind.
    process = subprocess.Popen([str(word) for word in command], cwd=ROOT, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        log, _ = process.communicate(timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise CheckError(f"run_drc.py did not finish in {DECK_TIMEOUT} s")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / "deck.log").write_text(log)

    # The deck exits 1 for violations as well as for errors, so its own
    # verdict is replaced by the count from the results database.
    if process.returncode not in (0, 1):
        raise CheckError(f"run_drc.py exited with {process.returncode}, see {run_dir}/deck.log")
    failures = deck_failures(log)
    if failures:
        raise CheckError(f"run_drc.py lost part of the run: {failures[0]}")
    return find_results(run_dir)


# MAIN
def main():
    gds = BUILD / "template_rows.gds"
    report = BUILD / "report.txt"
    report.unlink(missing_ok=True)
    try:
        generate()
        placed = assemble(BUILD / "gds", gds)
        print(f"{TOP}: {len(ROWS)} rows, {len(placed)} instances, wrote {gds.relative_to(ROOT)}")
        results = run_deck(gds, BUILD / "drc")
        counts, samples = read_results(results)
    except (CheckError, subprocess.TimeoutExpired, OSError) as error:
        print(f"template_rows: {error}", file=sys.stderr)
        BUILD.mkdir(parents=True, exist_ok=True)
        report.write_text(f"failed: {error}\n")
        return 1

    text = summary(counts, samples)
    report.write_text(f"{text}\n{table(counts)}")
    print(text, end="")
    return 1 if violations(counts) else 0


if __name__ == "__main__":
    sys.exit(main())
