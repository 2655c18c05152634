"""First-cut sizing: the design with the largest least slack over the rows and corners."""

import math
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from scipy.optimize import differential_evolution
from tqdm import tqdm

from tcam import equations, montecarlo, spec
from tcam.equations import Design, EquationsError

SEED = 1
GENERATIONS = 80
POPULATION = 12
INFEASIBLE = 10.0   # objective of a design the equations cannot evaluate

# Variable, bounds and step of the written value
VARIABLES = (
    ("compare_w", 0.40, 0.60, 0.01),
    ("vref", 0.12, 0.40, 0.005),
    ("k", 0.30, 0.90, 0.01),
    ("lead_columns", 0, 16, 1),
    ("detector_fraction", 0.30, 0.95, 0.01),
    ("comparator_scale", 1, 2, 1),       # the two characterized sizes
    ("charge_w", 0.50, 4.00, 0.05),
    ("driver_p_w", 0.60, 3.00, 0.05),
)

# Figures of the specification that the equations predict
PREDICTED = {
    "search.delay_ns": "delay_ns",
    "search.energy_fj_per_bit": "energy_fj_per_bit",
    "search.margin_mv": "margin_mv",
    "search.errors": "errors",
    "mc.errors": "mc_errors",
}
OWN_PREDICTED = {
    "line_caps.sl_rise_ff": "sl_rise_ff",
    "line_caps.ml_match_ff": "ml_match_ff",
    "line_caps.dummy_pct": "dummy_pct",
}


class SizingError(Exception):
    pass


# ROWS
@dataclass(frozen=True)
class Check:
    row: str
    key: str
    least: float | None
    most: float | None
    corners: tuple
    vdd: float | None
    stretch: bool


def checks(limits, config_path=None):
    """The rows the equations predict, and the names of those they do not."""
    found, skipped = [], []
    for row in limits.rows:
        if row.figure in PREDICTED:
            found.append(Check(row.name, PREDICTED[row.figure], row.least, row.most, row.corners, row.vdd,
                               row.stretch))
        else:
            skipped.append(row.name)
    if config_path is not None:
        for row in own_rows(config_path, limits):
            found.append(row)
    return found, skipped


def own_rows(path, limits):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sign-off configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    names = tuple(corner.name for corner in limits.corners)
    rows = []
    for row in data.get("spec", ()):
        if row.get("figure") in OWN_PREDICTED:
            least, most = row.get("min"), row.get("max")
            rows.append(Check(row["name"], OWN_PREDICTED[row["figure"]],
                              None if least is None else float(least), None if most is None else float(most),
                              names, None, False))
    return rows


def slack(check, value):
    """Normalised slack of a value against its row: positive when met."""
    if not math.isfinite(value):
        raise SizingError(f"{check.row}: predicted value {value} is not finite")
    slacks = []
    if check.most is not None:
        scale = abs(check.most) if check.most else 1.0
        slacks.append((check.most - value) / scale)
    if check.least is not None:
        scale = abs(check.least) if check.least else 1.0
        slacks.append((value - check.least) / scale)
    return min(slacks)


def least(slacks):
    """The (row, condition, slack) with the least slack."""
    if not slacks:
        raise SizingError("no slacks to compare")
    return min(slacks, key=lambda item: item[2])


# MODEL OVER CONDITIONS
@dataclass
class Inputs:
    limits: spec.Limits
    table: object           # devices.DeviceTable
    lines: equations.Lines
    parts: equations.Parts
    rows: list


def evaluate(design, inputs, with_mismatch=True, corners_only=False):
    """Figures at every condition of the specification (or at its corners only), all at one cycle time."""
    conditions = inputs.limits.corners if corners_only else inputs.limits.conditions()
    mismatch = inputs.table.mismatch if with_mismatch else None

    def run(cycle):
        results = {}
        for condition in conditions:
            device = inputs.table.condition(condition.name)
            lines = inputs.lines.at(condition.corner, design.compare_w)
            results[condition.name] = equations.predict(design, condition, device, lines, inputs.parts,
                                                         cycle, mismatch)
        return results

    first = run(None)
    cycle = equations.cycle_for([first[condition.name] for condition in inputs.limits.corners])
    return run(cycle)


def value_of(check, figures, lines_at_width, required):
    if check.key in OWN_PREDICTED.values():
        return lines_at_width[check.key]
    if check.key == "errors":
        return 0.0 if min(figures.lead_mv, figures.mismatch_side_mv) > 0 else float(equations.WORDS)
    if check.key == "mc_errors":
        return montecarlo.least_sigmas(figures)
    return getattr(figures, check.key)


