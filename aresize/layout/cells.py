from pathlib import Path

import klayout.db as db

from aresize.layout import primitives as p
from aresize.layout import rules as r


def write(design, out_dir, draw):
    """Draws a design by the floorplan DRAW(design, canvas) into OUT_DIR/CELL.gds."""
    layout = db.Layout()
    layout.dbu = r.DBU
    canvas = p.Canvas(layout, layout.create_cell(design.cell))
    draw(design, canvas)
    path = Path(out_dir) / f"{design.cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
