import json
import os
import subprocess
from dataclasses import dataclass
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    input_edge: str
    output_edge: str
    side: tuple          # ((input, level), ...) of the other inputs
    held: int | None     # output before the edge, for a state-holding cell


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    inverted: bool
    hysteresis: bool
    set_text: str
    set_true: frozenset
    reset_true: frozenset
    load: str | None = None
    load_note: str | None = None

    def bits(self, values):
        return sum(1 << index for index, name in enumerate(self.inputs) if values[name])

    def vector(self, bits):
        return {name: bits >> index & 1 for index, name in enumerate(self.inputs)}

    def output_after(self, values, previous):
        bits = self.bits(values)
        if bits in self.set_true:
            return 1 ^ self.inverted
        if bits in self.reset_true:
            return 0 ^ self.inverted
        if not self.hysteresis:
            raise FunctionError(f"{self.name}: input vector {bits} is neither set nor reset")
        return previous

    def liberty_function(self):
        if self.hysteresis:
            return "IQ"
        return "!" + self.set_text if self.inverted else self.set_text

    def statetable(self):
        """Rows of (input levels, next IQ) over every input vector; IQ is the output's own level."""
        if not self.hysteresis:
            raise FunctionError(f"{self.name}: a combinational cell has no statetable")
        both = self.set_true & self.reset_true
        if both:
            raise FunctionError(f"{self.name}: input vector {min(both)} both sets and resets the gate")
        rows = []
        for bits in range(1 << len(self.inputs)):
            levels = ["H" if bits >> index & 1 else "L" for index in range(len(self.inputs))]
            if bits in self.set_true or bits in self.reset_true:
                rows.append((levels, "H" if (bits in self.set_true) ^ self.inverted else "L"))
            else:
                rows.append((levels, "N"))
        return rows

    def preset(self, output):
        """An input vector that forces the output to the given level: most inputs high to set, fewest to reset."""
        setting = (output == 1) ^ self.inverted
        vectors = self.set_true if setting else self.reset_true
        if not vectors:
            raise FunctionError(f"{self.name}: no input vector gives output {output}")
        ones = lambda bits: bin(bits).count("1")
        pick = max(vectors, key=lambda b: (ones(b), -b)) if setting else min(vectors, key=lambda b: (ones(b), b))
        return self.vector(pick)

    def states(self):
        """Every stable (inputs, output) pair."""
        found = []
        for levels in product((0, 1), repeat=len(self.inputs)):
            values = dict(zip(self.inputs, levels))
            for previous in ((0, 1) if self.hysteresis else (None,)):
                output = self.output_after(values, previous if previous is not None else 0)
                if previous is not None and output != previous:
                    continue
                found.append((values, output))
        return found

    def arcs(self):
        """Each input edge that moves the output, with the side state it needs."""
        found = []
        for values, output in self.states():
            for pin in self.inputs:
                edge = "fall" if values[pin] else "rise"
                after = dict(values, **{pin: 1 - values[pin]})
                moved = self.output_after(after, output)
                if moved == output:
                    continue
                side = tuple((name, values[name]) for name in self.inputs if name != pin)
                found.append(Arc(pin, edge, "rise" if moved else "fall", side,
                                 output if self.hysteresis else None))
        return found

    def sense(self, pin):
        edges = {(arc.input_edge == arc.output_edge) for arc in self.arcs() if arc.pin == pin}
        if not edges:
            raise FunctionError(f"{self.name}: input {pin} never moves the output")
        if edges == {True}:
            return "positive_unate"
        if edges == {False}:
            return "negative_unate"
        return "non_unate"


def when(values, output=None, output_name=None):
    terms = [name if level else "!" + name for name, level in values.items()]
    if output_name is not None:
        terms.append(output_name if output else "!" + output_name)
    return "&".join(terms)


def parse(text):
    try:
        data = json.loads(text)
        cells = {}
        for entry in data["cells"]:
            cells[entry["name"]] = Cell(entry["name"], tuple(entry["inputs"]), entry["output"],
                                        bool(entry["inverted"]), bool(entry["hysteresis"]),
                                        entry["set"], frozenset(entry["set_true"]), frozenset(entry["reset_true"]),
                                        entry.get("load"), entry.get("load_note"))
    except (ValueError, KeyError, TypeError) as error:
        raise FunctionError(f"garbled cell functions from thresh: {error!r}")
    return cells


def load(names=(), library=None):
    thresh = os.environ.get("THRESH", str(ROOT / "target" / "release" / "thresh"))
    options = ["--library", str(library)] if library else []
    result = subprocess.run([thresh, "function", *options, *names], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FunctionError(result.stderr.strip() or f"{thresh} function failed")
    return parse(result.stdout)
