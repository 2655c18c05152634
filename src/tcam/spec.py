"""The sizes file and its checks."""

import dataclasses
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tcam import kit
from tcam.layout import rules

# Narrower stacks neither scale with width nor show the halved fault. A bound of the
# sizing, not of the loader: the halved design must still build.
MIN_COMPARE_W = 0.4
RATIO_TOLERANCE = 0.01

# Tables of the circuits around the cell, written by `tcam size`
PERIPHERY = ("sense", "charge", "precharge", "comparator", "detector", "driver", "bias", "replica", "clock")


class SizesError(Exception):
    pass


def under_sizing_bounds(sizes):
    """Compare widths under the sizing bound, as messages; the committed sizes must have none."""
    return [f"[compare] {key} = {getattr(sizes.compare, key)} um is under {MIN_COMPARE_W} um"
            for key in ("search_w", "data_w") if getattr(sizes.compare, key) < MIN_COMPARE_W - 1e-9]


@dataclass(frozen=True)
class Storage:
    pull_down_w: float
    pull_down_l: float
    access_w: float
    access_l: float
    pull_up_w: float
    pull_up_l: float
    cell_ratio: float
    pull_up_ratio: float


@dataclass(frozen=True)
class Compare:
    search_w: float
    search_l: float
    data_w: float
    data_l: float


@dataclass(frozen=True)
class Tile:
    words: int
    bits: int


@dataclass(frozen=True)
class Sizes:
    kit: str
    storage: Storage
    compare: Compare
    tile: Tile
    array: Tile
    periphery: dict   # table name to {key: value}, the circuits around the cell

    def part(self, table, *keys):
        """Values of one periphery table; a missing table or key is refused."""
        values = self.periphery.get(table)
        if values is None:
            raise SizesError(f"the sizes file has no [{table}] table")
        missing = [key for key in keys if key not in values]
        if missing:
            raise SizesError(f"[{table}] has no {', '.join(missing)}")
        return values


