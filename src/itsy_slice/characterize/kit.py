"""Specs of the kit's reference cells (sky130_fd_sc_hd), measured on the same bench as ours."""
from __future__ import annotations

from .spec import CellSpec, kit_spice_path

# name -> (inputs, outputs, function); pins as in the kit's SPICE file.
KIT_CELLS = {
    "sky130_fd_sc_hd__nand2_1": (["A", "B"], ["Y"], lambda v: {"Y": 1 - (v["A"] & v["B"])}),
    "sky130_fd_sc_hd__and2_1": (["A", "B"], ["X"], lambda v: {"X": v["A"] & v["B"]}),
    "sky130_fd_sc_hd__or2_1": (["A", "B"], ["X"], lambda v: {"X": v["A"] | v["B"]}),
    "sky130_fd_sc_hd__and2b_1": (["A_N", "B"], ["X"], lambda v: {"X": (1 - v["A_N"]) & v["B"]}),
    "sky130_fd_sc_hd__or2b_1": (["A", "B_N"], ["X"], lambda v: {"X": v["A"] | (1 - v["B_N"])}),
    "sky130_fd_sc_hd__fa_1": (["A", "B", "CIN"], ["COUT", "SUM"],
                              lambda v: {"COUT": int(v["A"] + v["B"] + v["CIN"] >= 2),
                                         "SUM": (v["A"] + v["B"] + v["CIN"]) % 2}),
}


def kit_cell_spec(name: str, function=None) -> CellSpec:
    """Spec of a kit cell; `function` overrides the true one (used to plant a wrong function)."""
    if name not in KIT_CELLS:
        raise KeyError(f"no kit cell spec for {name!r}; known: {sorted(KIT_CELLS)}")
    inputs, outputs, true_function = KIT_CELLS[name]
    return CellSpec(subckt=name, netlists=[kit_spice_path()], inputs=list(inputs), outputs=list(outputs),
                    function=function or true_function)
