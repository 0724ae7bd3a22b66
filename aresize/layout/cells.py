from pathlib import Path

import klayout.db as db

from aresize import blocks
from aresize.layout import primitives as p
from aresize.layout import rules as r


def write(design, out_dir):
    """Draws a design by its block's floorplan into OUT_DIR/CELL.gds."""
    block = blocks.of_cell(design.cell)
    if not hasattr(block, "draw"):
        raise blocks.BlockError(f"the block {block.NAME} has no floorplan, so {design.cell} cannot be drawn")
    layout = db.Layout()
    layout.dbu = r.DBU
    canvas = p.Canvas(layout, layout.create_cell(design.cell))
    block.draw(design, canvas)
    path = Path(out_dir) / f"{design.cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
