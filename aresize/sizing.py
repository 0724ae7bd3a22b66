import itertools
import multiprocessing
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aresize import design as design_file, tables
from aresize.errors import BlockError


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
    conditions: tuple = ()          # at = {...} other than vdd, as (name, value) pairs, e.g. (("inp", 1.4),)


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"limits file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a readable limits file ({error})") from None


def _merged(limits_path):
    """A limits file, or a configuration with the file that it includes, its rows and corners added up."""
    data = _read(limits_path)
    if "include" in data:
        included = _read(data["include"])
        data = {"spec": included.get("spec", []) + data.get("spec", []),
                "corner": included.get("corner", []) + data.get("corner", [])}
    return data


def corner_entries(limits_path):
    """{corner: (process, temperature, res, cap)} of a limits file or configuration."""
    try:
        return {entry["name"]: (entry["process"], float(entry["temp"]), entry.get("res", "nominal"),
                                entry.get("cap", "nominal")) for entry in _merged(limits_path).get("corner", [])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{limits_path}: a [[corner]] entry is incomplete ({error!r})") from None


def corner_supplies(limits_path):
    """{corner: vdd} of a limits file or configuration."""
    try:
        return {entry["name"]: float(entry["vdd"]) for entry in _merged(limits_path).get("corner", [])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{limits_path}: a [[corner]] entry is incomplete ({error!r})") from None


def binding_rows(limits_path, margins, stretch=False, conditions_known=()):
    """The rows of a limits file that a block's margins name, and its (corner, vdd) pairs.

    A configuration's own rows count with those of the file that it includes. Stretch rows are left out unless
    the block aims at them, as it must where its table has no binding row. A row may set a bench condition other
    than vdd only where the block's relations take it (conditions_known, e.g. inp).
    """
    data = _merged(limits_path)

    rows = []
    try:
        for spec in data.get("spec", []):
            if spec.get("stretch") and not stretch:
                continue
            if spec["figure"] not in margins:
                raise SizingError(f"{'stretch' if spec.get('stretch') else 'binding'} row {spec['name']} has figure "
                                  f"{spec['figure']}, which the sizer cannot predict")
            at = spec.get("at", {})
            supplies = at.get("vdd", [])
            supplies = tuple(float(vdd) for vdd in (supplies if isinstance(supplies, list) else [supplies]))
            conditions = []
            for name, value in at.items():
                if name == "vdd":
                    continue
                if isinstance(value, list) or name not in conditions_known:
                    raise SizingError(f"row {spec['name']} sets {name} = {value!r}, which the sizer cannot predict")
                conditions.append((name, float(value)))
            upper = "max" in spec
            kind, margin = margins[spec["figure"]]
            rows.append(Row(spec["name"], spec["figure"], float(spec["max"] if upper else spec["min"]), upper,
                            supplies, int(spec.get("samples", 0)), kind, margin, tuple(conditions)))
        corner_list = [(entry["name"], float(entry["vdd"])) for entry in data.get("corner", [])]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{limits_path}: a [[spec]] or [[corner]] entry is incomplete ({error!r})") from None
    return rows, corner_list


def target(row):
    """The value aimed at: the bound less a share of it ("value"), of the loss 1 - bound ("loss"), or less a
    fixed amount in the row's unit ("offset")."""
    if row.margin_kind == "loss":
        return 1 - (1 - row.bound) * (1 - row.margin)
    if row.margin_kind == "offset":
        return row.bound - row.margin if row.upper else row.bound + row.margin
    return row.bound * (1 - row.margin) if row.upper else row.bound * (1 + row.margin)


def slack(row, value):
    """Margin left beyond the target, as a share of the bound; negative where the target is missed."""
    aim = target(row)
    if row.margin_kind == "loss":
        return ((1 - aim) - (1 - value)) / (1 - row.bound)
    return (aim - value) / abs(row.bound) if row.upper else (value - aim) / abs(row.bound)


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


def pattern(reference_units, sink_units):
    """Mirror row, symmetric, with the least spread of second moments."""
    orders = symmetric_orders(reference_units, sink_units)
    if not orders:
        raise SizingError(f"{reference_units} reference and {sink_units} sink units have no mirror-symmetric order")
    return least_spread(orders)


def area(design):
    return sum(device.width * device.length * device.count * device.series for device in design.devices.values())


class Evaluator:
    """A block's relations judged against the rows of its limits file that it sizes for."""

    def __init__(self, block, tables_folder, limits_path):
        self.block = block
        self.rows, self.corners = binding_rows(limits_path, block.MARGINS, getattr(block, "STRETCH", False),
                                               getattr(block, "CONDITIONS", ()))
        if not self.rows or not self.corners:
            raise SizingError(f"{limits_path} holds no row to size for or no corner")
        entries = corner_entries(limits_path)
        self.model = block.Model(tables_folder, {name: entries[name] for name, _ in self.corners})

        # A block may name the rows and corners that fail most often, so that a candidate is refused early
        order = getattr(block, "ROW_ORDER", ())
        self.order = sorted(self.rows, key=lambda row: (0 if row.samples else 1,
                                                          order.index(row.figure) if row.figure in order else len(order)))
        first = getattr(block, "first_corners", lambda names: names)
        self.points = first([name for name, _ in self.corners])

    def judge(self, design, stop_early=True):
        """(worst slack, {row: (value, place, slack)}), the value being the row's worst over its points.

        With stop_early, the first point that misses its target ends the candidate's judgement.
        """
        supplies = dict(self.corners)
        verdicts = {}
        for row in self.order:
            if row.samples:
                corner, vdd = self.corners[0]
                found = [(self.model.mismatch(design, corner, vdd, row.figure), f"{corner} mismatch")]
            else:
                found = []
                for corner in self.points:
                    for vdd in row.supplies or (supplies[corner],):
                        if row.conditions:
                            value = self.model.value(design, corner, vdd, row.figure, dict(row.conditions))
                            place = f"{corner} " + " ".join(f"{name}={level:g}" for name, level in row.conditions)
                            found.append((value, f"{place} vdd={vdd:g}"))
                        else:
                            found.append((self.model.value(design, corner, vdd, row.figure), f"{corner} vdd={vdd:g}"))
                        if stop_early and slack(row, found[-1][0]) < 0:
                            break
                    if stop_early and slack(row, found[-1][0]) < 0:
                        break
            value, place = worst_point(row, found)
            verdicts[row.name] = (value, place, slack(row, value))
            if stop_early and verdicts[row.name][2] < 0:
                break
        return min(verdict[2] for verdict in verdicts.values()), verdicts


def size(block, tables_folder="build/tables", limits_path=None, jobs=1):
    evaluator = Evaluator(block, tables_folder, limits_path or block.LIMITS)
    options = block.candidates(evaluator.model.width)
    design, verdicts, tried = choose(options, evaluator.judge, jobs, getattr(block, "SIZING_BATCH", BATCH),
                                     getattr(block, "gate_area", area))
    return design, verdicts, evaluator, tried


# CANDIDATES SPREAD OVER PROCESSES
# Each process takes every candidate that shares one set of transistors, so that the operating points that a
# block keeps per set stay in one cache; the sets are dealt out in the order in which they first appear. The
# result does not depend on how the candidates are spread.
BATCH = 2048                        # candidates a process judges between looks for a pass
_WORK = None                        # (candidates in area order, judge), inherited by each forked process


def transistor_key(design):
    return repr(tuple((name, device.model, device.width, device.length, device.count, device.series)
                      for name, device in design.devices.items() if device.kind in ("nmos", "pmos")))


def _judge_indices(indices):
    ordered, judge = _WORK
    found = []
    for index in indices:
        try:
            worst, verdicts = judge(ordered[index])
        except (BlockError, tables.TableError, ValueError):
            continue
        found.append((index, worst, verdicts))
    return found


def choose(options, judge, jobs=1, batch=BATCH, measure=area):
    """(design, verdicts, candidates tried) of the least gate area that passes, in the order of gate area.

    judge gives (worst slack, verdicts) for one candidate. Among passing candidates of equal area, the one with
    the most slack wins, and of equal slack the first given. A candidate whose bias point leaves the tables cannot
    be judged and is passed over. jobs processes judge the candidates; the choice is the same for any number.
    measure gives a candidate's gate area, and a block may count more than its devices' with gate_area(design).
    """
    global _WORK
    if jobs < 1:
        raise SizingError(f"jobs must be at least 1, got {jobs}")
    ordered = sorted(options, key=measure)
    areas = [measure(design) for design in ordered]
    # Sets in the order in which they first appear, dealt out in turn
    keys = [transistor_key(design) for design in ordered]
    sets = {}
    for key in keys:
        sets.setdefault(key, len(sets))
    owners = [sets[key] % jobs for key in keys]
    closest = None
    _WORK = (ordered, judge)
    pool = multiprocessing.get_context("fork").Pool(jobs) if jobs > 1 else None
    try:
        start = 0
        while start < len(ordered):
            # Whole groups of equal area in each batch
            end = min(len(ordered), start + batch * jobs)
            while end < len(ordered) and areas[end] == areas[end - 1]:
                end += 1
            shares = [[index for index in range(start, end) if owners[index] == job] for job in range(jobs)]
            found = pool.map(_judge_indices, shares) if pool else [_judge_indices(shares[0])]
            judged = dict((index, (worst, verdicts)) for share in found for index, worst, verdicts in share)

            for _, group in itertools.groupby(range(start, end), key=lambda index: areas[index]):
                passing = []
                for index in group:
                    if index not in judged:
                        continue
                    worst, verdicts = judged[index]
                    if worst >= 0:
                        passing.append((worst, index, verdicts))
                    elif closest is None or worst > closest[0]:
                        closest = (worst, ordered[index], verdicts)
                if passing:
                    best = max(worst for worst, _, _ in passing)
                    worst, index, verdicts = next(entry for entry in passing if entry[0] == best)
                    tried = sum(1 for value in areas if value <= areas[index])
                    return ordered[index], verdicts, tried
            start = end
    finally:
        _WORK = None
        if pool:
            pool.close()
            pool.join()

    message = f"no candidate of {len(options)} meets every row that it is sized for, with its margin"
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
    if device.kind == "capacitor":
        lines += [f"w = {device.width:g}", f"l = {device.length:g}"]
    elif device.kind == "resistor":
        lines.append(f"l = {device.length:g}")
    else:
        lines += [f"finger_w = {device.width:g}", f"l = {device.length:g}", f"fingers = {device.count}"]
        if device.series > 1:
            lines.append(f"series = {device.series}")
    lines += [f'{terminal} = "{device.nets[terminal]}"' for terminal in device.terminals]
    if device.kind in ("nmos", "pmos"):
        lines.append(f'well = "{device.well}"')
    return lines
