"""Benches of the periphery circuits: decks from benches/periphery, one run folder each."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tcam import equations, kit, simulate, spec
from tcam.build import cell_spice
from tcam import netlist

BENCH_FOLDER = Path(__file__).resolve().parents[3] / "benches" / "periphery"
RUNS = Path("build/periphery")
NETLIST_NAME = "periphery.spice"
CELLS_NAME = "cells.spice"
OFF_SHARE = 0.10   # a figure further than this from its prediction is flagged

MODEL_LINE = re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$", re.IGNORECASE | re.MULTILINE)
FIELD = re.compile(r"\{([a-z][a-z0-9_]*(?:\.[a-z0-9_]+)*)\}")


class BenchError(Exception):
    pass


def sample_sigma(values):
    """(mean, sample standard deviation) of mismatch samples."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} samples give no sigma; it needs two or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


@dataclass(frozen=True)
class Bench:
    """One deck and what to make of its runs.

    `fields(condition, sizes, lines)` gives the deck's own {name} fields, `figures(condition,
    runs, sizes)` turns the printed values of every run at one condition (one per seed, or one
    nominal run) into figures, and `predicted(condition, prediction, sizes)` gives the
    equations' value of each figure that they predict.
    """
    name: str
    deck: str
    prints: tuple
    conditions: tuple                 # the full set, `make periphery`
    quick: tuple = ("tt",)            # the conditions that `make test` runs
    seeds: tuple = ()                 # mismatch seeds, one run each; none for a nominal run
    quick_seeds: tuple = ()           # the seeds that `make test` runs, where the bench has seeds
    fields: object = None
    figures: object = None
    predicted: object = None
    units: dict = field(default_factory=dict)


# DECKS
def _number_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"field value {value!r} is not a finite number")
    return f"{value:.6g}"


def line_fields(lines):
    return {f"line.{name}": value for name, value in lines.items()}


def size_fields(sizes):
    found = {}
    for table, values in sizes.periphery.items():
        for key, value in values.items():
            if not isinstance(value, str):
                found[f"size.{table}.{key}"] = value
    for key in ("search_w", "search_l", "data_w", "data_l"):
        found[f"size.compare.{key}"] = getattr(sizes.compare, key)
    return found


