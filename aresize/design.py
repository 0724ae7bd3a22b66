import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TERMINALS = ("drain", "gate", "source", "body")
WELLS = ("isolated", "substrate")
SUPPLY, GROUND = "vdd", "vss"

# MODELS OF THE KIT THAT A DESIGN FILE MAY NAME
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = re.compile(r"sky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)")
KIND_TERMINALS = {
    "nmos": TERMINALS,
    "pmos": TERMINALS,
    "capacitor": ("c0", "c1"),      # c0 is the top plate
    "resistor": ("r0", "r1", "sub"),
}


# KEYS THAT A DESIGN FILE MAY HOLD
TOP_KEYS = ("cell", "ports", "nets", "fit_vsb", "device", "array", "bench", "sizing", "predicted", "predicted_mismatch")
ROW_BREAK = "/"
KIT_PREFIX = "sky130_fd_"


class DesignError(Exception):
    pass


def refuse_unknown(table, known, where):
    """A key that the loader does not read would be dropped without a word, so it is an error."""
    for key in table:
        if key == "m":
            raise DesignError(f"{where}: 'm' is not read; parallel devices are repeated instances, so give more "
                              "fingers or units")
        if key not in known:
            raise DesignError(f"{where}: unknown key '{key}' (known here: {', '.join(known)})")


def kind(model):
    if model == NMOS:
        return "nmos"
    if model == PMOS:
        return "pmos"
    if model == MIM:
        return "capacitor"
    if XHIGH_PO.fullmatch(model):
        return "resistor"
    raise DesignError(f"unknown model '{model}' (known: {NMOS}, {PMOS}, {MIM}, "
                      "sky130_fd_pr__res_xhigh_po_0p35, _0p69, _1p41, _2p85 and _5p73)")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float     # one unit or one finger, um; a resistor's is fixed by its model
    length: float
    count: int       # units or fingers; one for a passive
    nets: dict
    well: str = "substrate"
    series: int = 1  # units in series in each finger, each unit a repeated instance

    def series_nets(self):
        """The nets between the units of each finger, finger by finger, from the drain down."""
        return [[f"{self.name}_{finger}_{level}" for level in range(1, self.series)]
                for finger in range(1, self.count + 1)]

    @property
    def kind(self):
        return kind(self.model)

    @property
    def terminals(self):
        return KIND_TERMINALS[self.kind]

    def sizes(self):
        """Instance parameters as the netlist writes them."""
        if self.kind == "resistor":
            return f"l={self.length:g}"
        return f"w={self.width:g} l={self.length:g}"


@dataclass(frozen=True)
class Design:
    cell: str
    ports: tuple
    fit_vsb: tuple
    devices: dict
    path: Path
    nets: tuple = ()                # internal nets, beside the ports
    bench: dict = field(default_factory=dict, compare=False)    # the [bench] table, read by the block
    arrays: dict = field(default_factory=dict)                  # name: Array, in the file's order


@dataclass(frozen=True)
class Array:
    """Units placed by a pattern of rows, with a dummy at each end of every row on the units' body net."""
    name: str
    rows: tuple                     # one string a row, top row first, one letter a unit
    letters: dict                   # letter: device name
    split: tuple = ()               # devices whose series units stand apart, one letter each

    def dummy_name(self, index):
        return f"{self.name}_dummy_{index}"


def _number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where}: missing '{key}'")
    value = table[key]
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or value <= 0:
        raise DesignError(f"{where}: '{key}' must be a positive {'integer' if integer else 'number'}, got {value!r}")
    return value


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: '{key}' must be a non-empty string")
    return value


def _names(data, key, where, required):
    names = data.get(key, [] if not required else None)
    if not isinstance(names, list) or (required and not names) or not all(isinstance(name, str) and name
                                                                             for name in names):
        raise DesignError(f"{where}: '{key}' must be a list of names")
    if len(set(names)) != len(names):
        raise DesignError(f"{where}: '{key}' names a net twice")
    return tuple(names)


