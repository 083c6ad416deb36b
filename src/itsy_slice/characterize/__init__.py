"""Cell characterisation with the paper's measures (leakage, switching energy, delay).

    from itsy_slice.characterize import CellSpec, measure_cell, transitions
"""
from .bench import CORNERS, LOADS, Corner, Timing
from .kit import KIT_CELLS, kit_cell_spec
from .measures import CellMeasures, check_function, measure_cell, measure_many
from .sequence import euler_walk, transitions
from .spec import CellSpec, CharacterizationError, FunctionMismatch

__all__ = ["CORNERS", "LOADS", "Corner", "Timing", "KIT_CELLS", "kit_cell_spec", "CellMeasures",
           "check_function", "measure_cell", "measure_many", "euler_walk", "transitions", "CellSpec",
           "CharacterizationError", "FunctionMismatch"]
