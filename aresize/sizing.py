import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from aresize import corners, design as design_file, fit, follower, tables
from aresize.design import Design, Device

MODEL = tables.DEVICES["nfet"]

# MARGINS
# Each is the tolerance to which `aresize predict` holds that kind of figure to ngspice, plus 5% for the layout's
# parasitics. The supply current has no such tolerance and gets 5% for leakage. The shift sigma is a first-order
# Pelgrom estimate from the kit's threshold mismatch alone, and a 40-sample sigma scatters by about 11%, so it
# gets 25%.
MARGINS = {
    "op.idd_ua": ("value", 0.05),
    "ac.gain": ("loss", 0.15),
    "ac.rout_kohm": ("value", 0.15),
    "ac.bw_mhz": ("value", 0.25),
    "sweep.incr_gain_min": ("loss", 0.15),
    "mc.shift_mv": ("value", 0.25),
}

# CANDIDATES
M1_LENGTHS = (0.5, 1.0, 2.0)
M1_FINGERS = range(2, 11)
SINK_LENGTHS = (2.0, 4.0, 8.0)
REFERENCE_UNITS = (1, 2)
RATIOS = (1, 2, 3)                  # sink units for each reference unit
DUMMIES = 2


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


def binding_rows(limits_path):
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
            if spec["figure"] not in MARGINS:
                raise SizingError(f"binding row {spec['name']} has figure {spec['figure']}, which the sizer cannot "
                                  "predict")
            supplies = spec.get("at", {}).get("vdd", [])
            supplies = tuple(float(vdd) for vdd in (supplies if isinstance(supplies, list) else [supplies]))
            upper = "max" in spec
            rows.append(Row(spec["name"], spec["figure"], float(spec["max"] if upper else spec["min"]), upper,
                            supplies, int(spec.get("samples", 0))))
        corner_list = [(entry["name"], float(entry["vdd"])) for entry in data.get("corner", [])]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{limits_path}: a [[spec]] or [[corner]] entry is incomplete ({error!r})") from None
    return rows, corner_list


def target(row):
    kind, margin = MARGINS[row.figure]
    if kind == "loss":
        return 1 - (1 - row.bound) * (1 - margin)
    return row.bound * (1 - margin) if row.upper else row.bound * (1 + margin)


def slack(row, value):
    """Margin left beyond the target, as a share of the bound; negative where the target is missed."""
    aim = target(row)
    if MARGINS[row.figure][0] == "loss":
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


