"""Trial sizings of the match-line comparator: offset under mismatch against energy, delay and kickback."""

import dataclasses
import math
import tomllib
from pathlib import Path

from tcam import comparator, devices, kit, simulate
from tcam.benches import bench
from tcam.benches.bench import Bench, BenchError
from tcam.benches.comparator import BENCHES as COMPARATOR_BENCHES
from tcam.comparator import DECIDED, check_decisions, larger_magnitude
from tcam.periphery.comparator import KEYS

RUNS = Path("build/comparator_sizing")
CONDITIONS = ("tt", "ss_hot", "ff_cold", "ff_hot")
OFFSET_CONDITIONS = ("tt", "ff_hot")
STEP_MV = 100.0   # the line's distance from V_ref in the energy, delay and kickback runs


# SIZINGS
def _scaled(sizes, factor):
    return {key: round(value * factor, 3) if key.endswith("_w") else value for key, value in sizes.items()}


TODAY = {"input_w": 0.80, "input_l": 0.20, "tail_w": 0.60, "latch_n_w": 0.25, "latch_p_w": 0.30, "reset_w": 0.15,
         "hold_n_w": 0.15, "hold_p_w": 0.20, "latch_buffer_n_w": 0.15, "latch_buffer_p_w": 0.30, "l": 0.13}

# The input pair grows in area with the latch kept at today's size. The tail grows less
# than the pair, so the pair moves towards weak inversion and a decision integrates longer.
SIZINGS = {
    "today": TODAY,
    "input_1p6": {**TODAY, "input_w": 1.60, "input_l": 0.20, "tail_w": 0.80},
    "input_2p4_long": {**TODAY, "input_w": 2.40, "input_l": 0.30, "tail_w": 1.00},
    "input_3p2_long": {**TODAY, "input_w": 3.20, "input_l": 0.40, "tail_w": 1.20},
    "scaled_1p5": _scaled(TODAY, 1.5),
    "scaled_2": _scaled(TODAY, 2.0),
}


def with_comparator(sizes, values):
    """The sizes with their [comparator] table replaced by one trial sizing."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"a comparator sizing lacks {', '.join(missing)}")
    tables = {name: dict(table) for name, table in sizes.periphery.items()}
    tables["comparator"] = {key: float(values[key]) for key in KEYS}
    return dataclasses.replace(sizes, periphery=tables)


# BENCHES
PRINTS = tuple(DECIDED) + (
    "comparator_input_gm_over_id", "comparator_latch_n_gm_ratio", "comparator_latch_p_gm_ratio",
    "comparator_delay_match_ps", "comparator_delay_mismatch_ps",
    "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
    "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj",
    "comparator_kick_ref_match_fc", "comparator_kick_ref_mismatch_fc",
    "comparator_kick_ml_match_fc", "comparator_kick_ml_mismatch_fc",
    "comparator_strobe_cap_ff", "comparator_input_cap_ff")
POSITIVE = tuple(name for name in PRINTS if name.endswith(("_ps", "_fj", "_ff", "_gm_over_id", "_gm_ratio")))

SIZING_BENCH = Bench("comparator_sizing", "comparator_sizing.sp", PRINTS, CONDITIONS,
                     fields=lambda condition, sizes, lines: {"step_mv": STEP_MV})
OFFSET_BENCH = next(item for item in COMPARATOR_BENCHES if item.name == "comparator_offset")


def offset_bench(seeds):
    return dataclasses.replace(OFFSET_BENCH, conditions=OFFSET_CONDITIONS, quick=OFFSET_CONDITIONS,
                               seeds=tuple(seeds), quick_seeds=tuple(seeds))


def sizing_values(text, vdd, where):
    """The printed values of one sizing run, refused where a print is missing or garbled or a decision wrong."""
    values = simulate.printed(text, PRINTS, BenchError, where)
    check_decisions(values, vdd, where, BenchError)
    for name in POSITIVE:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} in {where} is not positive")
    return values


def worst_offset(offsets):
    """The sample offset of largest magnitude, with its sign."""
    if not offsets:
        raise BenchError("no offset samples to take the worst of")
    worst = offsets[0]
    for value in offsets[1:]:
        worst = larger_magnitude(worst, value)
    return worst


def pelgrom_mv(mismatch, sizes, values):
    """The hand Pelgrom sum of the input pair and both latch pairs at the run's bias points."""
    return comparator.offset_sigma_mv(
        mismatch, ("pmos", sizes["input_w"], sizes["input_l"]), 1 / values["comparator_input_gm_over_id"],
        [("nmos", sizes["latch_n_w"], sizes["l"], values["comparator_latch_n_gm_ratio"]),
         ("pmos", sizes["latch_p_w"], sizes["l"], values["comparator_latch_p_gm_ratio"])])


# The measured sigma over the Pelgrom sum, which leaves out the hold latch and the reset devices.
# The band holds the committed bench's 1.22 and is narrow enough to refuse a sum off by a factor of 2.
PELGROM_RATIO = (0.8, 1.6)


