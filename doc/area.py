#!/usr/bin/env python3
"""Device-area estimate of the schematic blocks, written as doc/area.rst."""

import argparse
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugel import spice  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = (PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")
TOP = "sugel_pll"
DRAWN = "pumps"

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PLATES = {"cap_cmim", "rppd", "rsil", "rhigh"}
# a device drawn without as and ad gets the kit's end diffusion on both sides
END_DIFFUSION = 0.34e-6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)")
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "ceil": math.ceil,
             "sqrt": math.sqrt, "abs": abs}


class AreaError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    defaults: dict
    params: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Row:
    instances: int = 0
    devices: int = 0
    area: float = 0.0


# netlist reading

def cards(text):
    try:
        return spice.cards(text)
    except spice.SimulationError as err:
        raise AreaError(str(err)) from None


def split_words(card):
    """Words of a card; braces and quotes keep their blanks."""
    words, depth, quoted, current = [], 0, False, ""
    for char in card:
        if char == "'":
            quoted = not quoted
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise AreaError(f"unbalanced braces or quotes in {card!r}")
    return words + ([current] if current else [])


def assignments(words):
    pairs = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise AreaError(f"parameter without a value: {word}")
        pairs[name] = value
    return pairs


def read_subckts(texts):
    """Every subcircuit of the texts with its defaults, .param lines and x instances; plain
    R, L and C elements are no drawn devices and are left out."""
    subckts = {}
    scope = None
    for text in texts:
        for card in cards(text):
            words = split_words(card)
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                scope = Subckt(words[1], assignments(words[2 + len(ports):]))
                subckts[scope.name] = scope
            elif words[0] == ".ends":
                scope = None
            elif scope is None:
                continue
            elif words[0] == ".param":
                scope.params += assignments(words[1:]).items()
            elif words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                scope.instances.append(Instance(words[0], nodes[-1],
                                                assignments(words[1 + len(nodes):])))
    return subckts


def read_liberty(text):
    """Area of every cell of a Liberty file (um2)."""
    areas = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)",
                             text):
        areas[match.group(1).lower()] = float(match.group(2))
    if not areas:
        raise AreaError("no cell area in the Liberty file")
    return areas


# parameter expressions

def _ternary(expr):
    condition, rest = expr.split("?", 1)
    if ":" not in rest:
        raise AreaError(f"'?' without ':' in {expr!r}")
    high, low = rest.split(":", 1)
    return f"(({high}) if ({condition}) else ({low}))"


def python_expression(text):
    expr = text.strip().strip("'")
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        suffix = match.group(3)
        unit = "meg" if suffix.startswith("meg") else suffix[:1]
        if unit and unit not in SCALE:
            raise AreaError(f"unknown scale {suffix!r} in {text!r}")
        return repr(value * SCALE.get(unit, 1.0))

    expr = NUMBER.sub(number, expr)
    while "?" in expr:
        inner = re.search(r"\(([^()]*\?[^()]*)\)", expr)
        if inner:
            expr = expr[:inner.start()] + _ternary(inner.group(1)) + expr[inner.end():]
        else:
            expr = _ternary(expr)
    return expr


def evaluate(text, scope):
    try:
        value = eval(python_expression(text), {"__builtins__": {}}, {**FUNCTIONS, **scope})
        return float(value)
    except AreaError:
        raise
    except Exception as err:
        raise AreaError(f"cannot evaluate {text!r}: {err}") from None


def child_scope(subckt, overrides, scope):
    """Parameters inside one instance of subckt: its defaults, the instance's values taken
    in the parent's scope, then its .param lines in order."""
    inner = {name: evaluate(value, {}) for name, value in subckt.defaults.items()}
    inner.update({name: evaluate(value, scope) for name, value in overrides.items()})
    for name, value in subckt.params:
        inner[name] = evaluate(value, inner)
    return inner


# device area

def device_area(cell, params, liberty):
    """Drawn area of one kit device in m2 (standard cells in um2 from Liberty, converted)."""
    count = params.get("m", 1.0)
    if cell in MOS:
        if "w" not in params or "l" not in params:
            raise AreaError(f"{cell} without w and l")
        diffusion = params.get("as", 0.0) + params.get("ad", 0.0)
        if diffusion <= 0:
            diffusion = 2 * END_DIFFUSION * params["w"]
        return count * (params["w"] * params["l"] + diffusion)
    if cell in PLATES:
        if "w" not in params or "l" not in params:
            raise AreaError(f"{cell} without w and l")
        return count * params["w"] * params["l"]
    if cell in liberty:
        return count * liberty[cell] * 1e-12
    raise AreaError(f"no area rule for {cell}")