def row_slacks(design, inputs, results, required, own=True):
    """(row, condition, slack, value) for every binding row at each of its conditions."""
    found = []
    for check in inputs.rows:
        if check.stretch or (not own and check.key in OWN_PREDICTED.values()):
            continue
        for name in check.corners:
            figures = results[name]
            lines = inputs.lines.at(name, design.compare_w)
            value = value_of(check, figures, lines, required)
            if check.key == "mc_errors":
                found.append((check.row, name, (value - required) / required, value))
            else:
                found.append((check.row, name, slack(check, value), value))
    return found


def score(design, inputs, required):
    """Least slack of the specification's rows; our own rows of the drawn lines, which only the
    compare width moves, must hold but do not steer the choice."""
    try:
        results = evaluate(design, inputs)
        slacks = row_slacks(design, inputs, results, required, own=False)
        own = [item for item in row_slacks(design, inputs, results, required) if item not in slacks]
    except (EquationsError, montecarlo.MonteCarloError, ValueError, ZeroDivisionError, OverflowError):
        return None
    found = least(slacks)[2]
    if own and least(own)[2] < 0:
        return min(found, least(own)[2]) - 1.0
    return found


# SEARCH
def to_design(vector, base):
    values = dict(zip((name for name, *_ in VARIABLES), vector))
    values["lead_columns"] = int(round(values["lead_columns"]))
    values["comparator_scale"] = float(round(values["comparator_scale"]))
    return replace(base, **values)


def snapped(design):
    values = {}
    for name, low, high, step in VARIABLES:
        value = getattr(design, name)
        value = min(max(round(value / step) * step, low), high)
        values[name] = int(round(value)) if name == "lead_columns" else round(float(value), 4)
    return replace(design, **values)


def optimise(inputs, base, required, generations=GENERATIONS, label="sizing"):
    if generations == 0:
        design = snapped(base)
        return design, score(design, inputs, required)
    bounds = [(low, high) for _, low, high, _ in VARIABLES]
    integrality = [name in ("lead_columns", "comparator_scale") for name, *_ in VARIABLES]

    def objective(vector):
        found = score(to_design(vector, base), inputs, required)
        return INFEASIBLE if found is None else -found

    with tqdm(total=generations, desc=label, unit="generation", leave=False) as progress:
        def step(*_):
            progress.update(1)
        # The start is one member of the first population, so the search never ends worse than it
        margin = 1e-6
        start = [min(max(float(getattr(base, name)), low + margin * (high - low)), high - margin * (high - low))
                 for name, low, high, _ in VARIABLES]
        result = differential_evolution(objective, bounds, seed=SEED, maxiter=generations, popsize=POPULATION,
                                        tol=0, atol=0, polish=False, integrality=integrality, callback=step,
                                        x0=start)
    design = snapped(to_design(result.x, base))
    found = score(design, inputs, required)
    return design, found


def nsense_base(inputs, base):
    """The ML-gated sense sets its mismatch level against the trip point at the typical corner."""
    typical = inputs.table.condition(inputs.limits.corners[0].name)
    return replace(base, sense="nsense", vref=equations._row(typical, "nsense_trip_v"))


@dataclass
class Choice:
    design: Design
    least_slack: float
    options: dict       # (sense, release) to (design, least slack)
    sense_reason: str
    release_reason: str


def choose(inputs, base, required, generations=GENERATIONS):
    options = {}
    for sense in ("comparator", "nsense"):
        for release in ("setup", "replica"):
            start = replace(base, sense=sense, release=release)
            if sense == "nsense":
                start = nsense_base(inputs, start)
            design, found = optimise(inputs, start, required, generations, f"{sense}, {release}")
            options[(sense, release)] = (design, found)
    feasible = {key: value for key, value in options.items() if value[1] is not None}
    if not feasible:
        raise SizingError("no design that the equations can evaluate was found")
    key = max(feasible, key=lambda item: feasible[item][1])
    design, found = feasible[key]

    def described(option):
        value = options[option][1]
        return "not evaluable" if value is None else f"least slack {100 * value:+.1f}%"

    other_sense = ("nsense" if key[0] == "comparator" else "comparator", key[1])
    other_release = (key[0], "replica" if key[1] == "setup" else "setup")
    names = {"comparator": "clocked comparator against V_ref", "nsense": "ML-gated nMOS sense input",
             "setup": "stated search setup time", "replica": "replica search-line release"}
    sense_reason = (f"{names[key[0]]} ({described(key)}) over the {names[other_sense[0]]} "
                    f"({described(other_sense)})")
    release_reason = (f"{names[key[1]]} ({described(key)}) over the {names[other_release[1]]} "
                      f"({described(other_release)})")
    return Choice(design, found, options, sense_reason, release_reason)


