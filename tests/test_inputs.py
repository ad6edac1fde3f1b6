import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
TEMPLATE = ROOT / "template.toml"
LIBRARY = ROOT / "cells" / "library.toml"


def variant(tmp_path, source, pattern, replacement):
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} does not match exactly once in {source.name}"
    path = tmp_path / source.name
    path.write_text(text)
    return path


def thresh(command, template=TEMPLATE, library=LIBRARY, options=()):
    argv = [str(THRESH), command, "--template", str(template), "--library", str(library), *options]
    return subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, timeout=60)


def check_refused(result, path, *fragments):
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith(f"thresh: {path}: ")
    for fragment in fragments:
        assert fragment in result.stderr


def test_real_files_pass():
    result = thresh("check")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


# TEMPLATE
TEMPLATE_CASES = {
    "missing key": (r"^gate_track = 3.*\n", "", ["missing field `gate_track`"]),
    "missing rule": (r'^"Cnt\.e" = 140.*\n', "", ["missing rule 'Cnt.e'"]),
    "wrong type": (r"^grid = 5", 'grid = "5"', ["grid", "invalid type"]),
    "float": (r"^pitch = 36000", "pitch = 36000.0", ["pitch", "invalid type"]),
    "off grid": (r"^width = 480", "width = 483", ["site.width = 483"]),
    "off-grid rule": (r'^"Gat\.b" = 180', '"Gat.b" = 183', ["'Gat.b' = 183 is off the 5 nm grid"]),
    "zero rule": (r'^"Cnt\.e" = 140', '"Cnt.e" = 0', ["'Cnt.e' must be positive"]),
    "unknown key": (r"^\[rails\]\n", "[rails]\nspacing = 10\n", ["unknown field `spacing`"]),
    "unknown rule": (r'^"Gat\.b" = 180', '"Gat.b" = 180\n"Gat.z" = 100', ["unknown rule 'Gat.z'"]),
    "broken syntax": (r"^\[site\]", "[site", ["TOML parse error", "[site"]),
    "windows": (r"^top = 1040", "top = 1700", ["nmos below pmos"]),
    "nokit": (r'^kit = "ihp-sg13g2"', 'kit = "nokit"', ["unknown kit 'nokit'"]),
}


@pytest.mark.parametrize("name", TEMPLATE_CASES)
def test_template_refused(tmp_path, name):
    pattern, replacement, fragments = TEMPLATE_CASES[name]
    path = variant(tmp_path, TEMPLATE, pattern, replacement)
    check_refused(thresh("check", template=path), path, *fragments)


# The first two make gate_contact_y or half of M1.b fall between grid points,
# and the last puts the gate track outside the signal tracks.
PANICS = {
    "odd contact": (r"^cont = 160", "cont = 165"),
    "odd M1.b": (r'^"M1\.b" = 180', '"M1.b" = 185'),
    "gate track": (r"^gate_track = 3", "gate_track = 9"),
}


@pytest.mark.parametrize("name", PANICS)
def test_checked_template_builds(tmp_path, name):
    path = variant(tmp_path, TEMPLATE, *PANICS[name])
    check = thresh("check", template=path)
    if check.returncode != 0:
        check_refused(check, path)
        return
    model = thresh("model", template=path, options=["--out", str(tmp_path)])
    assert model.returncode == 0, model.stderr


# LIBRARY
LIBRARY_CASES = {
    "missing key": (r"^pmos = .*\n", "", ["missing field `pmos`"]),
    "missing cell key": (r"(# sg13g2_inv_1\n)pmos_width = .*\n", r"\1", ["cell 'INV_X1'", "missing pmos_width"]),
    "wrong type": (r"^nmos_width = 740(?= +# sg13g2_inv_1)", 'nmos_width = "740"', ["nmos_width", "invalid type"]),
    "wrong bool": (r"^hysteresis = false(?=\nnmos_width = 740)", 'hysteresis = "no"', ["hysteresis", "invalid type"]),
    "unknown kind": (r'^kind = "logic"(?=\ninputs = \["A"\]\noutput = "Y"\nset = "A"\ninverted = true)', 'kind = "gate"', ["gate", "unknown variant"]),
    "negative width": (r"^nmos_width = 740(?= +# sg13g2_inv_1)", "nmos_width = -740", ["nmos_width must be positive"]),
    "unknown key": (r"^hysteresis = false(?=\nnmos_width = 740)", "hysteresis = false\ndrive = 2", ["unknown field `drive`"]),
    "broken syntax": (r"^\[\[cell\]\]\nname = \"INV_X1\"", '[[cell]\nname = "INV_X1"', ["TOML parse error", "[[cell]"]),
    "nokit": (r'^kit = "ihp-sg13g2"', 'kit = "nokit"', ["unknown kit 'nokit'"]),
    "unknown input": (r'^set = "A"(?=\ninverted = true)', 'set = "A & B"', ["cell 'INV_X1'", "'B', which is not an input"]),
    "open parenthesis": (r'^set = "A"(?=\ninverted = true)', 'set = "(A | A"', ["cell 'INV_X1'", "missing ')'"]),
    "close parenthesis": (r'^set = "A"(?=\ninverted = true)', 'set = "A)"', ["cell 'INV_X1'", "unexpected ')'"]),
    "empty set": (r'^set = "A"(?=\ninverted = true)', 'set = ""', ["cell 'INV_X1'", "set function is empty"]),
    "duplicate cell": (r'^name = "FILL1"', 'name = "TAP"', ["cell 'TAP' is listed twice"]),
}


@pytest.mark.parametrize("name", LIBRARY_CASES)
def test_library_refused(tmp_path, name):
    pattern, replacement, fragments = LIBRARY_CASES[name]
    path = variant(tmp_path, LIBRARY, pattern, replacement)
    check_refused(thresh("check", library=path), path, *fragments)


OFF_GRID = {
    "nmos_width": (r"^nmos_width = 740(?= +# sg13g2_inv_1)", "nmos_width = 743"),
    "pmos_width": (r"(# sg13g2_inv_1\n)pmos_width = 1120", r"\1pmos_width = 1122"),
    "length": (r"^length = 130", "length = 133"),
}


@pytest.mark.parametrize("key", OFF_GRID)
def test_library_off_grid_refused(tmp_path, key):
    path = variant(tmp_path, LIBRARY, *OFF_GRID[key])
    check_refused(thresh("check", library=path), path, key)
