#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

KEYWORDS = {
    "input", "output", "inout", "wire", "reg", "tri", "wand", "wor", "supply0", "supply1",
    "assign", "parameter", "localparam", "defparam", "genvar", "integer",
}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s*(?:#\s*\(.*?\)\s*)?({IDENTIFIER})\s*(?:\[[^\]]*\]\s*)?\(", re.S)
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})(.*?)\bendmodule\b", re.S)
LEF_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)
LEF_SITE = re.compile(r"^\s*SITE\s+\S+\s*$", re.M)
LIBERTY_LIBRARY = re.compile(r"^\s*library\s*\(", re.M)
LIBERTY_CELL = re.compile(r"\bcell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)")


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror or error}")
    if b"\0" in data:
        raise NetlistError(f"{what} {path} is not a text file")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        raise NetlistError(f"{what} {path} is not UTF-8 text")


def blank_comments(text):
    # Comments are blanked to spaces, keeping newlines, so offsets still give line numbers
    def blank(match):
        return re.sub(r"[^\n]", " ", match[0])

    text = re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.S)
    return re.sub(r"^[ \t]*`[^\n]*", blank, text, flags=re.M)


def closing(text, start):
    """The offset of the parenthesis that closes the one at start, or -1."""
    depth = 0
    for offset in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[offset], 0)
        if depth == 0:
            return offset
    return -1


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


# NETLIST
def instances(path):
    """The (cell, instance, line) of every instance in a structural Verilog netlist, and its module names."""
    text = blank_comments(read_text(path, "netlist"))
    if "/*" in text:
        raise NetlistError(f"{path}:{line_of(text, text.index('/*'))}: comment is not closed")

    modules, found, last = [], [], 0
    for module in MODULE.finditer(text):
        if text[last:module.start()].strip():
            raise NetlistError(f"{path}:{line_of(text, last)}: text outside a module")
        last = module.end()
        modules.append(module[1])

        body, start = module[2], module.start(2)
        header = body.find(";")
        if header < 0:
            raise NetlistError(f"{path}:{line_of(text, start)}: module {module[1]} has no port list")
        offset = start + header + 1
        for statement in body[header + 1:].split(";"):
            words = statement.split()
            at = offset + len(statement) - len(statement.lstrip())
            offset += len(statement) + 1
            if not words or words[0] in KEYWORDS:
                continue
            instance = INSTANCE.match(statement.strip())
            if not instance or closing(statement.strip(), instance.end() - 1) != len(statement.strip()) - 1:
                raise NetlistError(f"{path}:{line_of(text, at)}: cannot read '{' '.join(words)[:60]}'")
            found.append((instance[1], instance[2], line_of(text, at)))

    if text[last:].strip():
        raise NetlistError(f"{path}:{line_of(text, last)}: text outside a module, or a module without endmodule")
    if not modules:
        raise NetlistError(f"{path} holds no module")
    return found, modules


# LIBRARY
def lef_cells(paths):
    cells = set()
    for path in paths:
        text = read_text(path, "LEF")
        if not LEF_MACRO.search(text) and not LEF_SITE.search(text):
            raise NetlistError(f"LEF {path} holds no MACRO and no SITE")
        cells |= set(LEF_MACRO.findall(text))
    return cells


def liberty_cells(paths):
    cells = {}
    for path in paths:
        text = read_text(path, "Liberty")
        if not LIBERTY_LIBRARY.search(text) or not LIBERTY_CELL.search(text):
            raise NetlistError(f"Liberty {path} holds no library with a cell")
        cells[path] = set(LIBERTY_CELL.findall(text))
    return cells


def check(netlist, lefs, liberties):
    found, modules = instances(netlist)
    macros = lef_cells(lefs)
    liberty_views = liberty_cells(liberties)

    problems = []
    for cell, instance, line in found:
        if cell in modules:
            continue
        lacking = []
        if cell not in macros:
            lacking.append("no LEF macro")
        lacking += [f"not in {path}" for path, names in liberty_views.items() if cell not in names]
        if lacking:
            problems.append(f"{netlist}:{line}: cell {cell} (instance {instance}) is missing from the library: {', '.join(lacking)}")
    if problems:
        raise NetlistError("\n".join(problems))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Refuse a structural netlist that names a cell the library lacks.")
    parser.add_argument("netlist")
    parser.add_argument("--lef", nargs="+", required=True, help="cell LEF files")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files, each of which must hold every cell")
    args = parser.parse_args(argv)

    try:
        found = check(args.netlist, args.lef, args.liberty)
    except NetlistError as error:
        for line in str(error).splitlines():
            print(f"check_netlist: {line}", file=sys.stderr)
        return 1
    cells = sorted({cell for cell, _, _ in found})
    print(f"check_netlist: {args.netlist}: {len(found)} instances of {len(cells)} cells ({' '.join(cells)}), all in the library")
    return 0


if __name__ == "__main__":
    sys.exit(main())