def fault(design):
    """The planted fault: the cell's compare widths halved, the dummy following, the replica not."""
    return equations.with_width(design, design.compare_w / 2)


def evaluate_fault(design, inputs, cycle_ns):
    faulted = fault(design)
    results = {}
    for condition in inputs.limits.corners:
        device = inputs.table.condition(condition.name)
        lines = inputs.lines.at(condition.corner, faulted.compare_w)
        results[condition.name] = equations.predict(faulted, condition, device, lines, inputs.parts, cycle_ns,
                                                     inputs.table.mismatch)
    return results


# REPORT
UNITS = {"delay_ns": "ns", "energy_fj_per_bit": "fJ/bit", "margin_mv": "mV", "errors": "",
         "mc_errors": "sigma", "sl_rise_ff": "fF", "ml_match_ff": "fF", "dummy_pct": "%"}


@dataclass
class Outcome:
    choice: Choice
    results: dict           # condition to Figures
    faulted: dict           # corner to Figures
    predictions: dict       # condition to montecarlo.Prediction
    slacks: list            # (row, condition, slack, value), binding rows
    stretch: list           # (row, condition, slack, value), stretch rows
    skipped: list
    required: float
    floors: dict            # corner to the match-line floor, fJ


def outcome(inputs, choice, required, skipped):
    design = choice.design
    results = evaluate(design, inputs)
    cycle = next(iter(results.values())).cycle_ns
    faulted = evaluate_fault(design, inputs, cycle)
    predictions = {name: montecarlo.predict(figures) for name, figures in results.items()}
    slacks = row_slacks(design, inputs, results, required)
    stretch = []
    for check in inputs.rows:
        if not check.stretch:
            continue
        for name in check.corners:
            condition = spec.condition_name(name, check.vdd) if check.vdd else name
            figures = results[condition]
            value = value_of(check, figures, inputs.lines.at(name, design.compare_w), required)
            stretch.append((check.row, condition, slack(check, value), value))
    delay = next((check for check in inputs.rows if check.key == "delay_ns" and not check.stretch), None)
    margin = next((check for check in inputs.rows if check.key == "margin_mv" and not check.stretch), None)
    if delay is None or delay.most is None or margin is None or margin.least is None:
        raise SizingError("the match-line floor needs the specification's delay limit and margin limit")
    floors = {}
    for corner in inputs.limits.corners:
        device = inputs.table.condition(corner.name)
        floors[corner.name] = equations.match_line_floor_fj(results[corner.name], device, required, delay.most,
                                                            margin.least)
    return Outcome(choice, results, faulted, predictions, slacks, stretch, skipped, required, floors)


def _limit_text(check):
    parts = []
    if check.least is not None:
        parts.append(f">= {check.least:g}")
    if check.most is not None:
        parts.append(f"<= {check.most:g}")
    return " and ".join(parts)


