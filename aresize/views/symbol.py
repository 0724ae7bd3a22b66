from pathlib import Path

XSCHEM_VERSION = "3.4.7"            # the xschem that the testbench netlists with
FILE_VERSION = "1.2"

# SYMBOL GEOMETRY, IN XSCHEM UNITS
PITCH = 20                          # between pins on one side
STUB = 20                           # pin line outside the box
HALF_WIDTH = 60
PIN_BOX = 2.5
PIN_TEXT = 0.2
NAME_TEXT = 0.3

SYMBOL_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


class SymbolError(Exception):
    pass


def subckt_ports(netlist_path, cell):
    """The port order of .subckt CELL in a SPICE netlist."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SymbolError(f"{netlist_path}: no such netlist; write it first with 'aresize netlist'")

    # JOIN CONTINUATION LINES
    lines = []
    for line in netlist_path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() in ("params:", "param:"):
                    break
                ports.append(word)
            if not ports:
                raise SymbolError(f"{netlist_path}: .subckt {cell} has no ports")
            return ports
    raise SymbolError(f"{netlist_path}: no .subckt {cell}")


def write_symbol(netlist_path, cell, directions, out_path=None):
    """Writes an xschem symbol for .subckt CELL, pins in the .subckt order, and returns its path."""
    out_path = Path(out_path) if out_path else Path("cells") / f"{cell}.sym"
    text = symbol_text(netlist_path, cell, directions)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def symbol_text(netlist_path, cell, directions):
    """The xschem symbol of .subckt CELL, with {port: (DIRECTION, ...)} in LEF's words."""
    netlist_path = Path(netlist_path)
    ports = subckt_ports(netlist_path, cell)
    unknown = [port for port in ports if port not in directions]
    if unknown:
        raise SymbolError(f"{netlist_path}: no pin direction known for port {', '.join(unknown)} of {cell}")
    if len(set(ports)) != len(ports):
        raise SymbolError(f"{netlist_path}: .subckt {cell} repeats a port")
    return _text(netlist_path.as_posix(), ports, directions)


def _sides(ports, directions):
    """Inputs on the left, outputs on the right, the supply on top and the ground below."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        direction, use = directions[port]
        if use == "POWER":
            sides["top"].append(port)
        elif use == "GROUND":
            sides["bottom"].append(port)
        elif direction == "INPUT":
            sides["left"].append(port)
        else:
            sides["right"].append(port)
    return sides


def _spread(count):
    return [PITCH * index - PITCH * (count - 1) // 2 for index in range(count)]


def _text(source, ports, directions):
    sides = _sides(ports, directions)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = PITCH * (rows + 1) // 2 + PITCH // 2
    half_width = max(HALF_WIDTH, PITCH * max(len(sides["top"]), len(sides["bottom"]), 1))

    # PIN ENDS, LINES AND NAMES
    ends, drawing = {}, []
    for port, y in zip(sides["left"], _spread(len(sides["left"]))):
        ends[port] = (-half_width - STUB, y)
        drawing.append(f"L 4 {-half_width - STUB} {y} {-half_width} {y} {{}}")
        drawing.append(f"T {{{port}}} {-half_width + 5} {y - 5} 0 0 {PIN_TEXT} {PIN_TEXT} {{}}")
    for port, y in zip(sides["right"], _spread(len(sides["right"]))):
        ends[port] = (half_width + STUB, y)
        drawing.append(f"L 4 {half_width} {y} {half_width + STUB} {y} {{}}")
        drawing.append(f"T {{{port}}} {half_width - 5} {y - 5} 0 1 {PIN_TEXT} {PIN_TEXT} {{}}")
    for port, x in zip(sides["top"], _spread(len(sides["top"]))):
        ends[port] = (x, -half_height - STUB)
        drawing.append(f"L 4 {x} {-half_height - STUB} {x} {-half_height} {{}}")
        drawing.append(f"T {{{port}}} {x} {-half_height + 5} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}")
    for port, x in zip(sides["bottom"], _spread(len(sides["bottom"]))):
        ends[port] = (x, half_height + STUB)
        drawing.append(f"L 4 {x} {half_height} {x} {half_height + STUB} {{}}")
        drawing.append(f"T {{{port}}} {x} {half_height - 15} 0 0 {PIN_TEXT} {PIN_TEXT} {{hcenter=true}}")

    # The order of the pin boxes is the order of @pinlist, so they are written in the .subckt order.
    pins = []
    for port in ports:
        x, y = ends[port]
        direction = SYMBOL_DIRECTIONS[directions[port][0]]
        pins.append(f"B 5 {x - PIN_BOX} {y - PIN_BOX} {x + PIN_BOX} {y + PIN_BOX} {{name={port} dir={direction}}}")

    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}",
        f"* Generated by aresize from {source}; rerun 'aresize views' rather than edit.",
        "}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {-half_width} {-half_height} {half_width} {half_height} {{fill=false}}",
        *drawing,
        *pins,
        f"T {{@symname}} 0 -8 0 0 {NAME_TEXT} {NAME_TEXT} {{hcenter=true}}",
        f"T {{@name}} {half_width + 5} {-half_height - 15} 0 0 {PIN_TEXT} {PIN_TEXT} {{}}",
        "",
    ]
    return "\n".join(lines)