def pattern(reference_units, sink_units):
    """Mirror row with a dummy at each end, symmetric, and the least spread of second moments."""
    orders = symmetric_orders(reference_units, sink_units)
    if not orders:
        raise SizingError(f"{reference_units} reference and {sink_units} sink units have no mirror-symmetric order")
    ends = "D" * (DUMMIES // 2)
    return ends + least_spread(orders) + ends


def candidate_design(cell, m1_length, fingers, sink_length, reference_units, ratio, width, well, body):
    sink_units = reference_units * ratio
    devices = {
        "m1": Device("m1", MODEL, width, m1_length, fingers,
                     {"drain": "vdd", "gate": "in", "source": "out", "body": body}, well=well),
        "mr": Device("mr", MODEL, width, sink_length, reference_units,
                     {"drain": "bn", "gate": "bn", "source": "vss", "body": "vss"}, letter="R"),
        "mb": Device("mb", MODEL, width, sink_length, sink_units,
                     {"drain": "out", "gate": "bn", "source": "vss", "body": "vss"}, letter="B"),
        "dummy": Device("dummy", MODEL, width, sink_length, DUMMIES,
                        {"drain": "vss", "gate": "vss", "source": "vss", "body": "vss"}, letter="D"),
    }
    return Design(cell, ("in", "out", "bn", "vdd", "vss"), pattern(reference_units, sink_units), (0.0, 1.8),
                  devices, Path(f"designs/{cell}.toml"))


def area(design):
    return sum(device.width * device.length * device.count for device in design.devices.values())


class Evaluator:
    def __init__(self, tables_folder, limits_path, avt):
        self.rows, self.corners = binding_rows(limits_path)
        if not self.rows or not self.corners:
            raise SizingError(f"{limits_path} holds no binding row or no corner to size for")
        self.tables = {name: tables.load(tables_folder, "nfet", name) for name, _ in self.corners}
        self.avt = avt
        self._fits = {}

    def model(self, design, corner, k):
        table = self.tables[corner]
        length = design.devices["m1"].length
        if (corner, length) not in self._fits:
            self._fits[(corner, length)] = fit.fit_table(table, length, design.fit_vsb)
        return follower.Follower.from_design(design, table, self._fits[(corner, length)], k)

    def predict(self, design, k):
        """{(corner, vdd): figures} at every point a binding row names, and the shift sigma at the typical corner."""
        points = {}
        supplies = sorted({vdd for row in self.rows for vdd in row.supplies})
        for corner, corner_vdd in self.corners:
            relation = self.model(design, corner, k)
            for vdd in supplies or (corner_vdd,):
                figures = relation.figures(vdd)
                figures["incr_gain_min"] = relation.incremental_gain_min(vdd)
                points[(corner, vdd)] = figures
        mismatch = {}
        for row in self.rows:
            if row.samples:
                corner, vdd = self.corners[0]
                units = {name: design.devices[name].count for name in ("mr", "mb")}
                mismatch[row.name] = self.model(design, corner, k).shift_sigma_mv(
                    self.avt, vdd, ref_units=units["mr"], sink_units=units["mb"])
        return points, mismatch

    def judge(self, design, k, stop_early=True):
        """(worst slack, {row: (value, place, slack)}), the value being the row's worst over its points."""
        verdicts = {}
        for row in sorted(self.rows, key=lambda row: 0 if row.samples else 1):
            found = []
            if row.samples:
                corner, vdd = self.corners[0]
                found.append((self.model(design, corner, k).shift_sigma_mv(
                    self.avt, vdd, ref_units=design.devices["mr"].count, sink_units=design.devices["mb"].count),
                    f"{corner} mismatch"))
            else:
                key = {"op.idd_ua": "idd_ua", "ac.gain": "gain", "ac.rout_kohm": "rout_kohm", "ac.bw_mhz": "bw_mhz",
                       "sweep.incr_gain_min": "incr_gain_min"}[row.figure]
                for corner, corner_vdd in self.corners:
                    relation = self.model(design, corner, k)
                    for vdd in row.supplies or (corner_vdd,):
                        value = (relation.incremental_gain_min(vdd) if key == "incr_gain_min"
                                 else relation.figures(vdd)[key])
                        found.append((value, f"{corner} vdd={vdd:g}"))
            value, place = worst_point(row, found)
            verdicts[row.name] = (value, place, slack(row, value))
            if stop_early and verdicts[row.name][2] < 0:
                break
        return min(verdict[2] for verdict in verdicts.values()), verdicts


def size(tables_folder="build/tables", limits_path="signoff/follower.limits.toml", cell="follower"):
    library = corners.library()
    avt = follower.threshold_mismatch((library.parent / "continuous" / "models_global.spice").read_text(), MODEL)
    evaluator = Evaluator(tables_folder, limits_path, avt)
    width = next(iter(evaluator.tables.values())).width

    options = [candidate_design(cell, *choice, width, "isolated", "out")
               for choice in itertools.product(M1_LENGTHS, M1_FINGERS, SINK_LENGTHS, REFERENCE_UNITS, RATIOS)
               if symmetric_orders(choice[3], choice[3] * choice[4])]
    design, verdicts, tried = choose(options, lambda candidate: evaluator.judge(candidate, 0))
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
            except (follower.FollowerError, tables.TableError, ValueError):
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
def _device_text(device):
    lines = [f"[device.{device.name}]", f'model = "{device.model}"']
    if device.letter:
        lines += [f'letter = "{device.letter}"', f"unit_w = {device.width:g}", f"unit_l = {device.length:g}",
                  f"units = {device.count}"]
    else:
        lines += [f"finger_w = {device.width:g}", f"l = {device.length:g}", f"fingers = {device.count}"]
    lines += [f'{terminal} = "{device.nets[terminal]}"' for terminal in ("drain", "gate", "source", "body")]
    if not device.letter:
        lines.append(f'well = "{device.well}"')
    return lines


def design_text(design, evaluator, k):
    """The design file: sizes first, then the margins aimed at and the predicted figures at every point."""
    points, mismatch = evaluator.predict(design, k)
    lines = ["# Generated by `aresize size follower` from aresize's tables and signoff/follower.limits.toml; "
             "rerun it rather than edit.",
             f'cell = "{design.cell}"',
             'ports = ["in", "out", "bn", "vdd", "vss"]',
             f'pattern = "{design.pattern}"      # mirror row, one letter a unit',
             f"fit_vsb = [{design.fit_vsb[0]:g}, {design.fit_vsb[1]:g}]   # V, body-effect fit range that the cell uses",
             ""]
    for device in design.devices.values():
        lines += _device_text(device) + [""]

    lines += ["[sizing]",
              'objective = "least gate area that meets every binding row with its margin"',
              f"table_width = {next(iter(evaluator.tables.values())).width:g}   # um, every finger and unit",
              f"gate_area_um2 = {area(design):g}",
              "margins = { " + ", ".join(f'"{figure}" = {margin:g}' for figure, (_, margin) in MARGINS.items()) + " }",
              'why = "predict tolerance of each figure plus 5% for parasitics; 5% for leakage on the supply '
              'current; 25% on the Pelgrom shift sigma, whose 40-sample estimate scatters by about 11%"',
              ""]
    for name, value in mismatch.items():
        lines += ["[predicted_mismatch]", f'corner = "{evaluator.corners[0][0]}"', f"{name}_mv = {value:.3f}", ""]
    for (corner, vdd), figures in points.items():
        lines += ["[[predicted]]", f'corner = "{corner}"', f"vdd = {vdd:g}"]
        lines += [f"{key} = {figures[key]:.5g}" for key in
                  ("idd_ua", "gain", "rout_kohm", "bw_mhz", "incr_gain_min", "shift_mv", "vout", "vbn", "floor_v")]
        lines.append("")
    return "\n".join(lines)


def grounded(design):
    """The grounded-bulk variant: the same sizes with M1 in the substrate."""
    m1 = design.devices["m1"]
    variant = Device(m1.name, m1.model, m1.width, m1.length, m1.count, m1.nets | {"body": "vss"}, well="substrate")
    return Design("follower_gb", design.ports, design.pattern, design.fit_vsb, design.devices | {"m1": variant},
                  Path("designs/follower_gb.toml"))