def tables(outcome, inputs):
    """The printed and written tables, as markdown lines."""
    corners = [corner.name for corner in inputs.limits.corners]
    results = outcome.results
    lines = []

    def table(header, rows):
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for row in rows:
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    # ROWS
    rows = []
    for check in inputs.rows:
        if check.stretch:
            continue
        found = {name: (value, row_slack) for row, name, row_slack, value in outcome.slacks if row == check.row}
        unit = UNITS[check.key]
        limit = f">= {outcome.required:.2f} sigma" if check.key == "mc_errors" else _limit_text(check)
        cells = [f"{found[name][0]:.3g}" + ("" if found[name][1] >= 0 else " (miss)") if name in found else "-"
                 for name in corners]
        worst = min(value[1] for value in found.values())
        rows.append([f"{check.row} ({unit})" if unit else check.row, limit, *cells, f"{100 * worst:+.1f}%"])
    lines.append("Predicted rows, from the equations before any simulation of the array")
    lines.append("")
    table(["row", "limit", *corners, "least slack"], rows)

    # FIGURES
    figure_rows = [
        ("search time from the sampling edge (ns)", lambda f: f.search_time_ns),
        ("setup, SEARCH pin to the search lines settled (ns)", lambda f: f.drive_ps / 1000),
        ("lead, matching line over V_ref (mV)", lambda f: f.lead_mv),
        ("mismatch side, V_ref over the single mismatch (mV)", lambda f: f.mismatch_side_mv),
        ("kick at the decision, match line less V_ref (mV)", lambda f: f.kick_mv),
        ("energy, every pair toggling (fJ/bit)", lambda f: f.energy_worst_fj_per_bit),
        ("C_SL, rising search line with driver (fF)", lambda f: f.c_sl_ff),
        ("C_ML, matching line with periphery (fF)", lambda f: f.c_ml_ff),
        ("dummy line with lead (fF)", lambda f: f.c_dummy_ff),
        ("R_stack at the settled level (kOhm)", lambda f: f.r_stack_ohm / 1000),
        ("I_ML at 0.15 V (uA)", lambda f: f.i_ml_ua),
        ("V_ref (V)", lambda f: f.vref),
        ("detector trip point (V)", lambda f: f.v_detector),
        ("CLK pin buffer (ps)", lambda f: f.pin_buffer_ps),
        ("release, pin buffer to the precharge off (ps)", lambda f: f.release_ps),
        ("race, release to the detector trip (ps)", lambda f: f.detect_ps),
        ("detector latency (ps)", lambda f: f.latency_ps),
        ("matching line at the strobe (mV)", lambda f: 1000 * f.v_match),
        ("single mismatch at the strobe (mV)", lambda f: 1000 * f.v_mismatch),
        ("precharge phase needed (ns)", lambda f: f.precharge_phase_ns),
        ("race phase needed (ns)", lambda f: f.race_phase_ns),
    ]
    table(["figure", *corners], [[name, *(f"{get(results[c]):.3g}" for c in corners)] for name, get in figure_rows])

    # DELAY
    parts = [("CLK pin buffer", lambda f: f.pin_buffer_ps), ("release", lambda f: f.release_ps),
             ("race, release to the strobe", lambda f: f.strobe_ps), ("comparator, strobe to MATCH", lambda f: f.decide_ps),
             ("search delay", lambda f: 1000 * f.delay_ns)]
    lines.append("Search delay by part, CLK pin to the last MATCH")
    lines.append("")
    table(["part (ps)", *corners], [[name, *(f"{get(results[c]):.0f}" for c in corners)] for name, get in parts])

    # ENERGY
    terms = list(results[corners[0]].energy_fj)
    def budget(term, index):
        return f"{equations.BUDGET_FJ[term][index]:.0f}" if term in equations.BUDGET_FJ else "-"
    rows = [[term, *(f"{results[c].energy_fj[term]:.1f}" for c in corners), budget(term, 0), budget(term, 1)]
            for term in terms]
    totals = [sum(equations.BUDGET_FJ[term][index] for term in terms if term in equations.BUDGET_FJ)
              for index in (0, 1)]
    rows.append(["total (fJ per search)", *(f"{sum(results[c].energy_fj.values()):.1f}" for c in corners),
                 *(f"{total:.0f}" for total in totals)])
    rows.append(["per bit (fJ)", *(f"{results[c].energy_fj_per_bit:.3f}" for c in corners),
                 *(f"{total / equations.CELLS:.2f}" for total in totals)])
    lines.append(f"Energy by term, mean search of the sequence (half the pairs change), cycle "
                 f"{results[corners[0]].cycle_ns:.2f} ns, beside the budget of the lean periphery")
    lines.append("")
    table(["term (fJ)", *corners, "budget, tt", "budget, worst corner"], rows)

    # MATCH-LINE FLOOR
    worst = max(outcome.floors, key=outcome.floors.get)
    delay, margin, mc = (next(check for check in inputs.rows if check.key == key and not check.stretch)
                         for key in ("delay_ns", "margin_mv", "mc_errors"))
    lines.append(f"Match-line floor, 17 VDD (C_ML (V_mm + margin) + I_ML t_off), margin the larger of the limit "
                 f"of {margin.row} and the need of {mc.row}, I_ML lowered to the limit of {delay.row}; "
                 f"worst corner {worst}")
    lines.append("")
    table(["figure", *corners],
          [["match-line floor (fJ)", *(f"{outcome.floors[c]:.1f}" for c in corners)],
           ["match-line term (fJ)", *(f"{results[c].energy_fj['match lines']:.1f}" for c in corners)]])

    # MISMATCH
    rows = []
    sigma_rows = [
        ("charge current (%)", lambda f: 100 * f.sigma["charge_current"]),
        ("stack resistance (%)", lambda f: 100 * f.sigma["stack"]),
        ("bias reference (%)", lambda f: 100 * f.sigma["reference"]),
        ("comparator offset (mV)", lambda f: f.sigma["offset_mv"]),
        ("detector offset (mV)", lambda f: f.sigma["detector_mv"]),
        ("strobe time (ps)", lambda f: f.sigma["strobe_ps"]),
        ("lead (mV)", lambda f: f.sigma["lead_mv"]),
        ("mismatch side (mV)", lambda f: f.sigma["mismatch_side_mv"]),
    ]
    for name, get in sigma_rows:
        rows.append([f"sigma of {name}", *(f"{get(results[c]):.3g}" for c in corners)])
    rows.append(["lead in its sigmas", *(f"{results[c].lead_mv / results[c].sigma['lead_mv']:.2f}" for c in corners)])
    rows.append(["mismatch side in its sigmas",
                 *(f"{results[c].mismatch_side_mv / results[c].sigma['mismatch_side_mv']:.2f}" for c in corners)])
    rows.append(["required on each side", *(f"{outcome.required:.2f}" for c in corners)])
    predictions = outcome.predictions
    rows.append(["P(wrong), matching word", *(f"{predictions[c].match_side:.2e}" for c in corners)])
    rows.append(["P(wrong), single-mismatch word", *(f"{predictions[c].mismatch_side:.2e}" for c in corners)])
    rows.append(["yield over 40 samples", *(f"{predictions[c].yield_40:.4f}" for c in corners)])
    rows.append(["expected failing samples in 1,000", *(f"{predictions[c].failures_1000:.3g}" for c in corners)])
    rows.append(["failing samples drawn, 40", *(str(predictions[c].drawn_failures_40) for c in corners)])
    rows.append(["failing samples drawn, 1,000", *(str(predictions[c].drawn_failures_1000) for c in corners)])
    lines.append("Monte Carlo prediction from the kit's mismatch coefficients")
    lines.append("")
    table(["figure", *corners], rows)

    # FAULT
    faulted = outcome.faulted
    rows = [["sense margin (mV)", *(f"{faulted[c].margin_mv:.1f}" for c in corners)],
            ["strobe after the release (ps)", *(f"{faulted[c].strobe_ps:.0f}" for c in corners)],
            ["C_ML (fF)", *(f"{faulted[c].c_ml_ff:.1f}" for c in corners)],
            ["R_stack (kOhm)", *(f"{faulted[c].r_stack_ohm / 1000:.2f}" for c in corners)]]
    rows += [["lead (mV)", *(f"{faulted[c].lead_mv:.1f}" for c in corners)],
             ["mismatch side (mV)", *(f"{faulted[c].mismatch_side_mv:.1f}" for c in corners)],
             ["least sigma per decision", *(f"{montecarlo.least_sigmas(faulted[c]):.2f}" for c in corners)]]
    failing = {c: [] for c in corners}
    for check in inputs.rows:
        if check.stretch or check.key not in ("margin_mv", "errors", "mc_errors"):
            continue
        for c in corners:
            if c not in check.corners:
                continue
            value = value_of(check, faulted[c], None, outcome.required)
            missed = value < outcome.required if check.key == "mc_errors" else slack(check, value) < 0
            if missed:
                failing[c].append(check.row)
    rows.append(["rows it fails", *(", ".join(failing[c]) or "none" for c in corners)])
    lines.append(f"Planted fault, compare widths halved to {outcome.choice.design.compare_w / 2:.3f} um "
                 "(dummy and lead follow, the replica does not), at the real strobe time")
    lines.append("")
    table(["figure", *corners], rows)
    if not any(failing.values()):
        lines.append("No predicted row catches the planted fault at any corner.")
        lines.append("")

    # STRETCH
    if outcome.stretch:
        rows = [[row, condition, f"{value:.3g}", "met" if row_slack >= 0 else "missed"]
                for row, condition, row_slack, value in outcome.stretch]
        lines.append("Stretch rows at 0.9 V (gate nothing)")
        lines.append("")
        table(["row", "condition", "predicted", ""], rows)
    return lines


