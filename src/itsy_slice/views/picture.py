"""PNG picture of a layout, drawn by KLayout with the kit's layer colours."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay


def _lyp() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    p = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return p if p.exists() else None


def write_png(gds: Path, cell: str, png: Path, width: int = 1200, height: int = 900,
              hide: tuple[str, ...] = ("235/4",)) -> Path:
    """Render `cell` of `gds` to `png` (written atomically)."""
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    idx = view.load_layout(str(gds), True)
    lyp = _lyp()
    if lyp:
        view.load_layer_props(str(lyp))
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell!r}")
    view.select_cell(top.cell_index(), idx)
    view.max_hier()
    view.zoom_fit()
    view.add_missing_layers()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_suffix(".tmp.png")
    view.save_image(str(tmp), width, height)
    tmp.replace(png)
    return png