def render(bench, condition, sizes, lines, seed=None):
    """The deck of one run: model section, supply, temperature, loads and sizes filled in."""
    deck = BENCH_FOLDER / bench.deck
    if not deck.is_file():
        raise BenchError(f"bench deck {deck} does not exist")
    text = deck.read_text()
    section = kit.corner_section(condition.process) + ("_mismatch" if seed is not None else "")
    text, count = MODEL_LINE.subn(f".lib cornerMOSlv.lib {section}", text)
    if count != 1:
        raise BenchError(f"{deck} must hold exactly one '.lib cornerMOSlv.lib mos_tt' line, found {count}")
    includes = re.findall(rf"^\.include\s+{re.escape(NETLIST_NAME)}\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(includes) != 1:
        raise BenchError(f"{deck} must include {NETLIST_NAME} exactly once, found {len(includes)}")
    for name in ("vdd", "temp"):
        if f"{{{name}}}" not in text:
            raise BenchError(f"{deck} never uses {{{name}}}")
    if seed is not None and "{seed}" not in text:
        raise BenchError(f"{deck} runs mismatch samples but never uses {{seed}}")

    values = {"vdd": condition.vdd, "temp": condition.temp, **line_fields(lines), **size_fields(sizes)}
    if seed is not None:
        values["seed"] = seed
    if bench.fields is not None:
        values.update(bench.fields(condition, sizes, lines))

    # Any other {name} is a SPICE parameter expression and is left to ngspice.
    def fill(match):
        name = match.group(1)
        if name not in values:
            if name.startswith(("line.", "size.")):
                raise BenchError(f"{deck} uses {{{name}}}, which the sizes and the line table do not set")
            return match.group(0)
        return _number_text(values[name]) if name != "seed" else str(int(values[name]))

    return FIELD.sub(fill, text)


def control_section(deck):
    """The .control block of a bench, for decks with known answers that reuse its measurements."""
    deck = Path(deck)
    text = deck.read_text()
    found = re.findall(r"^\.control\s*$.*?^\.endc\s*$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{deck} must hold exactly one .control block, found {len(found)}")
    return found[0] + "\n"


# NETLISTS OF A RUN FOLDER
def netlist_texts(sizes):
    """The periphery netlist and the array cells that the benches load their circuits with."""
    from tcam import periphery
    cells = netlist.netlist_file("array cells for the periphery benches, written by tcam.periphery",
                                 [cell_spice(sizes), cell_spice(sizes, dummy=True)])
    return {NETLIST_NAME: periphery.netlist_text(sizes), CELLS_NAME: cells}


# RUNS
@dataclass(frozen=True)
class Run:
    bench: str
    condition: str
    seed: object     # None for a nominal run


def plan(benches, conditions, sizes, lines_table, runs=RUNS, quick=False):
    """(run, folder, deck text) of every run."""
    by_name = {condition.name: condition for condition in conditions}
    found = []
    for bench in benches:
        for name in (bench.quick if quick else bench.conditions):
            if name not in by_name:
                raise BenchError(f"bench {bench.name} asks for condition '{name}', which the specification lacks")
            condition = by_name[name]
            lines = lines_table.at(condition.corner, sizes.compare.search_w)
            seeds = bench.seeds
            if quick and bench.seeds:
                seeds = bench.quick_seeds
                if not seeds or not set(seeds) <= set(bench.seeds):
                    raise BenchError(f"bench {bench.name} has mismatch seeds but no quick seeds among them")
            for seed in (seeds or (None,)):
                run = Run(bench.name, name, seed)
                label = name if seed is None else f"{name}_seed{seed:03d}"
                found.append((run, Path(runs) / bench.name / label, render(bench, condition, sizes, lines, seed)))
    return found


def run(benches, conditions, sizes, lines_table, runs=RUNS, quick=False, workers=simulate.MAX_WORKERS):
    """Printed values of every run, grouped as {bench: {condition: [values per run]}}."""
    planned = plan(benches, conditions, sizes, lines_table, runs, quick)
    texts = netlist_texts(sizes)
    jobs = {}
    for item, folder, text in planned:
        kit.prepare_run_folder(folder)
        for name, netlist_text in texts.items():
            (folder / name).write_text(netlist_text)
        jobs[item] = (folder, text)
    outputs = simulate.run_batch(jobs, BenchError, workers=workers, label="periphery benches")

    by_name = {bench.name: bench for bench in benches}
    grouped = {}
    for item, _, _ in planned:
        where = f"the {item.bench} bench at {item.condition}" + ("" if item.seed is None else f", seed {item.seed}")
        values = simulate.printed(outputs[item], by_name[item.bench].prints, BenchError, where)
        grouped.setdefault(item.bench, {}).setdefault(item.condition, []).append(values)
    return grouped


def figures(benches, conditions, sizes, grouped):
    """{bench: {condition: {figure: value}}} from the printed values."""
    by_name = {condition.name: condition for condition in conditions}
    found = {}
    for bench in benches:
        for name, runs in grouped.get(bench.name, {}).items():
            if bench.figures is None:
                values = dict(runs[0]) if len(runs) == 1 else None
                if values is None:
                    raise BenchError(f"bench {bench.name} has {len(runs)} runs at {name} and no figures function")
            else:
                values = bench.figures(by_name[name], runs, sizes)
            found.setdefault(bench.name, {})[name] = values
    return found


# PREDICTION
def load_prediction(path="design/prediction.toml"):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"prediction {path} does not exist; run `make size`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: not valid TOML ({error})") from None
    if "condition" not in data or "design" not in data:
        raise BenchError(f"{path} has no [design] or [condition.*] tables")
    return data


def predicted_at(prediction, condition_name):
    try:
        return prediction["condition"][condition_name]
    except KeyError:
        raise BenchError(f"the prediction has no condition '{condition_name}'") from None


# TABLE
@dataclass(frozen=True)
class Row:
    bench: str
    condition: str
    figure: str
    value: float
    predicted: object   # float, or None where the equations give no value
    unit: str

    @property
    def off(self):
        if self.predicted is None or self.predicted == 0:
            return None
        return (self.value - self.predicted) / abs(self.predicted)


def rows(benches, found, prediction, sizes):
    table = []
    for bench in benches:
        for name, values in found.get(bench.name, {}).items():
            expected = bench.predicted(name, predicted_at(prediction, name), sizes) if bench.predicted else {}
            unknown = set(expected) - set(values)
            if unknown:
                raise BenchError(f"bench {bench.name} predicts {sorted(unknown)}, which it does not measure")
            for figure, value in values.items():
                table.append(Row(bench.name, name, figure, value, expected.get(figure), bench.units.get(figure, "")))
    return table


def _value_text(value):
    return "" if value is None else f"{value:.4g}"


def table_lines(table):
    lines = ["| bench | condition | figure | unit | bench value | predicted | off |",
             "|---|---|---|---|---|---|---|"]
    for row in table:
        off = row.off
        mark = "" if off is None else f"{100 * off:+.1f}%" + (" (over 10%)" if abs(off) > OFF_SHARE else "")
        lines.append(f"| {row.bench} | {row.condition} | {row.figure} | {row.unit} | {_value_text(row.value)} | "
                     f"{_value_text(row.predicted) or 'none'} | {mark} |")
    return lines