def summary(outcome):
    """Chosen variables, choices and the rows missed."""
    design = outcome.choice.design
    lines = ["Chosen variables", ""]
    lines.append("| variable | value |")
    lines.append("|---|---|")
    for name, *_ in VARIABLES:
        lines.append(f"| {name} | {getattr(design, name)} |")
    lines.append(f"| sense input | {design.sense} |")
    lines.append(f"| release | {design.release} |")
    lines.append("")
    lines.append(f"- Sense input: {outcome.choice.sense_reason}.")
    lines.append(f"- Release: {outcome.choice.release_reason}.")
    figures = list(outcome.results.values())
    cycle = figures[0].cycle_ns
    if design.release == "setup":
        settle = max(f.drive_ps for f in figures[:4]) / 1000
        lines.append(f"- Search setup: the drivers' latches are transparent while CLK is low and close at CLK "
                     f"rising, so SEARCH and MASK are set up {settle:.2f} ns before CLK rising, inside the "
                     f"{cycle / 2:.2f} ns precharge phase of the {cycle:.2f} ns cycle.")
    else:
        lines.append("- Search setup: SEARCH and MASK are sampled at CLK rising, and the precharge is released "
                     "once the replica search line has settled.")
    missed = [(row, name, row_slack, value) for row, name, row_slack, value in outcome.slacks if row_slack < 0]
    row, name, row_slack, value = least(outcome.slacks)
    lines.append(f"- Least slack: {row} at {name}, {100 * row_slack:+.1f}% ({value:.4g}).")
    if missed:
        for row, name, row_slack, value in missed:
            lines.append(f"- Cannot meet: {row} at {name}, best figure {value:.4g} ({100 * row_slack:+.1f}%).")
    else:
        lines.append("- Every predicted binding row is met at every corner.")
    if outcome.skipped:
        lines.append(f"- Not predicted by the equations: {', '.join(outcome.skipped)}.")
    lines.append("")
    return lines