def tally(subckts, blocks, liberty, top=TOP):
    """Instances, devices and device area (m2) of each leaf block under top, in the order in
    which the hierarchy first places them. Kit devices that a parent places itself count
    under that parent's name."""
    if top not in subckts:
        raise AreaError(f"no subcircuit {top}")
    rows = {}

    def visit(cell, scope, block):
        for instance in subckts[cell].instances:
            child = instance.cell
            if child in subckts:
                inner = child_scope(subckts[child], instance.params, scope)
                owner = block
                if block is None and child in blocks:
                    owner = child
                    rows.setdefault(child, Row()).instances += 1
                visit(child, inner, owner)
                continue
            params = {name: evaluate(value, scope) for name, value in instance.params.items()}
            row = rows.setdefault(block or cell, Row())
            row.devices += 1
            row.area += device_area(child, params, liberty)

    visit(top, {}, None)
    return rows


def layout_area(gds):
    """Bounding-box area of a GDS file's top cell (um2), read with KLayout."""
    try:
        import klayout.db as db
    except ImportError:
        raise AreaError("the klayout module is needed to read the layout's area") from None
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


# report

def table(rows, header):
    widths = [max(len(str(r[k])) for r in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return [line.rstrip() for line in lines] + [rule]


def report(rows, drawn_layout=None):
    body = [[name, row.instances or "", row.devices, f"{row.area * 1e12:,.0f}"]
            for name, row in rows.items()]
    total = sum(row.area for row in rows.values()) * 1e12
    body.append(["total", "", sum(row.devices for row in rows.values()), f"{total:,.0f}"])
    lines = [
        ".. generated by doc/area.py (make area); edit the generator, not this file",
        "",
        "Device area",
        "===========",
        "",
        *textwrap.wrap(
        "The table below is a device-area estimate of the schematic blocks, not a layout. It "
        "is generated by ``doc/area.py`` from ``cells/*.spice`` and ``top/*.spice``. Each "
        "leaf block's devices are summed over every instance that ``sugel_pll`` places, "
        "with the parameters of that instance. A MOS device counts its gate area W x L (all "
        "fingers) plus the source and drain areas (as, ad) of its schematic line, or "
        "0.34 um of diffusion on each side where these are not given. A cap_cmim, rppd or "
        "rsil counts W x L of its body without heads or contacts, and a kit standard cell "
        "its Liberty area (typ_1p20V_25C). Spacing, wells, guard rings, wiring, the coil "
        "(a model of its own with no drawn device) and the estimated wire capacitors are "
        "not counted. The divider's row holds the kit cells that the divider places "
        "itself (output stage, range extension and retiming).", 96),
        "",
        *table(body, ["block", "instances", "devices", "device area (um2)"]),
        "",
    ]
    if drawn_layout is not None:
        drawn = rows[DRAWN].area * 1e12
        lines += [
            *textwrap.wrap(
                f"The drawn pumps cover {drawn_layout:,.0f} um2 in their layout (bounding box "
                f"of ``build/gds/pumps.gds``), {drawn_layout / drawn:.1f} times their device "
                f"area of {drawn:,.0f} um2.", 96),
            "",
        ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--layout", type=Path, help="GDS of the drawn pumps")
    args = parser.parse_args(argv)
    cell_files = sorted((ROOT / "cells").glob("*.spice"))
    top_files = sorted((ROOT / "top").glob("*.spice"))
    if not cell_files or not top_files:
        raise AreaError("no netlists in cells/ or top/")
    subckts = read_subckts(path.read_text() for path in [*cell_files, *top_files])
    blocks = {path.stem for path in cell_files if path.stem in subckts}
    rows = tally(subckts, blocks, read_liberty(LIBERTY.read_text()))
    drawn = layout_area(args.layout) if args.layout else None
    args.output.write_text(report(rows, drawn))
    for name, row in rows.items():
        print(f"{name}_area_um2 = {row.area * 1e12:.0f}")
    if drawn is not None:
        print(f"{DRAWN}_layout_area_um2 = {drawn:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (AreaError, OSError) as err:
        print(f"area: {err}", file=sys.stderr)
        sys.exit(1)