def _device(name, table, nets, where):
    model = _text(table, "model", where)
    try:
        device_kind = kind(model)
    except DesignError as error:
        raise DesignError(f"{where}: {error}") from None
    sizes = {"capacitor": ("w", "l"), "resistor": ("l",)}.get(device_kind)
    if sizes is None:
        sizes = ("finger_w", "l", "fingers", "series", "well")
    refuse_unknown(table, ("model", *sizes, *KIND_TERMINALS[device_kind]), where)
    terminals = {terminal: _text(table, terminal, where) for terminal in KIND_TERMINALS[device_kind]}
    for terminal, net in terminals.items():
        if net not in nets:
            raise DesignError(f"{where}: {terminal} net '{net}' is not a port or a declared net")

    # PASSIVES
    if device_kind == "capacitor":
        return Device(name, model, _number(table, "w", where), _number(table, "l", where), 1, terminals, well="")
    if device_kind == "resistor":
        width = float(XHIGH_PO.fullmatch(model).group(1).replace("p", "."))
        return Device(name, model, width, _number(table, "l", where), 1, terminals, well="")

    # TRANSISTORS
    body = terminals["body"]
    if device_kind == "nmos" and body == SUPPLY or device_kind == "pmos" and body == GROUND:
        raise DesignError(f"{where}: the body of {'an NMOS' if device_kind == 'nmos' else 'a PMOS'} on '{body}' "
                          "reverse-biases no junction")
    width, length = _number(table, "finger_w", where), _number(table, "l", where)
    fingers = _number(table, "fingers", where, integer=True)
    series = _number(table, "series", where, integer=True) if "series" in table else 1
    if series > 1 and terminals["drain"] == terminals["source"]:
        raise DesignError(f"{where}: units in series between drain and source on one net '{terminals['drain']}'")
    if device_kind == "pmos":
        well = table.get("well", "nwell")
        if well != "nwell":
            raise DesignError(f"{where}: a PMOS sits in an n-well ('nwell'), not '{well}'")
        return Device(name, model, width, length, fingers, terminals, well=well, series=series)
    well = _text(table, "well", where)
    if well not in WELLS:
        raise DesignError(f"{where}: well '{well}' is not one of {', '.join(WELLS)}")
    if well == "isolated" and body != terminals["source"]:
        raise DesignError(f"{where}: an isolated well must carry the body on the source")
    if well == "substrate" and body != GROUND:
        raise DesignError(f"{where}: a device in the substrate has its body on '{GROUND}', the net that taps it")
    if well == "isolated" and series > 1:
        raise DesignError(f"{where}: units in series cannot all carry the body on their own source")
    return Device(name, model, width, length, fingers, terminals, well=well, series=series)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable design file ({error})") from None

    where = str(path)
    refuse_unknown(data, TOP_KEYS, where)
    cell = _text(data, "cell", where)
    if cell.startswith(KIT_PREFIX):
        raise DesignError(f"{where}: cell '{cell}' takes the kit's prefix {KIT_PREFIX}, so its subcircuit would "
                          "clash with the kit's models")
    ports = _names(data, "ports", where, required=True)
    nets = _names(data, "nets", where, required=False)
    for net in set(ports) & set(nets):
        raise DesignError(f"{where}: net '{net}' is declared as a port and as an internal net")
    fit_vsb = data.get("fit_vsb")
    if fit_vsb is not None and not (isinstance(fit_vsb, list) and len(fit_vsb) == 2
                                    and all(isinstance(value, (int, float)) for value in fit_vsb)
                                    and fit_vsb[0] < fit_vsb[1]):
        raise DesignError(f"{where}: 'fit_vsb' must be [low, high] in V")

    tables = data.get("device")
    if not isinstance(tables, dict) or not tables or not all(isinstance(table, dict) for table in tables.values()):
        raise DesignError(f"{where}: no [device.NAME] sections")
    folded = {}
    for name in tables:
        if name.lower() in folded:
            raise DesignError(f"{where}: [device.{folded[name.lower()]}] and [device.{name}] differ only in case, "
                              "and SPICE reads both as one instance")
        folded[name.lower()] = name
    devices = {name: _device(name, table, set(ports) | set(nets), f"{where} [device.{name}]")
               for name, table in tables.items()}
    for device in devices.values():
        for net in {net for finger in device.series_nets() for net in finger} & (set(ports) | set(nets)):
            raise DesignError(f"{where}: net '{net}' is also a node between the series units of [device.{device.name}]")

    conditions = data.get("bench", {})
    if not isinstance(conditions, dict):
        raise DesignError(f"{where}: 'bench' must be a table of bench conditions")
    arrays = _arrays(data.get("array", {}), devices, where)
    return Design(cell, ports, tuple(fit_vsb) if fit_vsb else None, devices, path, nets, conditions, arrays)