# WRITING
GRID = 0.005
TAPS = ("loop_stacks", "vref_stacks", "detector_stacks", "mirror_units")   # the bias cell's integers


def _on_grid(value):
    return round(round(value / GRID) * GRID, 4)


def apply(design, sizes, characterized, cycle_ns):
    """The sizes file's contents for a chosen design."""
    periphery = {name: dict(values) for name, values in sizes.periphery.items()}
    periphery["sense"] = {"vref": design.vref, "k": design.k, "lead_columns": design.lead_columns,
                          "detector_fraction": design.detector_fraction, "cycle_ns": round(cycle_ns, 3),
                          "input": design.sense, "release": design.release}
    periphery.setdefault("charge", {})["w"] = _on_grid(design.charge_w)
    if design.loop_stacks:
        periphery.setdefault("bias", {}).update({name: getattr(design, name) for name in TAPS})
    driver = periphery.setdefault("driver", {})
    driver["p_w"] = _on_grid(design.driver_p_w)
    driver["n_w"] = _on_grid(design.driver_p_w / 2)
    comparator = periphery.setdefault("comparator", {})
    for key, value in characterized.items():
        comparator[key] = _on_grid(value * design.comparator_scale) if key.endswith("_w") else value
    compare = replace(sizes.compare, search_w=_on_grid(design.compare_w), data_w=_on_grid(design.compare_w))
    return replace(sizes, compare=compare, periphery=periphery)


def base_design(sizes):
    """The sizing variables as the sizes file holds them, the start of the search."""
    sense = sizes.part("sense", "vref", "k", "lead_columns", "detector_fraction")
    taps = sizes.part("bias", *TAPS)
    return Design(compare_w=sizes.compare.search_w, vref=sense["vref"], k=sense["k"],
                  lead_columns=int(sense["lead_columns"]), detector_fraction=sense["detector_fraction"],
                  comparator_scale=1.0, charge_w=sizes.part("charge", "w")["w"],
                  driver_p_w=sizes.part("driver", "p_w")["p_w"], **{name: int(taps[name]) for name in TAPS})


