"""Remake this folder's case: measure the kit's nand2_1 at tt (stand-in cell) and write its Liberty.

    python tests/cases/liberty/make_case.py

The JSON is the stored measurement; the .lib is what the writer makes of it. The test
test_committed_case_regenerates_identically checks the writer still gives these bytes.
"""
import shutil
from pathlib import Path

from itsy_slice.characterize.liberty import regenerate, stand_in_spec, write_liberty_file
from itsy_slice.characterize.nldm import characterize_many, result_path

HERE = Path(__file__).resolve().parent
WORK = HERE.parents[2] / "build" / "liberty_case"
CELL = "sky130_fd_sc_hd__nand2_1"

if __name__ == "__main__":
    characterize_many([stand_in_spec(CELL)], ["tt"], jobs=1, workdir=str(WORK))
    src = result_path(str(WORK), CELL, "tt")
    shutil.copyfile(src, HERE / Path(src).name)
    write_liberty_file(str(HERE / "itsy_case__tt_025C_1v80.lib"),
                       regenerate([str(HERE / Path(src).name)], "itsy_case", "tt"))
    print(f"wrote {HERE}")
