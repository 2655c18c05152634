"""The device table: the kit's transistors characterized at every condition of the specification.

The drain junction terms come from two off devices beside a reference, all of one W
and L with the drain at 0.15 V. The reference has no drain area or perimeter, one
device adds 1 um2 of area (ad) and the other 10 um of perimeter (pd). Their
small-signal drain capacitances therefore differ by the area term and the perimeter
term alone, and the overlap, the channel and the kit's gate-edge junction cancel. The
gate-edge junction (about 0.03 fF per um of W at tt, which the kit adds for every
device whatever its ad and pd) is not in the table.
"""

import importlib
import importlib.util
import math
import re
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from tcam import kit, simulate, spec

DECKS = Path("benches/characterize")
RUNS = Path("build/devices")
DIGITS = 4

STACK_W_UM = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
STACK_V = (0.05, 0.1, 0.15, 0.2, 0.3)
CHARGE_VSG_V = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8)
STACK_AGREEMENT = 1e-3  # the stack at 0.1 V from the operating point and from the sweep

# Table key, kit parameter and the scale from the kit's SI value to the key's unit
MISMATCH = (
    ("nmos_avt_mv_um", "sg13g2_lv_nmos_delvto_mm", 1e3),
    ("nmos_abeta_pct_um", "sg13g2_lv_nmos_factuo_mm", 1e2),
    ("nmos_dw_nm", "sg13g2_lv_nmos_dw_mm", 1e9),
    ("nmos_dl_nm", "sg13g2_lv_nmos_dl_mm", 1e9),
    ("pmos_avt_mv_um", "sg13g2_lv_pmos_delvto_mm", 1e3),
    ("pmos_abeta_pct_um", "sg13g2_lv_pmos_factuo_mm", 1e2),
    ("pmos_dw_nm", "sg13g2_lv_pmos_dw_mm", 1e9),
    ("pmos_dl_nm", "sg13g2_lv_pmos_dl_mm", 1e9),
)

# FIGURES
TRANSISTOR_FIGURES = (
    "nmos_vth_v", "pmos_vth_v",
    "nmos_idsat_ua_per_um", "pmos_idsat_ua_per_um",
    "nmos_cgg_ff_per_um", "pmos_cgg_ff_per_um",
    "nmos_cgg_off_ff_per_um", "pmos_cgg_off_ff_per_um",
    "nmos_cj_ff_per_um2", "nmos_cjsw_ff_per_um",
    "pmos_cj_ff_per_um2", "pmos_cjsw_ff_per_um",
    "nmos_cov_ff_per_um",
)
# The storage leakage of a held cell is the off current of one pull-down, one pull-up and
# one access device, with the gate current of the conducting pull-down and pull-up on top.
STORAGE_FIGURES = (
    "storage_leak_pull_down_na", "storage_leak_pull_up_na", "storage_leak_access_na", "storage_leak_gate_na",
)
STORAGE_SIZES = ("pull_down_w", "pull_down_l", "pull_up_w", "pull_up_l", "access_w", "access_l")
SCALARS = TRANSISTOR_FIGURES + ("stack_factor", "charge_l_um", "fo4_ps") + STORAGE_FIGURES
LISTS = {
    "stack_w_um": len(STACK_W_UM),
    "stack_ua": len(STACK_W_UM),
    "stack_v": len(STACK_V),
    "stack_ua_at_v": len(STACK_V),
    "charge_vsg_v": len(CHARGE_VSG_V),
    "charge_ua_per_um": len(CHARGE_VSG_V),
    "charge_gm_over_id": len(CHARGE_VSG_V),
    "charge_ua_per_um_drain_0v35": len(CHARGE_VSG_V),
}
GRIDS = {"stack_w_um": STACK_W_UM, "stack_v": STACK_V, "charge_vsg_v": CHARGE_VSG_V}
PERIPHERY_PREFIXES = ("comparator_", "detector_", "nsense_")
CHARACTERIZED = ("charge", "comparator", "detector")  # sizes tables that the decks read
CONDITION_KEYS = ("name", "process", "vdd", "temp")

