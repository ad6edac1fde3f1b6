import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "check_netlist.py"

spec = importlib.util.spec_from_file_location("check_netlist", SCRIPT)
check_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_netlist)

NETLIST = """\
// Two stages of a Muller pipeline.
module pipe (req_in, ack_in, req_out);
  input req_in, ack_in;
  output req_out;
  wire r0, na;

  BUF_X2 u_req (.A(req_in), .Y(r0));
  /* the enable */
  INV_X1 u_na (.A(ack_in), .Y(na));
  TH22_X1 u_c1 (.A(r0), .B(na), .Y(req_out));
endmodule
"""

SITE_LEF = "VERSION 5.8 ;\nSITE ThreshSite\n    CLASS CORE;\n    SIZE 0.48 BY 3.36 ;\nEND ThreshSite\nEND LIBRARY\n"


def lef(*cells):
    macros = "".join(f"MACRO {cell}\n    CLASS CORE ;\n    SITE ThreshSite ;\nEND {cell}\n" for cell in cells)
    return f"VERSION 5.8 ;\n{macros}END LIBRARY\n"


def liberty(*cells):
    body = "".join(f"  cell ({cell}) {{\n    area : 1.0;\n  }}\n" for cell in cells)
    return f"library (ember_thresh_tt_1p20V_25C) {{\n{body}}}\n"


@pytest.fixture
def library(tmp_path):
    (tmp_path / "ThreshSite.lef").write_text(SITE_LEF)
    (tmp_path / "cells.lef").write_text(lef("BUF_X2", "INV_X1", "TH22_X1", "TAP"))
    (tmp_path / "tt.lib").write_text(liberty("BUF_X2", "INV_X1", "TH22_X1", "TAP"))
    (tmp_path / "ss.lib").write_text(liberty("BUF_X2", "INV_X1", "TH22_X1", "TAP"))
    return {
        "lefs": [str(tmp_path / "ThreshSite.lef"), str(tmp_path / "cells.lef")],
        "liberties": [str(tmp_path / "tt.lib"), str(tmp_path / "ss.lib")],
    }


def write(tmp_path, text, name="block.v"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ACCEPTED
def test_good_netlist_accepted(tmp_path, library):
    found = check_netlist.check(write(tmp_path, NETLIST), library["lefs"], library["liberties"])
    assert found == [("BUF_X2", "u_req", 7), ("INV_X1", "u_na", 9), ("TH22_X1", "u_c1", 10)]


def test_own_modules_are_not_library_cells(tmp_path, library):
    text = NETLIST + "module top (a, b, y);\n  input a, b;\n  output y;\n  pipe u_pipe (.req_in(a), .ack_in(b), .req_out(y));\nendmodule\n"
    found = check_netlist.check(write(tmp_path, text), library["lefs"], library["liberties"])
    assert ("pipe", "u_pipe", 15) in found


def test_demo_netlist_reads():
    found, modules = check_netlist.instances(ROOT / "demo" / "rtl" / "ncl_demo.v")
    assert modules == ["ncl_demo"]
    assert sorted({cell for cell, _, _ in found}) == ["BUF_X2", "INV_X1", "TH22N_X1", "TH22_X1"]
    assert len(found) == 9


# REFUSED
def test_missing_cell_refused(tmp_path, library):
    path = write(tmp_path, NETLIST.replace("TH22_X1 u_c1", "TH23_X1 u_c1"))
    with pytest.raises(check_netlist.NetlistError) as refused:
        check_netlist.check(path, library["lefs"], library["liberties"])
    message = str(refused.value)
    assert f"{path}:10: cell TH23_X1 (instance u_c1)" in message
    assert "no LEF macro" in message


def test_cell_missing_from_one_corner_refused(tmp_path, library):
    (tmp_path / "ss.lib").write_text(liberty("BUF_X2", "INV_X1", "TAP"))
    with pytest.raises(check_netlist.NetlistError) as refused:
        check_netlist.check(write(tmp_path, NETLIST), library["lefs"], library["liberties"])
    message = str(refused.value)
    assert "cell TH22_X1" in message
    assert f"not in {tmp_path / 'ss.lib'}" in message
    assert "no LEF macro" not in message


def test_missing_netlist_refused(tmp_path, library):
    with pytest.raises(check_netlist.NetlistError, match="cannot read netlist .*missing.v"):
        check_netlist.check(str(tmp_path / "missing.v"), library["lefs"], library["liberties"])


def test_missing_liberty_refused(tmp_path, library):
    with pytest.raises(check_netlist.NetlistError, match="cannot read Liberty .*nokit.lib"):
        check_netlist.check(write(tmp_path, NETLIST), library["lefs"], [str(tmp_path / "nokit.lib")])


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "holds no module"),
        ("this is not verilog\n", "text outside a module"),
        (NETLIST.replace("endmodule", ""), "without endmodule"),
        (NETLIST.replace(".Y(r0));", ".Y(r0)"), "cannot read"),
        (NETLIST.replace("/* the enable */", "/* the enable"), "comment is not closed"),
    ],
)
def test_garbled_netlist_refused(tmp_path, library, text, reason):
    with pytest.raises(check_netlist.NetlistError, match=reason):
        check_netlist.check(write(tmp_path, text), library["lefs"], library["liberties"])


def test_binary_netlist_refused(tmp_path, library):
    path = tmp_path / "block.v"
    path.write_bytes(b"\x1f\x8b\x08\x00\x00\x00\x00\x00")
    with pytest.raises(check_netlist.NetlistError, match="not a text file"):
        check_netlist.check(str(path), library["lefs"], library["liberties"])


def test_garbled_library_refused(tmp_path, library):
    (tmp_path / "tt.lib").write_text("garbage\n")
    with pytest.raises(check_netlist.NetlistError, match="no library with a cell"):
        check_netlist.check(write(tmp_path, NETLIST), library["lefs"], library["liberties"])


# COMMAND LINE
def test_command_exit_codes(tmp_path, library):
    arguments = [sys.executable, str(SCRIPT), "--lef", *library["lefs"], "--liberty", *library["liberties"]]

    good = subprocess.run([*arguments[:2], write(tmp_path, NETLIST), *arguments[2:]], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "3 instances of 3 cells" in good.stdout

    bad = write(tmp_path, NETLIST.replace("BUF_X2 u_req", "BUF_X4 u_req"), "bad.v")
    refused = subprocess.run([*arguments[:2], bad, *arguments[2:]], capture_output=True, text=True)
    assert refused.returncode == 1
    assert f"check_netlist: {bad}:7: cell BUF_X4 (instance u_req) is missing from the library" in refused.stderr
