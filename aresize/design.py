import tomllib
from dataclasses import dataclass
from pathlib import Path

TERMINALS = ("drain", "gate", "source", "body")
WELLS = ("isolated", "substrate")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Follower:
    m1_w: float
    m1_l: float
    fingers: int


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float     # one unit or one finger, um
    length: float
    count: int       # units or fingers
    nets: dict
    letter: str = ""
    well: str = "substrate"


@dataclass(frozen=True)
class Design:
    cell: str
    ports: tuple
    pattern: str
    fit_vsb: tuple
    devices: dict
    path: Path

    @property
    def mirror(self):
        return [device for device in self.devices.values() if device.letter]

    def pattern_counts(self):
        return {letter: self.pattern.count(letter) for letter in set(self.pattern)}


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


def _device(name, table, ports, where):
    nets = {terminal: _text(table, terminal, where) for terminal in TERMINALS}
    for terminal, net in nets.items():
        if net not in ports:
            raise DesignError(f"{where}: {terminal} net '{net}' is not a port")
    model = _text(table, "model", where)
    if "letter" in table:
        letter = _text(table, "letter", where)
        if len(letter) != 1:
            raise DesignError(f"{where}: 'letter' must be one character")
        return Device(name, model, _number(table, "unit_w", where), _number(table, "unit_l", where),
                      _number(table, "units", where, integer=True), nets, letter=letter)
    well = _text(table, "well", where)
    if well not in WELLS:
        raise DesignError(f"{where}: well '{well}' is not one of {', '.join(WELLS)}")
    if (well == "isolated") != (nets["body"] == nets["source"]):
        raise DesignError(f"{where}: an isolated well must carry the body on the source, a substrate device must not")
    return Device(name, model, _number(table, "finger_w", where), _number(table, "l", where),
                  _number(table, "fingers", where, integer=True), nets, well=well)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable design file ({error})") from None

    where = str(path)
    cell = _text(data, "cell", where)
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise DesignError(f"{where}: 'ports' must be a list of names")
    pattern = _text(data, "pattern", where)
    fit_vsb = data.get("fit_vsb")
    if not (isinstance(fit_vsb, list) and len(fit_vsb) == 2 and fit_vsb[0] < fit_vsb[1]):
        raise DesignError(f"{where}: 'fit_vsb' must be [low, high] in V")

    tables = data.get("device")
    if not isinstance(tables, dict) or "m1" not in tables:
        raise DesignError(f"{where}: no [device.m1] section")
    devices = {name: _device(name, table, ports, f"{where} [device.{name}]") for name, table in tables.items()}

    # PATTERN AGAINST UNIT COUNTS
    letters = {device.letter: device for device in devices.values() if device.letter}
    for letter in set(pattern) - set(letters):
        raise DesignError(f"{where}: pattern letter '{letter}' names no device")
    for letter, device in letters.items():
        if pattern.count(letter) != device.count:
            raise DesignError(f"{where}: pattern holds {pattern.count(letter)} '{letter}' units, "
                              f"[device.{device.name}] has units = {device.count}")
    _check_mirror(letters, pattern, where)
    return Design(cell, tuple(ports), pattern, tuple(fit_vsb), devices, path)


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


def _check_mirror(letters, pattern, where):
    """Sinks in whole multiples of the reference, and every device's centroid on the row's centre."""
    references = [device for device in letters.values()
                  if device.nets["drain"] == device.nets["gate"] != device.nets["source"]]
    for reference in references:
        for device in letters.values():
            if device is reference or device.nets["gate"] != reference.nets["gate"]:
                continue
            if device.count % reference.count:
                raise DesignError(f"{where}: [device.{device.name}] has {device.count} units, not a whole multiple "
                                  f"of the {reference.count} units of the reference [device.{reference.name}]")
    if pattern != pattern[::-1]:
        offsets = ", ".join(f"{letter} {offset:+.2f}" for letter, offset in centroids(pattern).items())
        raise DesignError(f"{where}: pattern {pattern} is not mirror-symmetric, so the centroids leave the row's "
                          f"centre ({offsets} unit pitches)")