# ARRAYS
def _arrays(tables, devices, where):
    """[array.NAME] tables: pattern = "ABBA/BAAB" and one key a letter naming its device.

    A letter stands for one finger, drawn as its series units on shared diffusion, or, where the pattern holds it
    fingers x series times, for one series unit standing apart, which the router joins to the next."""
    if not isinstance(tables, dict) or not all(isinstance(table, dict) for table in tables.values()):
        raise DesignError(f"{where}: 'array' must hold [array.NAME] tables")
    arrays, placed, folded = {}, {}, {}
    instances = {f"{name}_{index}".lower() for name, device in devices.items()
                 for index in range(1, device.count * device.series + 1)}
    for name, table in tables.items():
        here = f"{where} [array.{name}]"
        if name.lower() in folded:
            raise DesignError(f"{here}: [array.{folded[name.lower()]}] and [array.{name}] differ only in case, "
                              "and SPICE reads their dummies as one instance")
        folded[name.lower()] = name
        pattern = _text(table, "pattern", here)
        rows = tuple(pattern.split(ROW_BREAK))
        if any(not row for row in rows):
            raise DesignError(f"{here}: pattern '{pattern}' has an empty row")
        letters = {}
        for key, value in table.items():
            if key == "pattern":
                continue
            if len(key) != 1 or key == ROW_BREAK or not isinstance(value, str):
                raise DesignError(f"{here}: unknown key '{key}' (known here: pattern, and one letter a device)")
            if value not in devices:
                raise DesignError(f"{here}: letter '{key}' names no device '{value}'")
            if devices[value].kind not in ("nmos", "pmos"):
                raise DesignError(f"{here}: letter '{key}' names [device.{value}], which is not a transistor")
            if value in placed:
                raise DesignError(f"{here}: [device.{value}] is placed in [array.{placed[value]}] already")
            placed[value] = name
            letters[key] = value
        for letter in sorted(set(pattern) - set(letters) - {ROW_BREAK}):
            raise DesignError(f"{here}: pattern letter '{letter}' names no device")
        split = []
        for letter, device_name in letters.items():
            device, count = devices[device_name], pattern.count(letter)
            if count == device.count * device.series and device.series > 1:
                split.append(device_name)
            elif count != device.count:
                allowed = f"{device.count}" + (f" or {device.count * device.series}" if device.series > 1 else "")
                raise DesignError(f"{here}: pattern holds {count} '{letter}' units, [device.{device_name}] "
                                  f"needs {allowed}")
        kinds = {devices[device_name].kind for device_name in letters.values()}
        bodies = {devices[device_name].nets["body"] for device_name in letters.values()}
        if len(kinds) > 1 or len(bodies) > 1:
            raise DesignError(f"{here}: every unit of an array shares one kind and one body net, "
                              f"not {sorted(kinds)} on {sorted(bodies)}")
        array = Array(name, rows, letters, tuple(split))
        for index in range(1, 2 * len(rows) + 1):
            if array.dummy_name(index).lower() in instances:
                raise DesignError(f"{here}: dummy {array.dummy_name(index)} clashes with a device's instance")
        arrays[name] = array
    return arrays


# MIRROR ROW
def centroids(pattern):
    """{letter: mean offset of its units from the row's centre}, in unit pitches."""
    centre = (len(pattern) - 1) / 2
    return {letter: sum(index - centre for index, found in enumerate(pattern) if found == letter)
            / pattern.count(letter) for letter in sorted(set(pattern))}


def second_moments(pattern):
    """{letter: mean squared distance of its units from the row's centre}, in unit pitches squared."""
    centre = (len(pattern) - 1) / 2
    return {letter: sum((index - centre) ** 2 for index, found in enumerate(pattern) if found == letter)
            / pattern.count(letter) for letter in sorted(set(pattern))}

