"""Check a LEF abstract against the drawn GDS of the same cell.

For each pin rectangle of the LEF on a drawn layer (li1, met1, met2, met3,
nwell):
  - the rectangle must be covered by drawn shapes of the same layer
    (li1 67/20, met1 68/20, met2 69/20, met3 70/20, nwell 64/20);
  - a GDS label with the pin's name (label purpose 5 or pin purpose 16 of a
    connected layer) must sit on a shape connected to that rectangle.
    Connectivity runs li1 - mcon - met1 - via - met2 - via2 - met3 (klayout.db
    LayoutToNetlist); nwell connects to nothing here.
And the LEF SIZE (the OUTLINE KLayout makes from ORIGIN/SIZE) must equal the
prBoundary (235/4) box.  pwell pin shapes are not checked: SKY130 draws no
pwell layer, so there is nothing to compare them with.

The LEF is read by KLayout (pin names come from the pin-shape property it
attaches), never parsed by hand.  Returns a list of errors naming the pin,
layer and rectangle in microns; an empty list means the LEF matches.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

# drawn layer -> (GDS layer, datatype); label/pin purposes are 5 and 16 of the same layer
DRAWN = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "nwell": (64, 20)}
TEXTS = {"li1": ((67, 5), (67, 16)), "met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)),
         "met3": ((70, 5), (70, 16)), "nwell": ((64, 5), (64, 16))}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44)}
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))
PRBOUNDARY = (235, 4)
PIN_PROP = 1


def _read_lef(lef_path: Path, cell: str):
    ly = kdb.Layout()
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.produce_pins = True
    cfg.produce_lef_pins = True
    cfg.pin_property_name = PIN_PROP
    ly.read(str(lef_path), opt)
    top = ly.cell(cell)
    if top is None:
        names = sorted(c.name for c in ly.each_cell())
        raise ValueError(f"{lef_path}: no MACRO {cell}; macros: {names}")
    return ly, top


def _um_box(b: kdb.DBox) -> str:
    return f"({b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}) um"


def check_lef_against_gds(lef_path, gds_path, cell: str) -> list[str]:
    lef_path, gds_path = Path(lef_path), Path(gds_path)
    for p, what in ((lef_path, "LEF"), (gds_path, "GDS")):
        if not p.is_file():
            raise FileNotFoundError(f"{what} file not found: {p}")
    lly, lcell = _read_lef(lef_path, cell)
    gly = kdb.Layout()
    gly.read(str(gds_path))
    gcell = gly.cell(cell)
    if gcell is None:
        raise ValueError(f"{gds_path}: no cell {cell}")
    dbu = gly.dbu
    errors: list[str] = []

    # SIZE against the prBoundary
    outline = kdb.DBox()
    for li in lly.layer_indexes():
        if lly.get_info(li).name == "OUTLINE":
            for s in lcell.shapes(li).each():
                outline += s.dbbox()
    prb = kdb.Region(gcell.begin_shapes_rec(gly.layer(*PRBOUNDARY)))
    if outline.empty():
        errors.append(f"{cell}: LEF has no SIZE outline")
    elif prb.is_empty():
        errors.append(f"{cell}: GDS has no prBoundary ({PRBOUNDARY[0]}/{PRBOUNDARY[1]})")
    else:
        pb = prb.bbox().to_dtype(dbu)
        if (prb.count() != 1 or not prb.merged().is_box()
                or pb.to_itype(dbu) != outline.to_itype(dbu)):
            errors.append(f"{cell}: LEF SIZE/ORIGIN {_um_box(outline)} differs from the "
                          f"prBoundary {_um_box(pb)}")

    # connectivity of the drawn metals, with the labels
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(gly, gcell, []))
    metal = {n: l2n.make_layer(gly.layer(*ld), n) for n, ld in DRAWN.items()}
    cut = {n: l2n.make_layer(gly.layer(*ld), n) for n, ld in CUTS.items()}
    for n in metal:
        l2n.connect(metal[n])
    for lo, c, hi in STACK:
        l2n.connect(metal[lo], cut[c])
        l2n.connect(cut[c], metal[hi])
    l2n.extract_netlist()

    # where each label text sits: (metal, net cluster id)
    labels: dict[str, set] = {}
    for n, purposes in TEXTS.items():
        for ld in purposes:
            it = gcell.begin_shapes_rec(gly.layer(*ld))
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    net = l2n.probe_net(metal[n], kdb.Point(t.x, t.y))
                    if net is not None:
                        labels.setdefault(t.string, set()).add((n, net.cluster_id))
                it.next()

    # every LEF pin rectangle
    pins: dict[str, list] = {}
    for li in lly.layer_indexes():
        info = lly.get_info(li)
        if not info.name.endswith(".PIN"):
            continue
        lay = info.name.removesuffix(".PIN")
        for s in lcell.shapes(li).each():
            name = s.property(PIN_PROP)
            pins.setdefault(str(name), []).append((lay, s.dbbox()))
    if not pins:
        errors.append(f"{cell}: LEF has no pin shapes")
    for pin in sorted(pins):
        for lay, box in sorted(pins[pin], key=lambda p: (p[0], p[1].left, p[1].bottom)):
            where = f"{cell}: pin {pin} {lay} rect {_um_box(box)}"
            if lay == "pwell":
                continue   # no drawn pwell in SKY130 (see module docstring)
            if lay not in DRAWN:
                errors.append(f"{where}: layer {lay} is not checked by this tool (no drawn layer known)")
                continue
            drawn = kdb.Region(gcell.begin_shapes_rec(gly.layer(*DRAWN[lay]))).merged()
            rect = kdb.Region(box.to_itype(dbu))
            missing = rect - drawn
            if not missing.is_empty():
                errors.append(f"{where}: not covered by drawn {lay} {DRAWN[lay][0]}/{DRAWN[lay][1]} "
                              f"(uncovered area {missing.area() * dbu * dbu:.4f} um^2 at "
                              f"{_um_box(missing.bbox().to_dtype(dbu))})")
            on = rect & drawn
            nets = set()
            for poly in on.decompose_trapezoids_to_region(
                    kdb.Polygon.TD_htrapezoids).each():
                b = poly.bbox()
                net = l2n.probe_net(metal[lay], b.center())
                if net is not None:
                    nets.add((lay, net.cluster_id))
            if not nets:
                continue   # nothing drawn under it: the coverage error says so
            # net ids are shared across metals in one netlist, so compare ids only
            if not {cid for _, cid in nets} & {cid for _, cid in labels.get(pin, set())}:
                errors.append(f"{where}: no GDS label {pin!r} on a shape connected to it "
                              f"(labels with that text: {len(labels.get(pin, ()))})")
    return errors
