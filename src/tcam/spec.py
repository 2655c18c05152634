"""The sizes file and its checks."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from tcam import kit
from tcam.layout import rules

# Narrower stacks neither scale with width nor show the halved fault. A bound of the
# sizing, not of the loader: the halved design must still build.
MIN_COMPARE_W = 0.4
RATIO_TOLERANCE = 0.01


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

    return Sizes(data["kit"], storage, compare, _grid(data, "tile", path), _grid(data, "array", path))
