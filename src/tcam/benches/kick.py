"""Kick bench: 17 comparators on their match lines and on the bias cell's V_ref through a few searches."""

from tcam import devices
from tcam.benches.bench import Bench, BenchError, load_prediction, predicted_at
from tcam.comparator import RAIL_FRACTION, STROBE_WIRE_FF

LINES = 17
SEARCHES = 4
MATCHING = {0: "MMMM", 1: "MMmM", **{line: "mMmm" for line in range(2, LINES)}}   # as the deck's waves

PRINTS = tuple(
    [name for search in range(1, SEARCHES + 1)
     for name in (f"kick_ref_before_v_{search}", f"kick_ref_mv_{search}")]
    + [f"kick_{kind}_{search}_{line}" for search in range(1, SEARCHES + 1) for line in range(LINES)
       for kind in ("level_mv", "ml_mv", "match_v")]
    + [f"kick_{kind}_{line}" for line in range(LINES) for kind in ("early_edges", "edges")])


def _line_name(line):
    return "the dummy line" if line == 0 else f"word {line}"


def fields(condition, sizes, lines, table_path="design/device_table.toml", prediction_path="design/prediction.toml"):
    device = devices.load_table(table_path).condition(condition.name)
    prediction = predicted_at(load_prediction(prediction_path), condition.name)
    for name in ("v_match", "v_mismatch", "vref"):
        if name not in prediction:
            raise BenchError(f"{prediction_path} gives no {name} at {condition.name}, which sets the kick bench's levels")
    return {"line_ff": lines["ml_match_ff"],
            "charged_ff": lines["ml_match_ff"] + device["comparator_input_cap_ff"],
            "strobe_wire_ff": STROBE_WIRE_FF,
            "match_ratio": prediction["v_match"] / prediction["vref"],
            "mismatch_ratio": prediction["v_mismatch"] / prediction["vref"],
            "decide_ps": device["comparator_delay_ps"]}


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise BenchError("no values to pick the worst of")
    found = values[0]
    for value in values[1:]:
        if abs(value) > abs(found):
            found = value
    return found


def check_edges(values, where):
    for line in range(LINES):
        early = values[f"kick_early_edges_{line}"]
        if early != 0:
            raise BenchError(f"{where}: MATCH of {_line_name(line)} changed {early:g} times while CLK was low; "
                             f"an output may change only after CLK rising")

        # The first search may or may not move the output that the operating point left.
        pattern = MATCHING[line]
        changes = sum(earlier != later for earlier, later in zip(pattern, pattern[1:]))
        edges = values[f"kick_edges_{line}"]
        if edges not in (changes, changes + 1):
            raise BenchError(f"{where}: MATCH of {_line_name(line)} has {edges:g} edges over {SEARCHES} searches, "
                             f"where its decisions change {changes} times")


def check_decisions(values, vdd, where):
    for search in range(1, SEARCHES + 1):
        for line in range(LINES):
            matching = MATCHING[line][search - 1] == "M"
            level = values[f"kick_level_mv_{search}_{line}"]
            if (level > 0) != matching:
                raise BenchError(f"{where}: {_line_name(line)} sits {level:.3g} mV from V_ref before strobe {search}, "
                                 f"on the wrong side for a {'match' if matching else 'mismatch'}")
            output = values[f"kick_match_v_{search}_{line}"]
            if (matching and output < (1 - RAIL_FRACTION) * vdd) or (not matching and output > RAIL_FRACTION * vdd):
                raise BenchError(f"{where}: MATCH of {_line_name(line)} reads {output:.3g} V after search {search}, "
                                 f"which should be a {'match' if matching else 'mismatch'}")


def figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the kick bench has {len(runs)} runs at {condition.name}, expected one")
    values = runs[0]
    where = f"the kick bench at {condition.name}"
    check_edges(values, where)
    check_decisions(values, condition.vdd, where)

    searches = range(1, SEARCHES + 1)
    kicks = {"match": [], "mismatch": []}
    differences = {"match": [], "mismatch": []}
    for search in searches:
        reference = values[f"kick_ref_mv_{search}"]
        for line in range(LINES):
            kick = values[f"kick_ml_mv_{search}_{line}"]
            side = "match" if MATCHING[line][search - 1] == "M" else "mismatch"
            kicks[side].append(kick)
            differences[side].append(kick - reference)
    before = [values[f"kick_ref_before_v_{search}"] for search in searches]
    steps = [1000 * (later - earlier) for earlier, later in zip(before, before[1:])]
    return {
        "kick_ml_mv": worst(kicks["match"] + kicks["mismatch"]),
        "kick_ml_match_mv": worst(kicks["match"]),
        "kick_ml_mismatch_mv": worst(kicks["mismatch"]),
        "kick_ref_mv": worst([values[f"kick_ref_mv_{search}"] for search in searches]),
        "kick_match_mv": worst(differences["match"]),
        "kick_mismatch_mv": worst(differences["mismatch"]),
        "kick_mv": worst(differences["match"] + differences["mismatch"]),
        "vref_step_mv": worst(steps),
        "vref_drift_mv": 1000 * (before[-1] - before[0]) / (SEARCHES - 1),
        "vref_v": before[0],
    }


def predicted(name, prediction, sizes):
    return {"kick_mv": prediction["kick_mv"], "vref_v": prediction["vref"]}


BENCHES = (
    Bench("kick", "kick.sp", PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot"), fields=fields, figures=figures,
          predicted=predicted,
          units={"kick_ml_mv": "mV", "kick_ml_match_mv": "mV", "kick_ml_mismatch_mv": "mV", "kick_ref_mv": "mV",
                 "kick_match_mv": "mV", "kick_mismatch_mv": "mV", "kick_mv": "mV", "vref_step_mv": "mV", "vref_drift_mv": "mV/search",
                 "vref_v": "V"}),
)
