import importlib
from pathlib import Path

from aresize.errors import BlockError

NAMES = ("follower", "miller", "folded_cascode")


def load(name):
    if name not in NAMES:
        raise BlockError(f"unknown block '{name}' (known: {', '.join(NAMES)})")
    return importlib.import_module(f"aresize.blocks.{name}")


def of_cell(cell):
    """The block that a cell belongs to."""
    for name in NAMES:
        block = load(name)
        if cell in block.CELLS:
            return block
    raise BlockError(f"no block has a cell '{cell}'")


def floorplan(cell):
    """The drawing function of the block that a cell belongs to."""
    block = of_cell(cell)
    if not hasattr(block, "draw"):
        raise BlockError(f"the block {block.NAME} has no floorplan, so {cell} cannot be drawn")
    return block.draw


def fit_vsb(root="."):
    """The VSB range of the body-effect fit, spanning what every block design records."""
    from aresize import design

    ranges = []
    for name in NAMES:
        for cell in load(name).CELLS:
            path = Path(root) / "designs" / f"{cell}.toml"
            if path.exists() and design.load(path).fit_vsb:
                ranges.append(design.load(path).fit_vsb)
    if not ranges:
        raise BlockError("no design file records a fit_vsb range")
    return min(low for low, _ in ranges), max(high for _, high in ranges)