# Printed lines of each deck
PRINTED = {
    "mosfet": TRANSISTOR_FIGURES,
    "stack": tuple(f"stack_ua_{k}" for k in range(len(STACK_W_UM)))
    + ("stack_compare_ua", "stack_half_ua")
    + tuple(f"stack_ua_at_v_{k}" for k in range(len(STACK_V))),
    "charge": tuple(f"{name}_{k}" for k in range(len(CHARGE_VSG_V))
                    for name in ("charge_ua_per_um", "charge_gm_over_id", "charge_ua_per_um_drain_0v35")),
    "fo4": ("fo4_rise_ps", "fo4_fall_ps"),
    "leakage": STORAGE_FIGURES,
}


class DeviceTableError(Exception):
    pass


class MissingFigure(DeviceTableError, KeyError):
    """A figure that a condition of the table does not hold."""

    def __str__(self):
        return str(self.args[0])


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# MISMATCH COEFFICIENTS
def mismatch_library():
    return kit.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"


def read_mismatch(path=None):
    """The kit's mismatch coefficients in the table's units, from its .param lines."""
    path = Path(path) if path is not None else mismatch_library()
    if not path.is_file():
        raise DeviceTableError(f"mismatch library {path} does not exist")
    text = path.read_text(errors="replace")

    values = {}
    for key, parameter, scale in MISMATCH:
        line = rf"^[ \t]*\.param[ \t]+{parameter}[ \t]*=[ \t]*(\S*)"
        found = re.findall(line, text, re.IGNORECASE | re.MULTILINE)
        if len(found) != 1:
            raise DeviceTableError(f"{path}: {len(found)} '.param {parameter}' lines, expected exactly one")
        value = simulate.finite_number(parameter, found[0], DeviceTableError, path)
        if value <= 0:
            raise DeviceTableError(f"{path}: {parameter} = {found[0]} is not a positive coefficient")
        values[key] = rounded(value * scale)
    return values


# DECKS
def render_deck(deck, condition, fills=None):
    """A committed deck set to a condition's corner, supply and temperature and to its sizes."""
    deck = Path(deck)
    if not deck.is_file():
        raise DeviceTableError(f"deck {deck} does not exist")
    text = deck.read_text()
    section = kit.corner_section(condition.process)
    text, count = simulate.MODEL_LINE.subn(f".lib cornerMOSlv.lib {section}", text)
    if count != 1:
        raise DeviceTableError(f"{deck} must hold exactly one '.lib cornerMOSlv.lib mos_tt' line, found {count}")

    for name, value in {"vdd": condition.vdd, "temp": condition.temp, **(fills or {})}.items():
        token = "{" + name + "}"
        if token not in text:
            raise DeviceTableError(f"{deck} never uses {token}")
        text = text.replace(token, f"{value:.6g}")
    return text


def device_jobs(condition, sizes, decks=DECKS):
    compare_w = sizes.compare.search_w
    fills = {
        "mosfet": {},
        "stack": {"compare_w": compare_w, "half_w": compare_w / 2},
        "charge": {"charge_l": charge_length(sizes)},
        "fo4": {},
        "leakage": storage_sizes(sizes),
    }
    return [(job, render_deck(Path(decks) / f"{job}.sp", condition, values)) for job, values in fills.items()]


def storage_sizes(sizes):
    return {key: getattr(sizes.storage, key) for key in STORAGE_SIZES}


def charge_length(sizes):
    try:
        return sizes.part("charge", "l")["l"]
    except spec.SizesError as error:
        raise DeviceTableError(f"the charge device length: {error}") from None


# PARSING
def printed_values(text, names, where):
    """Printed `name = value` figures; each must appear once and be a positive number."""
    values = simulate.printed(text, names, DeviceTableError, where)
    for name, value in values.items():
        if value <= 0:
            raise DeviceTableError(f"{name} = {value:g} in {where} is not positive")
    return values