def check_pelgrom(measured_mv, pelgrom, where):
    """The ratio of a measured offset sigma to its Pelgrom sum, refused outside PELGROM_RATIO."""
    if not (measured_mv > 0 and pelgrom > 0):
        raise BenchError(f"{where}: offset {measured_mv} mV and Pelgrom sum {pelgrom} mV must both be positive")
    ratio = measured_mv / pelgrom
    low, high = PELGROM_RATIO
    if not low <= ratio <= high:
        raise BenchError(f"{where}: measured offset {measured_mv:.3g} mV is {ratio:.3f} times the Pelgrom sum "
                         f"{pelgrom:.3g} mV, outside {low:g} to {high:g}")
    return ratio


def condition_figures(values, mismatch, sizes):
    return {
        "energy_fj": (values["comparator_energy_match_hold_fj"] + values["comparator_energy_mismatch_hold_fj"]) / 2,
        "energy_toggle_fj": (values["comparator_energy_match_toggle_fj"]
                             + values["comparator_energy_mismatch_toggle_fj"]) / 2,
        "delay_ps": max(values["comparator_delay_match_ps"], values["comparator_delay_mismatch_ps"]),
        "input_cap_ff": values["comparator_input_cap_ff"],
        "strobe_cap_ff": values["comparator_strobe_cap_ff"],
        "kickback_fc": larger_magnitude(values["comparator_kick_ref_match_fc"],
                                        values["comparator_kick_ref_mismatch_fc"]),
        "kickback_ml_fc": larger_magnitude(values["comparator_kick_ml_match_fc"],
                                           values["comparator_kick_ml_mismatch_fc"]),
        "pelgrom_mv": pelgrom_mv(mismatch, sizes, values),
    }


def offset_figures(runs, where):
    """Sigma, worst sample and fault count over the mismatch samples of one sizing and condition.

    A sample with faults in its search (see the comparator_offset bench) keeps its offset in
    the sigma and is counted, so that a sizing whose decisions depend on the one before is
    shown rather than dropped.
    """
    if len(runs) < 2:
        raise BenchError(f"{where} has {len(runs)} mismatch samples; a sigma needs two or more")
    for index, values in enumerate(runs):
        if values["comparator_offset_step_mv"] <= 0:
            raise BenchError(f"{where}, sample {index + 1}: fine step {values['comparator_offset_step_mv']} mV")
        if values["comparator_offset_faults"] < 0 or values["comparator_offset_undecided"] < 0:
            raise BenchError(f"{where}, sample {index + 1}: a negative count of faults or undecided reads")
    offsets = [values["comparator_offset_mv"] for values in runs]
    mean, sigma = bench.sample_sigma(offsets)
    return {"offset_mv": sigma,
            "offset_mean_mv": mean,
            "offset_worst_mv": worst_offset(offsets),
            "offset_samples": len(offsets),
            "offset_faulted_samples": sum(1 for values in runs if values["comparator_offset_faults"] != 0)}


# RUNS
def run(sizings, conditions, sizes, lines_table, mismatch, runs=RUNS, seeds=None,
        workers=simulate.MAX_WORKERS, offset_conditions=OFFSET_CONDITIONS):
    """{sizing: {condition: figures}} of every sizing, its offset runs included, in one batch.

    seeds=None takes the committed offset bench's seeds, and an empty tuple runs no offset.
    """
    seeds = OFFSET_BENCH.seeds if seeds is None else tuple(seeds)
    by_name = {condition.name: condition for condition in conditions}
    wanted = [name for name in CONDITIONS if name in {condition.name for condition in conditions}]
    sizing_bench = dataclasses.replace(SIZING_BENCH, conditions=tuple(wanted))
    offset = dataclasses.replace(offset_bench(seeds), conditions=tuple(offset_conditions))

    jobs, planned = {}, []
    for name, values in sizings.items():
        trial = with_comparator(sizes, values)
        texts = bench.netlist_texts(trial)
        benches = (sizing_bench, offset) if seeds else (sizing_bench,)
        for item, folder, text in bench.plan(benches, conditions, trial, lines_table, Path(runs) / name):
            kit.prepare_run_folder(folder)
            for file_name, netlist_text in texts.items():
                (folder / file_name).write_text(netlist_text)
            jobs[(name, item)] = (folder, text)
            planned.append((name, item))
    outputs = simulate.run_batch(jobs, BenchError, workers=workers, label="comparator sizings")

    grouped = {}
    for name, item in planned:
        where = f"the {item.bench} run of sizing {name} at {item.condition}" + (
            "" if item.seed is None else f", seed {item.seed}")
        condition = by_name[item.condition]
        if item.bench == sizing_bench.name:
            values = sizing_values(outputs[(name, item)], condition.vdd, where)
        else:
            values = simulate.printed(outputs[(name, item)], offset.prints, BenchError, where)
        grouped.setdefault(name, {}).setdefault(item.condition, {}).setdefault(item.bench, []).append(values)

    found = {}
    for name, by_condition in grouped.items():
        for condition_name, by_bench in by_condition.items():
            figures = condition_figures(by_bench[sizing_bench.name][0], mismatch, sizings[name])
            if offset.name in by_bench:
                figures.update(offset_figures(by_bench[offset.name],
                                              f"the offset runs of sizing {name} at {condition_name}"))
            found.setdefault(name, {})[condition_name] = figures
    return found


