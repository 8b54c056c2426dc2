"""A picture of a cell's layout: `python -m pigment_ring picture CELL` (make picture CELL=...)."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_MIN_PX = 200
WIDTH_MAX_PX = 8000
KIT_LYP = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


class PictureError(ValueError):
    """A refusal: the message names the field and its value."""


def kit_layer_properties() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PictureError("PDK_ROOT: not set (the kit's layer properties are $PDK_ROOT/" f"{KIT_LYP})")
    lyp = Path(pdk_root) / KIT_LYP
    if not lyp.is_file():
        raise PictureError(f"lyp: {lyp} does not exist (PDK_ROOT = {pdk_root})")
    return lyp


def picture(cell: str, gds: Path, out: Path, width_px: int = 1600) -> tuple[int, int]:
    """Saves the PNG of `cell` in `gds` to `out`; returns its (width, height) in px."""
    if not WIDTH_MIN_PX <= width_px <= WIDTH_MAX_PX:
        raise PictureError(f"width: {width_px} px is outside {WIDTH_MIN_PX}..{WIDTH_MAX_PX} px")
    if not gds.is_file():
        raise PictureError(f"gds: {gds} does not exist (make views draws build/gds/CELL.gds)")
    lyp = kit_layer_properties()

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells()))
        raise PictureError(f"cell: {cell} is not in {gds} (its top cells: {names})")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell: {cell} in {gds} has no area (bounding box {box})")
    height_px = max(1, round(width_px * box.height() / box.width()))
    if height_px > WIDTH_MAX_PX:
        raise PictureError(f"height: {height_px} px (from width {width_px} px and {cell}'s {box.width():.3f} x "
                           f"{box.height():.3f} um) is above {WIDTH_MAX_PX} px; ask a smaller width")

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    cv_index = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.select_cell(top.cell_index(), cv_index)
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, height_px)
    return width_px, height_px
