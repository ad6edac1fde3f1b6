import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from char import spice

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/bench_char"


def timed(command):
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    return time.monotonic() - started


def main(argv=None):
    cells = (argv if argv is not None else sys.argv[1:])
    if not cells:
        print("usage: python -m char.bench CELL ...", file=sys.stderr)
        return 2
    if not shutil.which("taskset"):
        print("bench: taskset is not installed", file=sys.stderr)
        return 1
    cores = os.cpu_count()
    setups = [(f"{cores} cores", [], cores), ("2 cores", ["taskset", "-c", "0,1"], 2)]
    corners = [c.name for c in spice.load_corners()]
    print(f"{'cell':<12} {'corner':<8} " + " ".join(f"{name:>10}" for name, _, _ in setups))
    for cell in cells:
        for corner in corners + ["all"]:
            times = []
            for _, prefix, workers in setups:
                which = [] if corner == "all" else ["--corner", corner]
                command = [*prefix, sys.executable, "-m", "char.characterise", cell, *which,
                           "--workers", str(workers), "--out", OUT]
                times.append(timed(command))
            print(f"{cell:<12} {corner:<8} " + " ".join(f"{t:>9.1f}s" for t in times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