def prediction_toml(outcome, inputs):
    """Every predicted figure, for the report that sets them beside simulation."""
    lines = ["# Written by `tcam size` (src/tcam/sizing.py) from the equations; do not edit.", ""]
    design = outcome.choice.design
    lines.append("[design]")
    for name, value in asdict(design).items():
        lines.append(f"{name} = {spec._value_text(value)}")
    lines.append(f"least_slack = {outcome.choice.least_slack:.6g}")
    lines.append(f"required_sigma = {outcome.required:.6g}")
    for group, results in (("condition", outcome.results), ("fault", outcome.faulted)):
        for name, figures in results.items():
            lines += ["", f"[{group}.{name}]"]
            for key, value in asdict(figures).items():
                if isinstance(value, dict):
                    continue
                lines.append(f"{key} = {spec._value_text(value)}")
            if group == "condition":
                if name in outcome.floors:
                    lines.append(f"match_line_floor_fj = {outcome.floors[name]:.6g}")
                for key, value in figures.energy_fj.items():
                    lines.append(f'energy_fj."{key}" = {value:.6g}')
                for key, value in figures.sigma.items():
                    lines.append(f"sigma.{key} = {value:.6g}")
                prediction = outcome.predictions[name]
                for key, value in asdict(prediction).items():
                    if key != "condition":
                        lines.append(f"mc.{key} = {spec._value_text(value)}")
    return "\n".join(lines) + "\n"


def prediction_md(outcome, inputs, sources, study_lines=()):
    lines = ["# Prediction from the equations", "",
             "Written by `tcam size` (src/tcam/sizing.py); do not edit. Every figure here comes from the "
             "equations (src/tcam/equations.py, src/tcam/montecarlo.py) before any simulation of the array.", ""]
    lines += [f"- {source}" for source in sources]
    lines.append("")
    lines += summary(outcome)
    lines += tables(outcome, inputs)
    lines += list(study_lines)
    return "\n".join(lines).rstrip() + "\n"


# COMPARATOR AND STROBE STUDY
# Every comparator sizing of the study table is paired with the strobe that it needs: V_ref, k,
# the detector's trip point and the lead move until both decision sides hold the required sigma
# at every corner, with the delay and margin rows met, at the least energy of the comparators,
# match lines and detector together at the worst corner.
STUDY_VARIABLES = (
    ("loop_stacks", 18, 32, 1),
    ("vref_stacks", 6, 31, 1),
    ("detector_stacks", 3, 30, 1),
    ("mirror_units", 6, 30, 1),
    ("lead_columns", 0, 16, 1),
)
STUDY_TERMS = ("comparators", "match lines", "detector")
SHORTFALL_FJ = 1000.0   # energy charged per unit of normalised shortfall, far above any term


class SizingTable:
    """The device table with one comparator sizing's figures in place of the characterized ones."""

    FIGURES = {"offset_mv": "comparator_offset_mv", "energy_fj": "comparator_energy_fj",
               "energy_toggle_fj": "comparator_energy_toggle_fj", "delay_ps": "comparator_delay_ps",
               "input_cap_ff": "comparator_input_cap_ff", "strobe_cap_ff": "comparator_strobe_cap_ff",
               "kickback_fc": "comparator_kickback_fc", "kickback_ml_fc": "comparator_kickback_ml_fc"}

    def __init__(self, table, name, conditions):
        self.table = table
        self.name = name
        self.conditions = conditions
        self.mismatch = table.mismatch
        self.characterized = table.characterized

    def condition(self, name):
        row = self.table.condition(name)
        device = {key: row[key] for key in row.keys()}
        if name not in self.conditions:
            raise SizingError(f"comparator sizing {self.name} has no figures at {name}")
        figures = self.conditions[name]
        missing = sorted(set(self.FIGURES) - set(figures))
        if missing:
            raise SizingError(f"comparator sizing {self.name} at {name} has no {', '.join(missing)}")
        device["comparator_strobe_cap_characterized_ff"] = device["comparator_strobe_cap_ff"]
        device["comparator_kickback_characterized_fc"] = device["comparator_kickback_fc"]
        for key, row in self.FIGURES.items():
            device[row] = figures[key]
        return device


@dataclass
class StudyRow:
    sizing: str
    design: Design
    cost_fj: float          # comparators, match lines and detector at their worst corner
    shortfall: float        # 0 when every constraint holds
    least_sigma: float
    delay_ns: float
    energy_fj_per_bit: float
    vref_tt: float
    missed: tuple           # rows that the cheapest strobe still misses


