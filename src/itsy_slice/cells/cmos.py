"""Static CMOS row cells: the drivers of every source-connected SDPL input.

Devices as in the kit's hd cells: nfet_01v8 pull-downs and pfet_01v8_hvt
pull-ups (low leakage); no standard-cell marker, so nfets are >= 0.42 um.
Sizes are the starting point of the characterisation sweep.
"""
from __future__ import annotations

from .description import CellDesc, Fet, Pin

LIB = "itsy_sc"
N, P = "nfet_01v8", "pfet_01v8_hvt"
RAILS = (Pin("VGND", "ground"), Pin("VNB", "pwell"), Pin("VPB", "nwell"), Pin("VPWR", "power"))


def inv(drive: int = 1, wn: float = 0.65, wp: float = 1.0, l: float = 0.15) -> CellDesc:
    fets = (Fet("MN", N, wn, l, d="Y", g="A", s="VGND", fingers=drive),
            Fet("MP", P, wp, l, d="Y", g="A", s="VPWR", fingers=drive))
    return CellDesc(f"{LIB}__inv_{drive}", "cmos", (Pin("A", "input"),) + RAILS + (Pin("Y", "output"),),
                    fets, {"Y": "!A"}, columns=(("MN", "MP"),) * drive)


def nand2(wn: float = 0.65, wp: float = 1.0, l: float = 0.15) -> CellDesc:
    fets = (Fet("MNA", N, wn, l, d="Y", g="A", s="x1"),
            Fet("MNB", N, wn, l, d="x1", g="B", s="VGND"),
            Fet("MPA", P, wp, l, d="Y", g="A", s="VPWR"),
            Fet("MPB", P, wp, l, d="Y", g="B", s="VPWR"))
    return CellDesc(f"{LIB}__nand2_1", "cmos",
                    (Pin("A", "input"), Pin("B", "input")) + RAILS + (Pin("Y", "output"),),
                    fets, {"Y": "!(A & B)"}, columns=(("MNA", "MPA"), ("MNB", "MPB")))


def nor2(wn: float = 0.65, wp: float = 1.0, l: float = 0.15) -> CellDesc:
    fets = (Fet("MNA", N, wn, l, d="Y", g="A", s="VGND"),
            Fet("MNB", N, wn, l, d="Y", g="B", s="VGND"),
            Fet("MPA", P, wp, l, d="x1", g="A", s="VPWR"),
            Fet("MPB", P, wp, l, d="Y", g="B", s="x1"))
    return CellDesc(f"{LIB}__nor2_1", "cmos",
                    (Pin("A", "input"), Pin("B", "input")) + RAILS + (Pin("Y", "output"),),
                    fets, {"Y": "!(A | B)"}, columns=(("MNA", "MPA"), ("MNB", "MPB")))


def xor2(wn: float = 0.65, wp: float = 1.0, l: float = 0.15) -> CellDesc:
    """Y = A ^ B as NOR2 feeding an AOI21: Y = !((A & B) | !(A | B))."""
    fets = (Fet("MN1", N, wn, l, d="nr", g="A", s="VGND"),
            Fet("MN2", N, wn, l, d="nr", g="B", s="VGND"),
            Fet("MP1", P, wp, l, d="x1", g="A", s="VPWR"),
            Fet("MP2", P, wp, l, d="nr", g="B", s="x1"),
            Fet("MN5", N, wn, l, d="Y", g="nr", s="VGND"),
            Fet("MN3", N, wn, l, d="Y", g="A", s="x2"),
            Fet("MN4", N, wn, l, d="x2", g="B", s="VGND"),
            Fet("MP5", P, wp, l, d="Y", g="nr", s="x3"),
            Fet("MP3", P, wp, l, d="x3", g="A", s="VPWR"),
            Fet("MP4", P, wp, l, d="x3", g="B", s="VPWR"))
    return CellDesc(f"{LIB}__xor2_1", "cmos",
                    (Pin("A", "input"), Pin("B", "input")) + RAILS + (Pin("Y", "output"),),
                    fets, {"Y": "A ^ B"},
                    columns=(("MN2", "MP2"), ("MN1", "MP1"), ("MN5", "MP5"), ("MN3", "MP3"),
                             ("MN4", "MP4")))


def cells() -> list[CellDesc]:
    # sizes: the minimum power-delay-product points of the sizing sweep (reports/sweeps/)
    return [inv(1, wn=0.42, wp=1.0), inv(2, wn=0.42, wp=0.84), nand2(wn=0.42, wp=0.84),
            nor2(wn=0.42, wp=1.0), xor2(wn=0.42, wp=0.84)]