def condition_figures(condition, sizes, logs, runs=RUNS):
    """One [[condition]] row from the printed output of its device decks."""
    where = {job: f"the {job} run of {condition.name} ({Path(runs) / condition.name / job})" for job in PRINTED}
    printed = {job: printed_values(logs[job], names, where[job]) for job, names in PRINTED.items()}
    stack, charge, fo4 = printed["stack"], printed["charge"], printed["fo4"]

    swept = stack["stack_ua_at_v_1"]
    if abs(swept - stack["stack_compare_ua"]) > STACK_AGREEMENT * stack["stack_compare_ua"]:
        raise DeviceTableError(
            f"{where['stack']}: the compare stack carries {stack['stack_compare_ua']} uA at 0.1 V at its "
            f"operating point and {swept} uA in the drain sweep")

    row = {"name": condition.name, "process": condition.process, "vdd": condition.vdd, "temp": condition.temp}
    row.update(printed["mosfet"])
    row["stack_w_um"] = list(STACK_W_UM)
    row["stack_ua"] = [stack[f"stack_ua_{k}"] for k in range(len(STACK_W_UM))]
    row["stack_factor"] = stack["stack_compare_ua"] / stack["stack_half_ua"]
    row["stack_v"] = list(STACK_V)
    row["stack_ua_at_v"] = [stack[f"stack_ua_at_v_{k}"] for k in range(len(STACK_V))]
    row["charge_l_um"] = charge_length(sizes)
    row["charge_vsg_v"] = list(CHARGE_VSG_V)
    for name in ("charge_ua_per_um", "charge_gm_over_id", "charge_ua_per_um_drain_0v35"):
        row[name] = [charge[f"{name}_{k}"] for k in range(len(CHARGE_VSG_V))]
    row["fo4_ps"] = (fo4["fo4_rise_ps"] + fo4["fo4_fall_ps"]) / 2
    row.update(printed["leakage"])
    return row


# COMPARATOR AND DETECTOR
# tcam.comparator supplies its own decks and figures. It is optional here, so the
# device figures can be characterized before it exists; the table then says so.
def comparator_module():
    """tcam.comparator where it exists and has jobs and figures, else None."""
    if importlib.util.find_spec("tcam.comparator") is None:
        return None
    module = importlib.import_module("tcam.comparator")
    if not all(callable(getattr(module, name, None)) for name in ("jobs", "figures")):
        return None
    return module


def comparator_jobs(module, condition, sizes):
    if module is None:
        return []
    with _comparator_errors(module, condition):
        return list(module.jobs(condition, sizes))


def comparator_figures(module, condition, sizes, logs, mismatch):
    if module is None:
        return {}
    with _comparator_errors(module, condition):
        figures = dict(module.figures(condition, sizes, logs, mismatch))
    for key, value in figures.items():
        if not key.startswith(PERIPHERY_PREFIXES):
            raise DeviceTableError(f"tcam.comparator returned '{key}', which is not a comparator_, "
                                   f"detector_ or nsense_ figure")
        _check_periphery_value(key, value, f"comparator figures of {condition.name}")
    return figures


@contextmanager
def _comparator_errors(module, condition):
    failure = getattr(module, "ComparatorError", None)
    if not (isinstance(failure, type) and issubclass(failure, Exception)):
        yield
        return
    try:
        yield
    except failure as error:
        raise DeviceTableError(f"comparator figures of {condition.name}: {error}") from None


def _check_periphery_value(key, value, where):
    items = value if isinstance(value, list) else [value]
    if isinstance(value, list) and not value:
        raise DeviceTableError(f"{where}: {key} is an empty list")
    for item in items:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise DeviceTableError(f"{where}: {key} = {value!r} is not a finite number or list of numbers")


# CHARACTERIZATION
def characterize(conditions, sizes, mismatch, runs=RUNS, decks=DECKS, workers=simulate.MAX_WORKERS,
                 timeout=simulate.TIMEOUT, module=None):
    """Rows of the table, one per condition, from one batch of runs over every condition."""
    jobs = {}
    for condition in conditions:
        listed = device_jobs(condition, sizes, decks) + comparator_jobs(module, condition, sizes)
        names = [name for name, _ in listed]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise DeviceTableError(f"job names repeat at {condition.name}: {', '.join(doubled)}")
        for name, text in listed:
            jobs[condition.name, name] = (Path(runs) / condition.name / name, text)

    logs = simulate.run_batch(jobs, DeviceTableError, workers, timeout, label="device table")

    rows = []
    for condition in conditions:
        own = {name: text for (owner, name), text in logs.items() if owner == condition.name}
        row = condition_figures(condition, sizes, own, runs)
        extra = comparator_figures(module, condition, sizes,
                                   {name: own[name] for name in own if name not in PRINTED}, mismatch)
        clash = sorted(set(extra) & set(row))
        if clash:
            raise DeviceTableError(f"comparator figures repeat device figures: {', '.join(clash)}")
        row.update(extra)
        rows.append(row)
    return rows