def _table(data, name, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizesError(f"{path}: missing table [{name}]")
    return table


def _number(table, section, key, path):
    if key not in table:
        raise SizesError(f"{path}: [{section}] has no '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path}: [{section}] {key} = {value!r} is not a number")
    if value <= 0:
        raise SizesError(f"{path}: [{section}] {key} = {value} must be positive")
    return float(value)


def _dimension(table, section, key, path, least):
    value = _number(table, section, key, path)
    if value < least - 1e-9:
        raise SizesError(f"{path}: [{section}] {key} = {value} um is under the least {least} um")
    steps = value / rules.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizesError(f"{path}: [{section}] {key} = {value} um is off the {rules.GRID} um grid")
    return value


def _whole(table, section, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{path}: [{section}] {key} = {value!r} must be a whole number of at least 1")
    return value


def _grid(data, name, path):
    table = _table(data, name, path)
    return Tile(_whole(table, name, "words", path), _whole(table, name, "bits", path))


def _ratio(table, key, stated_from, path):
    stated = _number(table, "storage", key, path)
    if abs(stated - stated_from) > RATIO_TOLERANCE * max(stated_from, 1.0) + 0.005:
        raise SizesError(
            f"{path}: [storage] {key} = {stated} does not agree with the widths and lengths, "
            f"which give {stated_from:.3f}")
    return stated


def load_sizes(path="design/sizes.toml"):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    if "kit" not in data:
        raise SizesError(f"{path}: no 'kit' given")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise SizesError(f"{path}: {error}") from None

    table = _table(data, "storage", path)
    width = lambda key: _dimension(table, "storage", key, path, rules.activ_width)
    length = lambda key: _dimension(table, "storage", key, path, rules.gate_length)
    pull_down_w, pull_down_l = width("pull_down_w"), length("pull_down_l")
    access_w, access_l = width("access_w"), length("access_l")
    pull_up_w, pull_up_l = width("pull_up_w"), length("pull_up_l")
    access = access_w / access_l
    storage = Storage(
        pull_down_w, pull_down_l, access_w, access_l, pull_up_w, pull_up_l,
        _ratio(table, "cell_ratio", (pull_down_w / pull_down_l) / access, path),
        _ratio(table, "pull_up_ratio", (pull_up_w / pull_up_l) / access, path))

    table = _table(data, "compare", path)
    compare = Compare(
        _dimension(table, "compare", "search_w", path, rules.activ_width),
        _dimension(table, "compare", "search_l", path, rules.gate_length),
        _dimension(table, "compare", "data_w", path, rules.activ_width),
        _dimension(table, "compare", "data_l", path, rules.gate_length))
    # The cell is drawn on shared poly rows, so every gate takes one length.
    lengths = {"storage": (storage.pull_down_l, storage.access_l, storage.pull_up_l),
               "compare": (compare.search_l, compare.data_l)}
    if len({value for values in lengths.values() for value in values}) > 1:
        raise SizesError(
            f"{path}: every gate length must be equal, since the cell's gates share poly rows "
            f"(storage {lengths['storage']}, compare {lengths['compare']} um)")

    periphery = {name: _periphery(data[name], name, path) for name in PERIPHERY if name in data}
    unknown = sorted(set(data) - {"kit", "storage", "compare", "tile", "array", *PERIPHERY})
    if unknown:
        raise SizesError(f"{path}: unknown table or key {', '.join(unknown)}")
    return Sizes(data["kit"], storage, compare, _grid(data, "tile", path), _grid(data, "array", path),
                 periphery)


def _periphery(table, name, path):
    """A periphery table: positive numbers, widths and lengths (keys ending w or l) on the grid."""
    if not isinstance(table, dict):
        raise SizesError(f"{path}: [{name}] is not a table")
    values = {}
    for key in table:
        if key == "w" or key.endswith("_w"):
            values[key] = _dimension(table, name, key, path, rules.activ_width)
        elif key == "l" or key.endswith("_l"):
            values[key] = _dimension(table, name, key, path, rules.gate_length)
        elif isinstance(table[key], str):
            values[key] = table[key]
        elif isinstance(table[key], int) and not isinstance(table[key], bool):
            if table[key] < 0:
                raise SizesError(f"{path}: [{name}] {key} = {table[key]} must not be negative")
            values[key] = table[key]
        else:
            values[key] = _number(table, name, key, path)
    return values


# SPECIFICATION
class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    base: str = ""   # the specification's corner that a stretch condition is taken from

    @property
    def corner(self):
        return self.base or self.name


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    corners: tuple
    vdd: float | None     # the row's own supply, where it sets one
    stretch: bool
    samples: int


@dataclass(frozen=True)
class Limits:
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"no corner named '{name}'")

    def conditions(self):
        """Every corner at its own supply, then each stretch supply at the corners that use it."""
        found = list(self.corners)
        for row in self.rows:
            if row.vdd is None:
                continue
            for name in row.corners:
                corner = self.corner(name)
                condition = Corner(condition_name(name, row.vdd), corner.process, row.vdd, corner.temp, name)
                if condition not in found:
                    found.append(condition)
        return tuple(found)


def condition_name(corner_name, vdd):
    """tt at 0.9 V is tt_0v9."""
    return f"{corner_name}_{vdd:.2f}".rstrip("0").replace(".", "v")


def _limit_number(row, key, where):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LimitsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load_limits(path="signoff/tcam.limits.toml"):
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"specification {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path}: not valid TOML ({error})") from None
    try:
        kit.check_kit(data.get("kit", ""))
    except kit.KitError as error:
        raise LimitsError(f"{path}: {error}") from None

    corners = []
    for index, row in enumerate(data.get("corner") or ()):
        where = f"{path}: corner {index + 1}"
        if not isinstance(row, dict):
            raise LimitsError(f"{where} is not a table")
        try:
            name, process = row["name"], row["process"]
        except KeyError as error:
            raise LimitsError(f"{where} has no {error}") from None
        vdd, temp = _limit_number(row, "vdd", where), _limit_number(row, "temp", where)
        if vdd is None or temp is None:
            raise LimitsError(f"{where} ({name}) needs both vdd and temp")
        try:
            kit.corner_section(process)
        except kit.KitError as error:
            raise LimitsError(f"{where} ({name}): {error}") from None
        corners.append(Corner(str(name), str(process), vdd, temp))
    if not corners:
        raise LimitsError(f"{path}: no [[corner]] rows")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise LimitsError(f"{path}: corner names repeat ({', '.join(names)})")

    rows = []
    for index, row in enumerate(data.get("spec") or ()):
        where = f"{path}: spec row {index + 1}"
        if not isinstance(row, dict) or "name" not in row or "figure" not in row:
            raise LimitsError(f"{where} needs a name and a figure")
        where = f"{path}: spec row '{row['name']}'"
        least, most = _limit_number(row, "min", where), _limit_number(row, "max", where)
        if least is None and most is None:
            raise LimitsError(f"{where} has neither min nor max")
        row_corners = tuple(row.get("corners", names))
        unknown = [name for name in row_corners if name not in names]
        if unknown:
            raise LimitsError(f"{where} names unknown corners {unknown}")
        at = row.get("at", {})
        if not isinstance(at, dict) or set(at) - {"vdd"}:
            raise LimitsError(f"{where}: 'at' may set vdd only, found {at!r}")
        vdd = _limit_number(at, "vdd", where)
        samples = row.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise LimitsError(f"{where}: samples = {samples!r} is not a count")
        rows.append(Row(str(row["name"]), str(row["figure"]), least, most, str(row.get("unit", "")),
                        row_corners, vdd, bool(row.get("stretch", False)), samples))
    if not rows:
        raise LimitsError(f"{path}: no [[spec]] rows")
    return Limits(data["kit"], tuple(corners), tuple(rows))