def study_cost(design, inputs, required):
    """(cost in fJ, normalised shortfall) of one design, or None where the equations cannot evaluate it."""
    try:
        results = evaluate(design, inputs, corners_only=True)
    except (EquationsError, montecarlo.MonteCarloError, ValueError, ZeroDivisionError, OverflowError):
        return None
    shortfall, missed = 0.0, []
    for check in inputs.rows:
        if check.stretch or check.key not in ("delay_ns", "margin_mv", "mc_errors", "errors"):
            continue
        for name in check.corners:
            if name not in results:
                continue
            value = value_of(check, results[name], None, required)
            found = (value - required) / required if check.key == "mc_errors" else slack(check, value)
            if found < 0:
                shortfall -= found
                if check.row not in missed:
                    missed.append(check.row)
    cost = max(sum(figures.energy_fj[term] for term in STUDY_TERMS) for figures in results.values())
    return cost, shortfall, results, missed


def study_one(inputs, base, required, generations):
    """The cheapest strobe for the comparator that inputs' table carries."""
    bounds = [(low, high) for _, low, high, _ in STUDY_VARIABLES]
    integrality = [True] * len(STUDY_VARIABLES)

    def design_of(vector):
        return replace(base, **{name: int(round(value)) for (name, *_), value in zip(STUDY_VARIABLES, vector)})

    def objective(vector):
        found = study_cost(design_of(vector), inputs, required)
        if found is None:
            return INFEASIBLE * SHORTFALL_FJ
        cost, shortfall, _, _ = found
        return cost + SHORTFALL_FJ * shortfall

    margin = 1e-6
    start = [min(max(float(getattr(base, name)), low + margin * (high - low)), high - margin * (high - low))
             for name, low, high, _ in STUDY_VARIABLES]
    result = differential_evolution(objective, bounds, seed=SEED, maxiter=generations, popsize=POPULATION,
                                    tol=0, atol=0, polish=False, integrality=integrality, x0=start)
    return design_of(result.x)


def study_sizings(table):
    """The study's figures per sizing and corner from a loaded comparator sizing table. The offset was
    sampled at tt and ff_hot; ss_hot and ff_cold take tt's in proportion to their Pelgrom sums."""
    found = {}
    for name, entry in table.items():
        conditions = {}
        for condition in ("tt", "ss_hot", "ff_cold", "ff_hot"):
            if condition not in entry:
                raise SizingError(f"comparator sizing {name} has no figures at {condition}")
            figures = dict(entry[condition])
            if "offset_mv" not in figures:
                tt = entry["tt"]
                figures["offset_mv"] = tt["offset_mv"] * figures["pelgrom_mv"] / tt["pelgrom_mv"]
            conditions[condition] = figures
        found[name] = conditions
    return found


def study(inputs, base, required, sizings, generations=GENERATIONS):
    """One row per comparator sizing: its cheapest strobe, cheapest first."""
    if not sizings:
        raise SizingError("the comparator study has no sizings")
    rows = []
    for name, conditions in tqdm(sizings.items(), desc="comparator study", unit="sizing", leave=False):
        table = SizingTable(inputs.table, name, conditions)
        found_inputs = replace(inputs, table=table)
        design = study_one(found_inputs, replace(base, comparator_scale=1.0), required, generations)
        found = study_cost(design, found_inputs, required)
        if found is None:
            raise SizingError(f"comparator sizing {name}: the chosen strobe cannot be evaluated")
        cost, shortfall, results, missed = found
        worst_sigma = min(montecarlo.least_sigmas(figures) for figures in results.values())
        rows.append(StudyRow(name, design, cost, shortfall, worst_sigma,
                             max(figures.delay_ns for figures in results.values()),
                             results[inputs.limits.corners[0].name].energy_fj_per_bit,
                             results[inputs.limits.corners[0].name].vref, tuple(missed)))
    return sorted(rows, key=lambda row: (row.shortfall > 0, row.cost_fj))


def study_table(rows):
    lines = ["Comparator sizing and strobe: the cheapest strobe for each sizing, cheapest first", "",
             "| sizing | loop, V_ref and detector taps, mirror units | lead columns | V_ref at tt (V) | least sigma "
             "| delay, worst (ns) | comparators, match lines and detector, worst corner (fJ) | energy at tt (fJ/bit) "
             "| rows missed |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        design = row.design
        lines.append(f"| {row.sizing} | {design.loop_stacks}, {design.vref_stacks}, {design.detector_stacks}, "
                     f"{design.mirror_units} | {design.lead_columns} | {row.vref_tt:.3f} | {row.least_sigma:.2f} "
                     f"| {row.delay_ns:.3f} | {row.cost_fj:.1f} | {row.energy_fj_per_bit:.3f} "
                     f"| {', '.join(row.missed) or 'none'} |")
    lines.append("")
    return lines
