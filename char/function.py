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

    def set(self, values):
        bits = sum(1 << index for index, name in enumerate(self.inputs) if values[name])
        return bits in self.set_true

    def output_after(self, values, previous):
        if not self.hysteresis:
            return int(self.set(values)) ^ self.inverted
        if self.set(values):
            inner = 1
        elif not any(values.values()):
            inner = 0
        else:
            inner = previous ^ self.inverted
        return inner ^ self.inverted

    def liberty_function(self):
        if self.hysteresis:
            raise FunctionError(f"{self.name}: a state-holding cell needs a statetable, which is not written yet")
        return "!" + self.set_text if self.inverted else self.set_text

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
                                        entry["set"], frozenset(entry["set_true"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FunctionError(f"garbled cell functions from thresh: {error!r}")
    return cells


def combinational():
    """The cells that the characteriser measures; state-holding gates come with statetables."""
    return {name: cell for name, cell in load().items() if not cell.hysteresis}


def load(names=()):
    thresh = os.environ.get("THRESH", str(ROOT / "target" / "release" / "thresh"))
    result = subprocess.run([thresh, "function", *names], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FunctionError(result.stderr.strip() or f"{thresh} function failed")
    return parse(result.stdout)
