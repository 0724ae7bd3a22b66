import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aresize import design as design_file, tables
from aresize.blocks import BlockError
from aresize.design import TERMINALS


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    bound: float
    upper: bool                     # a max row
    supplies: tuple                 # at = {vdd = ...}, empty for the corner's own
    samples: int
    margin_kind: str                # "value", or "loss" for a figure held on 1 - figure
    margin: float


def binding_rows(limits_path, margins):
    """The binding rows of a limits file that a block's margins name, and its (corner, vdd) pairs."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SizingError(f"limits file {limits_path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{limits_path}: not a readable limits file ({error})") from None

    rows = []
    try:
        for spec in data.get("spec", []):
            if spec.get("stretch"):
                continue
            if spec["figure"] not in margins:
                raise SizingError(f"binding row {spec['name']} has figure {spec['figure']}, which the sizer cannot "
                                  "predict")
            supplies = spec.get("at", {}).get("vdd", [])
            supplies = tuple(float(vdd) for vdd in (supplies if isinstance(supplies, list) else [supplies]))
            upper = "max" in spec
            kind, margin = margins[spec["figure"]]
            rows.append(Row(spec["name"], spec["figure"], float(spec["max"] if upper else spec["min"]), upper,
                            supplies, int(spec.get("samples", 0)), kind, margin))
        corner_list = [(entry["name"], float(entry["vdd"])) for entry in data.get("corner", [])]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{limits_path}: a [[spec]] or [[corner]] entry is incomplete ({error!r})") from None
    return rows, corner_list


def target(row):
    if row.margin_kind == "loss":
        return 1 - (1 - row.bound) * (1 - row.margin)
    return row.bound * (1 - row.margin) if row.upper else row.bound * (1 + row.margin)


def slack(row, value):
    """Margin left beyond the target, as a share of the bound; negative where the target is missed."""
    aim = target(row)
    if row.margin_kind == "loss":
        return ((1 - aim) - (1 - value)) / (1 - row.bound)
    return (aim - value) / row.bound if row.upper else (value - aim) / row.bound


def worst_point(row, found):
    """The (value, place) pair with the least slack: the greatest value of a max row, the least of a min row."""
    if not found:
        raise SizingError(f"row {row.name} has no predicted point")
    return min(found, key=lambda pair: slack(row, pair[0]))


def symmetric_orders(reference_units, sink_units):
    """Every mirror-symmetric order of the reference (R) and sink (B) units, without the dummies."""
    if reference_units % 2 and sink_units % 2:
        return []
    middle = "R" if reference_units % 2 else "B" if sink_units % 2 else ""
    half = (reference_units + sink_units) // 2
    orders = []
    for places in itertools.combinations(range(half), reference_units // 2):
        left = "".join("R" if index in places else "B" for index in range(half))
        orders.append(left + middle + left[::-1])
    return orders


def moment_spread(order):
    """Difference of the R and B units' second moments about the row's centre, in unit pitches squared."""
    moments = design_file.second_moments(order)
    return abs(moments["B"] - moments["R"])


def least_spread(orders):
    """The order whose R and B units see a quadratic gradient most alike; ties go to the first in sort order."""
    if not orders:
        raise SizingError("no order to choose from")
    return min(orders, key=lambda order: (moment_spread(order), order))


def pattern(reference_units, sink_units, dummies=2):
    """Mirror row with the dummies split between its ends, symmetric, and the least spread of second moments."""
    orders = symmetric_orders(reference_units, sink_units)
    if not orders:
        raise SizingError(f"{reference_units} reference and {sink_units} sink units have no mirror-symmetric order")
    ends = "D" * (dummies // 2)
    return ends + least_spread(orders) + ends


def area(design):
    return sum(device.width * device.length * device.count for device in design.devices.values())


class Evaluator:
    """A block's relations judged against the binding rows of its limits file."""

    def __init__(self, block, tables_folder, limits_path):
        self.block = block
        self.rows, self.corners = binding_rows(limits_path, block.MARGINS)
        if not self.rows or not self.corners:
            raise SizingError(f"{limits_path} holds no binding row or no corner to size for")
        self.model = block.Model(tables_folder, [name for name, _ in self.corners])

    def judge(self, design, stop_early=True):
        """(worst slack, {row: (value, place, slack)}), the value being the row's worst over its points."""
        verdicts = {}
        for row in sorted(self.rows, key=lambda row: 0 if row.samples else 1):
            if row.samples:
                corner, vdd = self.corners[0]
                found = [(self.model.mismatch(design, corner, vdd, row.figure), f"{corner} mismatch")]
            else:
                found = [(self.model.value(design, corner, vdd, row.figure), f"{corner} vdd={vdd:g}")
                         for corner, corner_vdd in self.corners for vdd in row.supplies or (corner_vdd,)]
            value, place = worst_point(row, found)
            verdicts[row.name] = (value, place, slack(row, value))
            if stop_early and verdicts[row.name][2] < 0:
                break
        return min(verdict[2] for verdict in verdicts.values()), verdicts


def size(block, tables_folder="build/tables", limits_path=None):
    evaluator = Evaluator(block, tables_folder, limits_path or block.LIMITS)
    design, verdicts, tried = choose(block.candidates(evaluator.model.width), evaluator.judge)
    return design, verdicts, evaluator, tried


def choose(options, judge):
    """(design, verdicts, candidates tried) of the least gate area that passes, in the order of gate area.

    judge gives (worst slack, verdicts) for one candidate. Among passing candidates of equal area, the one with
    the most slack wins. A candidate whose bias point leaves the tables cannot be judged and is passed over.
    """
    tried, closest = 0, None
    for _, group in itertools.groupby(sorted(options, key=area), key=area):
        passing = []
        for design in group:
            tried += 1
            try:
                worst, verdicts = judge(design)
            except (BlockError, tables.TableError, ValueError):
                continue
            if worst >= 0:
                passing.append((worst, design, verdicts))
            elif closest is None or worst > closest[0]:
                closest = (worst, design, verdicts)
        if passing:
            worst, design, verdicts = max(passing, key=lambda entry: entry[0])
            return design, verdicts, tried
    message = f"no candidate of {len(options)} meets every binding row with its margin"
    if closest:
        worst, design, verdicts = closest
        row = min(verdicts, key=lambda name: verdicts[name][2])
        value, place, _ = verdicts[row]
        message += (f"; the closest, {describe(design)}, misses {row} with {value:.4g} at {place}, "
                    f"{-worst * 100:.1f}% of the limit short of its margin")
    raise SizingError(message)


def describe(design):
    return ", ".join(f"{name} {device.count} x {device.width:g}/{device.length:g} um"
                     for name, device in design.devices.items())


# DESIGN FILES
def device_text(device):
    lines = [f"[device.{device.name}]", f'model = "{device.model}"']
    if device.letter:
        lines += [f'letter = "{device.letter}"', f"unit_w = {device.width:g}", f"unit_l = {device.length:g}",
                  f"units = {device.count}"]
    else:
        lines += [f"finger_w = {device.width:g}", f"l = {device.length:g}", f"fingers = {device.count}"]
    lines += [f'{terminal} = "{device.nets[terminal]}"' for terminal in TERMINALS]
    if not device.letter:
        lines.append(f'well = "{device.well}"')
    return lines
