import math
from pathlib import Path

import klayout.db as db

from aresize.layout import nets as tracing
from aresize.layout import rules as r

LEF_VERSION = "5.8"

# ROUTING LAYERS, BY THEIR LEF NAMES
METALS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3"}
PIN_METALS = ("met1", "met2", "met3")

# ANTENNA TRACE, FROM THE PIN METAL DOWN TO POLY AND DIFFUSION
DEVICE_LAYERS = ("poly", "diff", "tap", "licon", "li", "mcon", "met1", "via", "met2")
READ_ERRORS = {
    tracing.MISSING: "{path}: no such layout; draw it first with 'aresize layout'",
    tracing.NOT_GDS: "{path}: not a readable layout (not a GDSII stream)",
    tracing.UNREADABLE: "{path}: not a readable layout ({detail})",
    tracing.NO_CELL: "{path}: no cell {cell} (cells: {detail})",
}

class LefError(Exception):
    pass


def write_lef(gds_path, cell, ports, directions, out_path=None):
    """Writes the LEF abstract of a cell in a GDS and returns its path."""
    out_path = Path(out_path) if out_path else Path("build/lef") / f"{cell}.lef"
    text = lef_text(gds_path, cell, ports, directions)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def lef_text(gds_path, cell, ports, directions):
    """The LEF abstract of a cell in a GDS, with {port: (DIRECTION, USE)}."""
    gds_path = Path(gds_path)
    layout, top = _read(gds_path, cell)
    unknown = [port for port in ports if port not in directions]
    if unknown:
        raise LefError(f"{cell}: no pin direction known for port {', '.join(unknown)}")

    metal = _net_metal(layout, top)
    for name in {name for nets in metal.values() for name in nets if "," in name}:
        shorted = [port for port in name.split(",") if port in ports]
        if shorted:
            raise LefError(f"{gds_path}: ports {', '.join(shorted)} of {cell} are shorted (labels {name})")

    pins = {}
    for port in ports:
        shapes = {layer: metal[layer].pop(port, db.Region()) for layer in PIN_METALS}
        if all(region.is_empty() for region in shapes.values()):
            raise LefError(f"{gds_path}: port {port} has no {' or '.join(PIN_METALS)} label on metal in cell {cell}")
        pins[port] = shapes

    antennas = _antennas(gds_path, layout, top, ports)

    # EVERYTHING ELSE IS AN OBSTRUCTION
    obstructions = {}
    for layer, nets in metal.items():
        region = db.Region()
        for shapes in nets.values():
            region += shapes
        obstructions[layer] = region

    return _text(cell, top.bbox(), layout.dbu, ports, directions, pins, antennas, obstructions)


def _read(gds_path, cell):
    try:
        layout, top = tracing.read(gds_path, cell)
    except tracing.GdsError as error:
        raise LefError(error.worded(READ_ERRORS)) from None
    if top.bbox().empty():
        raise LefError(f"{gds_path}: cell {cell} is empty")
    return layout, top


def _net_metal(layout, top):
    """{layer: {net name: region}} of the cell's metal, flattened and joined through the wiring only."""
    nets = tracing.Nets(layout, top, devices=False)

    # Unlabelled nets get names like $12 and the labels of one net are joined with commas, so neither matches a port.
    metal = {name: {} for name in METALS}
    for net in nets.nets():
        for name, layer in METALS.items():
            region = nets.shapes(net, layer)
            if not region.is_empty():
                key = net.expanded_name()
                metal[name][key] = metal[name].get(key, db.Region()) + region
    return metal


def _antennas(gds_path, layout, top, ports):
    """{port: (gate area, source and drain area)} in database units squared, traced from each port's labels."""
    indices = {name: layout.find_layer(*r.LAYERS[name]) for name in DEVICE_LAYERS}
    missing = [f"{name} ({'/'.join(map(str, r.LAYERS[name]))})" for name, index in indices.items()
               if index is None or top.begin_shapes_rec(index).at_end()]
    if missing:
        raise LefError(f"{gds_path}: cell {top.name} has no {', '.join(missing)} to trace the antenna areas through")

    nets = tracing.Nets(layout, top)

    # Tap diffusion is left out of the diffusion area. Counting only sources and drains under-states the path that
    # discharges a pin, which can only make the router's antenna check stricter.
    antennas = {port: (0, 0) for port in ports}
    for net in nets.nets():
        named = sorted({name for name in net.expanded_name().split(",") if name in antennas})
        if len(named) > 1:
            raise LefError(f"{gds_path}: ports {', '.join(named)} of {top.name} are joined through poly or diffusion")
        if named:
            gate, source_drain = antennas[named[0]]
            gate += (nets.shapes(net, "poly") & nets.flat["diff"]).area()
            source_drain += nets.shapes(net, "sd").area()
            antennas[named[0]] = (gate, source_drain)
    return antennas


def _text(cell, bbox, dbu, ports, directions, pins, antennas, obstructions):
    places = max(0, math.ceil(-math.log10(dbu) - 1e-9))

    def um(value):
        return f"{value * dbu:.{places}f}"

    def um2(value):
        return f"{value * dbu * dbu:.{2 * places}f}"

    lines = [
        f"VERSION {LEF_VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / dbu)} ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {um(-bbox.left)} {um(-bbox.bottom)} ;",
        f"  SIZE {um(bbox.width())} BY {um(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # PINS
    for port in ports:
        direction, use = directions[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        gate, source_drain = antennas[port]
        if gate:
            lines.append(f"    ANTENNAGATEAREA {um2(gate)} ;")
        if source_drain:
            lines.append(f"    ANTENNADIFFAREA {um2(source_drain)} ;")
        lines.append("    PORT")
        lines += _geometry(pins[port], um, "      ")
        lines += ["    END", f"  END {port}"]

    # OBSTRUCTIONS
    if any(not region.is_empty() for region in obstructions.values()):
        lines += ["  OBS"] + _geometry(obstructions, um, "    ") + ["  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _geometry(regions, um, indent):
    lines = []
    for layer in METALS:
        region = regions.get(layer)
        if region is None or region.is_empty():
            continue
        lines.append(f"{indent}LAYER {layer} ;")

        # Drawn boxes are kept as drawn, overlaps and all, because merging and cutting again leaves slivers.
        boxes, polygons = set(), []
        for polygon in region.each():
            pieces = [polygon] if polygon.is_box() else polygon.decompose_convex(db.Polygon.PO_any)
            for piece in pieces:
                if piece.is_box():
                    box = piece.bbox()
                    boxes.add((box.bottom, box.left, box.top, box.right))
                else:
                    polygons.append(" ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull()))
        for bottom, left, top, right in sorted(boxes):
            lines.append(f"{indent}  RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;")
        lines += [f"{indent}  POLYGON {points} ;" for points in sorted(polygons)]
    return lines
