"""Metal-only structures whose extracted capacitance follows by hand from the
kit's Magic extraction coefficients (issue 24, tests/test_extract_caps.py).

Each function draws one structure from its parameters (integer nm) and names
the cell after them.  Every line is a net of its own: its met1/met2 shape is
also a pin shape with a label, so Magic names the net and makes it a port.
Nothing is drawn below met1, so the only other node is Magic's substrate.
"""
from __future__ import annotations

from pathlib import Path

from ..library import write_gds
from ..primitives.canvas import Canvas
from ..tech import RuleError, Tech, default_tech

# Rules of the table (sky130.toml) that each metal's lines must keep.
METAL_RULES = {"met1": ("m1.1", "m1.2", "m1.6"), "met2": ("m2.1", "m2.2", "m2.6")}


def _check_line(tech: Tech, metal: str, width: int, length: int) -> None:
    w_rule, _, area_rule = METAL_RULES[metal]
    if min(width, length) < tech.rule(w_rule):
        raise RuleError(f"{metal} line {width} x {length} nm is narrower than {w_rule} "
                        f"({tech.rule(w_rule)} nm)")
    if width * length < tech.rule(area_rule):
        raise RuleError(f"{metal} line {width} x {length} nm is below {area_rule} "
                        f"({tech.rule(area_rule)} nm^2)")


def _line(cv: Canvas, metal: str, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
    """A line that is a named port: drawing, pin shape on top, label at its centre."""
    _check_line(cv.tech, metal, min(x1 - x0, y1 - y0), max(x1 - x0, y1 - y0))
    r = cv.rect(metal, x0, y0, x1, y1)
    cv.rect(f"{metal}_pin", x0, y0, x1, y1)
    # centre snapped down to the grid: the label only has to lie on the shape
    g = cv.tech.grid
    cv.label(f"{metal}_label", net, r.cx // g * g, r.cy // g * g)
    cv.add_port(net, r)


def single_line(width: int, length: int, tech: Tech | None = None) -> tuple[Canvas, str]:
    """One met1 line A, `width` x `length`, along y, over bare substrate."""
    cv = Canvas(tech or default_tech())
    _line(cv, "met1", "A", 0, 0, width, length)
    return cv, f"capm1_w{width}_l{length}"


def parallel_lines(width: int, spacing: int, length: int,
                   tech: Tech | None = None) -> tuple[Canvas, str]:
    """Two met1 lines A and B side by side, `spacing` apart (edge to edge)."""
    cv = Canvas(tech or default_tech())
    rule = METAL_RULES["met1"][1]
    if spacing < cv.tech.rule(rule):
        raise RuleError(f"met1 spacing {spacing} nm is below {rule} ({cv.tech.rule(rule)} nm)")
    _line(cv, "met1", "A", 0, 0, width, length)
    _line(cv, "met1", "B", width + spacing, 0, 2 * width + spacing, length)
    return cv, f"capm1x2_w{width}_s{spacing}_l{length}"


def crossing_lines(w1: int, l1: int, w2: int, l2: int,
                   tech: Tech | None = None) -> tuple[Canvas, str]:
    """met1 line A along y (w1 x l1) and met2 line B along x (w2 x l2), crossing
    at both centres: overlap area w1 * w2, arms (l1 - w2) / 2 and (l2 - w1) / 2."""
    cv = Canvas(tech or default_tech())
    if (l1 - w2) % (2 * cv.tech.grid) or (l2 - w1) % (2 * cv.tech.grid):
        raise ValueError(f"arms of the crossing {w1}x{l1} / {w2}x{l2} nm fall off the grid")
    _line(cv, "met1", "A", 0, 0, w1, l1)
    _line(cv, "met2", "B", -(l2 - w1) // 2, (l1 - w2) // 2, (l2 + w1) // 2, (l1 + w2) // 2)
    return cv, f"capm1m2x_w{w1}_l{l1}_w{w2}_l{l2}"


def stacked_lines(w1: int, w2: int, length: int, tech: Tech | None = None) -> tuple[Canvas, str]:
    """met2 line B lying along met1 line A, both `length` long and centred on one
    axis; B (w2) must not be wider than A (w1), so the overlap area is w2 * length."""
    cv = Canvas(tech or default_tech())
    g = cv.tech.grid
    if w2 > w1 or (w1 - w2) % (2 * g):
        raise ValueError(f"met2 width {w2} must fit centred on the grid inside met1 width {w1}")
    _line(cv, "met1", "A", 0, 0, w1, length)
    _line(cv, "met2", "B", (w1 - w2) // 2, 0, (w1 + w2) // 2, length)
    return cv, f"capm1m2s_w{w1}_w{w2}_l{length}"


def write_structure(drawn: tuple[Canvas, str], folder: Path) -> tuple[Path, str]:
    """Write a drawn structure to folder/<cell>.gds; returns (path, cell name)."""
    cv, cell = drawn
    path = Path(folder) / f"{cell}.gds"
    write_gds(path, [cv.to_cell(cell)], cell)
    return path, cell