# WRITING
TABLE_NOTES = {
    "storage": "Two 6T storage cells, X and Y, sized alike",
    "compare": "Match-line pull-down stacks, search-gated device on the match-line side",
    "tile": "Tile signed off before the array is drawn",
    "array": "Array core: the line capacitances are measured on it",
    "sense": "Race timing and levels of the match-line sensing",
    "charge": "Gated pMOS current source on every match line",
    "precharge": "Match-line hold-down nMOS",
    "comparator": "StrongARM comparator with pMOS inputs, its hold latch and output buffer",
    "detector": "Dummy-line detector: pMOS-input amplifier, inverter and strobe buffer",
    "driver": "Search-line driver, one latch per column",
    "bias": "Bias cell: the replica stack keeps its own width, so the halved-cell fault does not reach it",
    "replica": "Replica search line",
    "clock": "Release and clock buffers",
}
KEY_NOTES = {
    ("storage", "cell_ratio"): "(pull_down_w / pull_down_l) / (access_w / access_l), read stability",
    ("storage", "pull_up_ratio"): "(pull_up_w / pull_up_l) / (access_w / access_l), write margin",
}


def _value_text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    for digits in (2, 3, 4, 5, 6):
        text = f"{value:.{digits}f}"
        if abs(float(text) - value) <= 1e-9 * max(1.0, abs(value)):
            return text
    return f"{value:.6g}"


def sizes_text(sizes, header):
    """The sizes file for `sizes`, under a header of comment lines."""
    tables = {"storage": dataclasses.asdict(sizes.storage), "compare": dataclasses.asdict(sizes.compare),
              "tile": dataclasses.asdict(sizes.tile), "array": dataclasses.asdict(sizes.array)}
    tables.update({name: sizes.periphery[name] for name in PERIPHERY if name in sizes.periphery})
    lines = [f"# {line}" if line else "#" for line in header]
    lines += ["", f'kit = "{sizes.kit}"']
    for name, values in tables.items():
        lines += ["", f"# {TABLE_NOTES[name]}", f"[{name}]"]
        for key, value in values.items():
            note = KEY_NOTES.get((name, key))
            lines.append(f"{key} = {_value_text(value)}" + (f"  # {note}" if note else ""))
    return "\n".join(lines) + "\n"
