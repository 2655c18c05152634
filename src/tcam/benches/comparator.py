"""Comparator benches: decision, delay, energy, kickback and offset under mismatch."""

from tcam import devices, equations
from tcam.benches.bench import Bench, BenchError, sample_sigma
from tcam.comparator import DECIDED, STROBE_WIRE_FF, check_decisions, larger_magnitude

PRINTS = tuple(DECIDED) + (
    "comparator_delay_match_ps", "comparator_delay_mismatch_ps", "comparator_strobe_fall_ps",
    "comparator_over_match_mv", "comparator_over_mismatch_mv",
    "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
    "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj",
    "comparator_kick_ref_match_fc", "comparator_kick_ref_mismatch_fc",
    "comparator_kick_ml_match_fc", "comparator_kick_ml_mismatch_fc",
    "comparator_kick_match_mv", "comparator_kick_mismatch_mv", "comparator_input_cap_ff")
OFFSET_PRINTS = ("comparator_offset_mv", "comparator_offset_up_mv", "comparator_offset_down_mv",
                 "comparator_offset_step_mv", "comparator_offset_band_mv", "comparator_offset_undecided",
                 "comparator_offset_faults")
OFFSET_SEEDS = tuple(range(1, 41))


def fields(condition, sizes, lines, table_path="design/device_table.toml"):
    device = devices.load_table(table_path).condition(condition.name)
    return {"line_ff": lines["ml_match_ff"] + device["comparator_input_cap_ff"],
            "strobe_wire_ff": STROBE_WIRE_FF}


def figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the comparator bench has {len(runs)} runs at {condition.name}, expected one")
    values = runs[0]
    where = f"the comparator bench at {condition.name}"
    check_decisions(values, condition.vdd, where, BenchError)
    for name in ("comparator_delay_match_ps", "comparator_delay_mismatch_ps", "comparator_strobe_fall_ps",
                 "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
                 "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj",
                 "comparator_input_cap_ff"):
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} in {where} is not positive")
    if values["comparator_over_match_mv"] <= 0 or values["comparator_over_mismatch_mv"] >= 0:
        raise BenchError(f"{where}: the line sits {values['comparator_over_match_mv']:.3g} mV and "
                         f"{values['comparator_over_mismatch_mv']:.3g} mV from V_ref before the match and "
                         f"mismatch strobes, which must be above and below it")

    hold = (values["comparator_energy_match_hold_fj"] + values["comparator_energy_mismatch_hold_fj"]) / 2
    toggle = (values["comparator_energy_match_toggle_fj"] + values["comparator_energy_mismatch_toggle_fj"]) / 2
    return {
        "comparator_delay_ps": max(values["comparator_delay_match_ps"], values["comparator_delay_mismatch_ps"]),
        "comparator_delay_match_ps": values["comparator_delay_match_ps"],
        "comparator_delay_mismatch_ps": values["comparator_delay_mismatch_ps"],
        "comparator_strobe_fall_ps": values["comparator_strobe_fall_ps"],
        "comparator_energy_fj": hold,
        "comparator_energy_toggle_fj": toggle,
        "comparators_fj": equations.LINES * hold + equations.OUTPUTS_CHANGING * (toggle - hold),
        "comparator_kickback_fc": larger_magnitude(values["comparator_kick_ref_match_fc"],
                                                   values["comparator_kick_ref_mismatch_fc"]),
        "comparator_kickback_ml_fc": larger_magnitude(values["comparator_kick_ml_match_fc"],
                                                      values["comparator_kick_ml_mismatch_fc"]),
        "comparator_kick_mv": larger_magnitude(values["comparator_kick_match_mv"],
                                               values["comparator_kick_mismatch_mv"]),
        "comparator_input_cap_ff": values["comparator_input_cap_ff"],
    }


def predicted(name, prediction, sizes, table_path="design/device_table.toml"):
    device = devices.load_table(table_path).condition(name)
    found = {key: device[key] for key in ("comparator_delay_ps", "comparator_energy_fj", "comparator_energy_toggle_fj",
                                           "comparator_kickback_fc", "comparator_kickback_ml_fc",
                                           "comparator_input_cap_ff")}
    found["comparators_fj"] = prediction["energy_fj"]["comparators"]
    found["comparator_kick_mv"] = prediction["kick_mv"]
    return found


def offset_figures(condition, runs, sizes):
    where = f"the comparator_offset bench at {condition.name}"
    if len(runs) < 2:
        raise BenchError(f"{where} has {len(runs)} mismatch samples; a sigma needs two or more")
    for index, values in enumerate(runs):
        if values["comparator_offset_faults"] != 0:
            raise BenchError(f"{where}, sample {index + 1}: {values['comparator_offset_faults']:g} faults in the "
                             f"search (MATCH on the wrong side of V_ref at either end of a sweep, or other than "
                             f"one change in a sweep of the coarse pass)")
        if values["comparator_offset_step_mv"] <= 0:
            raise BenchError(f"{where}, sample {index + 1}: fine step {values['comparator_offset_step_mv']} mV")
    offsets = [values["comparator_offset_mv"] for values in runs]
    mean, sigma = sample_sigma(offsets)
    hysteresis = [values["comparator_offset_up_mv"] - values["comparator_offset_down_mv"] for values in runs]
    return {"comparator_offset_mean_mv": mean,
            "comparator_offset_sigma_mv": sigma,
            "comparator_offset_worst_mv": max(offsets, key=abs),
            "comparator_hysteresis_worst_mv": max(hysteresis, key=abs),
            "comparator_band_worst_mv": max(values["comparator_offset_band_mv"] for values in runs),
            "comparator_undecided": sum(values["comparator_offset_undecided"] for values in runs),
            "comparator_offset_samples": float(len(offsets))}


def offset_predicted(name, prediction, sizes):
    return {"comparator_offset_sigma_mv": prediction["sigma"]["offset_mv"]}


BENCHES = (
    Bench("comparator", "comparator.sp", PRINTS, ("tt", "ss_hot"), fields=fields, figures=figures,
          predicted=predicted,
          units={**{name: "ps" for name in ("comparator_delay_ps", "comparator_delay_match_ps",
                                             "comparator_delay_mismatch_ps", "comparator_strobe_fall_ps")},
                 **{name: "fJ" for name in ("comparator_energy_fj", "comparator_energy_toggle_fj", "comparators_fj")},
                 "comparator_kickback_fc": "fC", "comparator_kickback_ml_fc": "fC", "comparator_kick_mv": "mV",
                 "comparator_input_cap_ff": "fF"}),
    Bench("comparator_offset", "comparator_offset.sp", OFFSET_PRINTS, ("tt", "ff_hot"), seeds=OFFSET_SEEDS,
          quick_seeds=(1, 2), figures=offset_figures, predicted=offset_predicted,
          units={"comparator_offset_mean_mv": "mV", "comparator_offset_sigma_mv": "mV",
                 "comparator_offset_worst_mv": "mV", "comparator_hysteresis_worst_mv": "mV",
                 "comparator_band_worst_mv": "mV", "comparator_undecided": "",
                 "comparator_offset_samples": ""}),
)