# STORAGE LEAKAGE CHECK
# One 6T cell holds a zero with both bitlines at the supply and the wordline low, and its
# supply and bitlines must draw the sum of the table's storage currents. The cell also
# draws on its high-side access device, which the table leaves out. The storage_cell deck
# against the leakage deck put that at 0.1 % to 4.6 % of the sum over the six conditions
# of the specification, so a 10 % tolerance holds it and still refuses a sum off by a
# factor of 2 or a term of a fifth of the sum left out or counted twice.
STORAGE_CELL_CURRENTS = ("storage_cell_supply_na", "storage_cell_bitline_na", "storage_cell_bitline_b_na")
STORAGE_CELL_NODES = ("storage_cell_low_v", "storage_cell_high_v")
STORAGE_CELL_AGREEMENT = 0.1
STORAGE_CELL_HELD = 0.1   # a held node sits within this fraction of the supply from its rail


def storage_jobs(condition, sizes, decks=DECKS):
    fills = storage_sizes(sizes)
    return [(job, render_deck(Path(decks) / f"{job}.sp", condition, fills)) for job in ("leakage", "storage_cell")]


def storage_cell_figures(condition, leakage, log, where):
    """The held cell's currents against the table's storage currents; a disagreement raises."""
    currents = printed_values(log, STORAGE_CELL_CURRENTS, where)
    nodes = simulate.printed(log, STORAGE_CELL_NODES, DeviceTableError, where)
    low, high = nodes["storage_cell_low_v"], nodes["storage_cell_high_v"]
    if low > STORAGE_CELL_HELD * condition.vdd or high < (1 - STORAGE_CELL_HELD) * condition.vdd:
        raise DeviceTableError(f"{where}: the cell did not hold its zero, its nodes sit at {low:.4g} V and "
                               f"{high:.4g} V on a {condition.vdd:g} V supply")

    table_na = sum(leakage[name] for name in STORAGE_FIGURES)
    cell_na = sum(currents.values())
    compared = (("supply and bitlines", cell_na, table_na),
                ("bitline", currents["storage_cell_bitline_na"], leakage["storage_leak_access_na"]))
    for source, drawn, expected in compared:
        if abs(drawn - expected) > STORAGE_CELL_AGREEMENT * expected:
            raise DeviceTableError(f"{where}: the cell draws {drawn:.4g} nA from its {source}, the device "
                                   f"table's storage currents give {expected:.4g} nA")

    off_na = table_na - leakage["storage_leak_gate_na"]
    return {**currents, "storage_cell_na": cell_na, "storage_table_na": table_na,
            "storage_cell_over_table": cell_na / table_na, "storage_cell_over_off": cell_na / off_na}


def check_storage_leakage(condition, sizes, runs, decks=DECKS, workers=2, timeout=simulate.TIMEOUT):
    """The storage cell check at one condition, from a leakage run and a cell run."""
    jobs = {job: (Path(runs) / condition.name / job, text) for job, text in storage_jobs(condition, sizes, decks)}
    logs = simulate.run_batch(jobs, DeviceTableError, workers, timeout, label="storage leakage")
    where = {job: f"the {job} run of {condition.name} ({Path(runs) / condition.name / job})" for job in jobs}
    leakage = printed_values(logs["leakage"], STORAGE_FIGURES, where["leakage"])
    return {**leakage, **storage_cell_figures(condition, leakage, logs["storage_cell"], where["storage_cell"])}


# WRITING
def _toml_number(value):
    text = f"{rounded(value):.{DIGITS}g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_number(item) for item in value) + "]"
    return _toml_number(value)