# TABLE FILE
FIGURES = ("energy_fj", "energy_toggle_fj", "delay_ps", "input_cap_ff", "strobe_cap_ff", "kickback_fc",
           "kickback_ml_fc", "pelgrom_mv")
OFFSET_FIGURES = ("offset_mv", "offset_mean_mv", "offset_worst_mv", "offset_samples", "offset_faulted_samples")
COUNTS = ("offset_samples", "offset_faulted_samples")
SIGNED = ("kickback_fc", "kickback_ml_fc", "offset_mean_mv", "offset_worst_mv")


def table_text(sizings, found, header):
    lines = [f"# {line}" if line else "#" for line in header] + [""]
    for name, values in sizings.items():
        lines.append(f"[sizing.{name}]")
        lines += [f"{key} = {values[key]:.3f}" for key in KEYS]
        lines.append("")
        for condition in CONDITIONS:
            figures = found[name][condition]
            lines.append(f"[sizing.{name}.{condition}]")
            names = (OFFSET_FIGURES if condition in OFFSET_CONDITIONS else ()) + FIGURES
            lines += [f"{key} = {int(figures[key])}" if key in COUNTS else f"{key} = {figures[key]:.4g}"
                      for key in names]
            lines.append("")
    return "\n".join(lines)


class SizingTableError(Exception):
    pass


def _number(table, key, where, signed=False):
    if key not in table:
        raise SizingTableError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingTableError(f"{where}: {key} = {value!r} is not a finite number")
    if not signed and value <= 0:
        raise SizingTableError(f"{where}: {key} = {value!r} is not positive")
    return float(value)


def _count(table, key, where, least):
    if key not in table:
        raise SizingTableError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingTableError(f"{where}: {key} = {value!r} is not a whole number of {least} or more")
    return value


def load_table(path):
    """{sizing: {"sizes": {...}, condition: {figure: value}}}, refused where any key or condition is missing."""
    path = Path(path)
    if not path.is_file():
        raise SizingTableError(f"comparator sizing table {path} does not exist; run `tcam comparators`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingTableError(f"{path}: not valid TOML ({error})") from None
    sizings = data.get("sizing")
    if not isinstance(sizings, dict) or not sizings:
        raise SizingTableError(f"{path} has no [sizing.*] tables")

    found = {}
    for name, table in sizings.items():
        where = f"{path} [sizing.{name}]"
        if not isinstance(table, dict):
            raise SizingTableError(f"{where} is not a table")
        entry = {"sizes": {key: _number(table, key, where) for key in KEYS}}
        for condition in CONDITIONS:
            figures = table.get(condition)
            if not isinstance(figures, dict):
                raise SizingTableError(f"{where} has no condition {condition}")
            inner = f"{path} [sizing.{name}.{condition}]"
            names = (OFFSET_FIGURES if condition in OFFSET_CONDITIONS else ()) + FIGURES
            entry[condition] = {key: _count(figures, key, inner, 2 if key == "offset_samples" else 0)
                                if key in COUNTS else _number(figures, key, inner, key in SIGNED) for key in names}
        found[name] = entry
    return found


# COMMAND
def generate(limits, sizes, lines_table, device_table, out, runs=RUNS, workers=simulate.MAX_WORKERS,
             sizes_path="design/sizes.toml", sizings=None, seeds=None):
    sizings = SIZINGS if sizings is None else sizings
    seeds = OFFSET_BENCH.seeds if seeds is None else tuple(seeds)
    mismatch = devices.load_table(device_table).mismatch
    conditions = tuple(condition for condition in limits.conditions() if condition.name in CONDITIONS)
    missing = sorted(set(CONDITIONS) - {condition.name for condition in conditions})
    if missing:
        raise BenchError(f"the specification has no condition {', '.join(missing)}")
    found = run(sizings, conditions, sizes, lines_table, mismatch, runs, seeds, workers)
    header = [
        "Comparator sizings against offset and energy, written by `tcam comparators`",
        "(src/tcam/benches/comparator_sizing.py); do not edit.",
        f"Each sizing replaces the [comparator] table of {sizes_path}; the other circuits are as there.",
        f"offset_mv is the sigma over {len(seeds)} fixed-seed mismatch samples of the",
        "comparator_offset bench (tt and ff_hot only), offset_worst_mv its largest sample.",
        f"Energy, delay, capacitances and kickback are nominal, the line {STEP_MV:g} mV from V_ref:",
        "energy_fj a decision like the one before, energy_toggle_fj one that changes MATCH,",
        "delay_ps strobe to MATCH, the slower decision; kickback charges are the larger of a match",
        "and a mismatch, into V_ref and into the match line.",
        f"pelgrom_mv is the Pelgrom sum of the kit's coefficients ([mismatch] of {device_table})",
        "for the input pair and both latch pairs at the run's bias points, without any scale."]
    out = Path(out)
    out.write_text(table_text(sizings, found, header))
    load_table(out)
    return out, found