def characterized_sizes(sizes):
    return {name: dict(sizes.periphery[name]) for name in CHARACTERIZED if name in sizes.periphery}


def table_text(rows, compare_w, mismatch, characterized):
    lines = ["# Generated by `tcam devices` (src/tcam/devices.py) from the kit models. Do not edit; "
             "run `make devices` instead.",
             f'kit = "{kit.KIT}"',
             f"compare_w_um = {_toml_number(compare_w)}",
             "",
             "[mismatch]"]
    lines += [f"{key} = {_toml_number(mismatch[key])}" for key, _, _ in MISMATCH]
    for name, values in characterized.items():
        lines += ["", f"[characterized.{name}]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in values.items()]
    for row in rows:
        lines += ["", "[[condition]]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in row.items()]
    return "\n".join(lines) + "\n"


def generate(limits_path, sizes_path, out, runs=RUNS, decks=DECKS, workers=simulate.MAX_WORKERS,
             timeout=simulate.TIMEOUT):
    """Characterize every condition and write the table; return its path and any notes.

    The table is written beside its final name, read back through load_table and only
    then moved into place, so a failure never leaves a partial or unreadable table.
    """
    conditions = spec.load_limits(limits_path).conditions()
    sizes = spec.load_sizes(sizes_path)
    mismatch = read_mismatch()
    module = comparator_module()
    notes = [] if module is not None else [
        "tcam.comparator with jobs() and figures() was not found, so the table has no comparator_ "
        "or detector_ figures"]

    rows = characterize(conditions, sizes, mismatch, runs, decks, workers, timeout, module)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    draft = out.with_name(out.name + ".draft")
    draft.write_text(table_text(rows, sizes.compare.search_w, mismatch, characterized_sizes(sizes)))
    try:
        table = load_table(draft)
        table.for_conditions(conditions)
    except DeviceTableError:
        draft.unlink()
        raise
    draft.replace(out)
    return out, notes


# LOADING
@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    figures: dict   # key to a number or a tuple of numbers

    def __getitem__(self, key):
        try:
            return self.figures[key]
        except KeyError:
            raise MissingFigure(f"the device table has no '{key}' at {self.name}") from None

    def __contains__(self, key):
        return key in self.figures

    def keys(self):
        return self.figures.keys()


@dataclass(frozen=True)
class DeviceTable:
    kit: str
    compare_w_um: float
    mismatch: dict
    characterized: dict   # sizes table name to the sizes its figures were taken at
    conditions: tuple

    def condition(self, name):
        for condition in self.conditions:
            if condition.name == name:
                return condition
        raise DeviceTableError(f"the device table has no condition '{name}'")

    def for_conditions(self, corners):
        """The rows of the given specification conditions, which must match the table's."""
        rows = []
        for corner in corners:
            row = self.condition(corner.name)
            if (row.process, row.vdd, row.temp) != (corner.process, corner.vdd, corner.temp):
                raise DeviceTableError(f"the device table's {corner.name} is {row.process} at {row.vdd} V and "
                                       f"{row.temp} C, the specification's is {corner.process} at "
                                       f"{corner.vdd} V and {corner.temp} C")
            rows.append(row)
        return tuple(rows)


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceTableError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value):
        raise DeviceTableError(f"{where} = {value} is not finite")
    if positive and value <= 0:
        raise DeviceTableError(f"{where} = {value} is not positive")
    return float(value)


def _condition(row, path, index):
    where = f"{path}: condition {index + 1}"
    if not isinstance(row, dict):
        raise DeviceTableError(f"{where} is not a table")
    for key in CONDITION_KEYS:
        if key not in row:
            raise DeviceTableError(f"{where} has no '{key}'")
    name, process = row["name"], row["process"]
    if not isinstance(name, str) or not isinstance(process, str):
        raise DeviceTableError(f"{where}: name and process must be strings")
    where = f"{path}: condition '{name}'"
    try:
        kit.corner_section(process)
    except kit.KitError as error:
        raise DeviceTableError(f"{where}: {error}") from None
    vdd = _number(row["vdd"], f"{where} vdd")
    temp = _number(row["temp"], f"{where} temp", positive=False)

    figures = {}
    for key in SCALARS:
        if key not in row:
            raise DeviceTableError(f"{where} has no '{key}'")
        figures[key] = _number(row[key], f"{where} {key}")
    for key, length in LISTS.items():
        if key not in row:
            raise DeviceTableError(f"{where} has no '{key}'")
        values = row[key]
        if not isinstance(values, list):
            raise DeviceTableError(f"{where} {key} = {values!r} is not a list")
        if len(values) != length:
            raise DeviceTableError(f"{where} {key} has {len(values)} values, expected {length}")
        figures[key] = tuple(_number(value, f"{where} {key}[{k}]") for k, value in enumerate(values))
    for key, grid in GRIDS.items():
        if any(abs(value - expected) > 1e-9 for value, expected in zip(figures[key], grid)):
            raise DeviceTableError(f"{where} {key} = {list(figures[key])}, the generator's grid is {list(grid)}")

    known = set(CONDITION_KEYS) | set(SCALARS) | set(LISTS)
    for key in row:
        if key in known:
            continue
        if not key.startswith(PERIPHERY_PREFIXES):
            raise DeviceTableError(f"{where} has an unknown key '{key}'")
        _check_periphery_value(key, row[key], where)
        figures[key] = tuple(float(item) for item in row[key]) if isinstance(row[key], list) else float(row[key])
    return Condition(name, process, vdd, temp, figures)


def load_table(path="design/device_table.toml"):
    """The device table, checked key by key; the one way to read it."""
    path = Path(path)
    if not path.is_file():
        raise DeviceTableError(f"device table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeviceTableError(f"{path}: not valid TOML ({error})") from None

    if "kit" not in data:
        raise DeviceTableError(f"{path}: no 'kit' given")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise DeviceTableError(f"{path}: {error}") from None
    if "compare_w_um" not in data:
        raise DeviceTableError(f"{path}: no 'compare_w_um' given")
    compare_w = _number(data["compare_w_um"], f"{path}: compare_w_um")

    table = data.get("mismatch")
    if not isinstance(table, dict):
        raise DeviceTableError(f"{path}: no [mismatch] table")
    mismatch = {}
    for key, _, _ in MISMATCH:
        if key not in table:
            raise DeviceTableError(f"{path}: [mismatch] has no '{key}'")
        mismatch[key] = _number(table[key], f"{path}: [mismatch] {key}")
    unknown = sorted(set(table) - set(mismatch))
    if unknown:
        raise DeviceTableError(f"{path}: [mismatch] has unknown keys {', '.join(unknown)}")

    characterized = _characterized(data.get("characterized", {}), path)

    rows = data.get("condition")
    if not isinstance(rows, list) or not rows:
        raise DeviceTableError(f"{path}: no [[condition]] rows")
    conditions = tuple(_condition(row, path, index) for index, row in enumerate(rows))
    names = [condition.name for condition in conditions]
    if len(set(names)) != len(names):
        raise DeviceTableError(f"{path}: condition names repeat ({', '.join(names)})")
    for condition in conditions:
        for prefix, name in (("comparator_", "comparator"), ("detector_", "detector")):
            if name not in characterized and any(key.startswith(prefix) for key in condition.keys()):
                raise DeviceTableError(f"{path}: {condition.name} has {prefix} figures but the table has no "
                                       f"[characterized.{name}] sizes")
    unknown = sorted(set(data) - {"kit", "compare_w_um", "mismatch", "characterized", "condition"})
    if unknown:
        raise DeviceTableError(f"{path}: unknown keys {', '.join(unknown)}")
    return DeviceTable(data["kit"], compare_w, mismatch, characterized, conditions)


def _characterized(data, path):
    if not isinstance(data, dict):
        raise DeviceTableError(f"{path}: characterized is not a table")
    found = {}
    for name, values in data.items():
        if name not in CHARACTERIZED or not isinstance(values, dict):
            raise DeviceTableError(f"{path}: [characterized.{name}] is not one of the sizes tables "
                                   f"{', '.join(CHARACTERIZED)}")
        found[name] = {key: _number(value, f"{path}: [characterized.{name}] {key}")
                       for key, value in values.items()}
    return found
