"""Detector benches: latency, energy and trip point under mismatch, on a slow ramp and on the dummy line's own slope."""

from tcam import devices, equations
from tcam.comparator import STROBE_WIRE_FF
from tcam.benches import clock
from tcam.benches.bench import Bench, BenchError, load_prediction, predicted_at, sample_sigma

PRINTS = ("detector_trip_v", "detector_latency_ps", "detector_strobe_ps", "detector_energy_fj",
          "detector_cells_ff", "detector_added_ff")


def fields(condition, sizes, lines, prediction_path="design/prediction.toml"):
    prediction = predicted_at(load_prediction(prediction_path), condition.name)
    sense = sizes.part("sense", "vref", "detector_fraction", "cycle_ns")
    device = devices.load_table().condition(condition.name)
    return {"i_ml_ua": prediction["i_ml_ua"],
            "vdet": sense["detector_fraction"] * sense["vref"],
            "cycle_ns": sense["cycle_ns"],
            "half_cycle_ns": sense["cycle_ns"] / 2,
            "extracted_ff": lines["ml_match_ff"] * (1 + lines["dummy_pct"] / 100),
            "periphery_ff": device["comparator_input_cap_ff"] + equations.ML_WIRE_FF}


def figures(condition, runs, sizes):
    if len(runs) != 1:
        raise BenchError(f"the detector bench has {len(runs)} runs at {condition.name}, expected one")
    values = dict(runs[0])
    sense = sizes.part("sense", "vref", "detector_fraction")
    level = sense["detector_fraction"] * sense["vref"]
    if not level < values["detector_trip_v"] < condition.vdd:
        raise BenchError(f"the dummy line is at {values['detector_trip_v']:.4g} V when the detector fires at "
                         f"{condition.name}, outside vdet {level:.4g} V to the supply")
    if values["detector_latency_ps"] <= 0:
        raise BenchError(f"strobeb falls {-values['detector_latency_ps']:.4g} ps before the dummy line crosses "
                         f"vdet at {condition.name}")
    if values["detector_strobe_ps"] <= values["detector_latency_ps"]:
        raise BenchError(f"the strobe at {condition.name} comes {values['detector_strobe_ps']:.4g} ps after the "
                         f"release, within the detector's own latency of {values['detector_latency_ps']:.4g} ps")
    for name in ("detector_energy_fj", "detector_cells_ff"):
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:.4g} at {condition.name} is not positive")
    if values["detector_added_ff"] < 0:
        raise BenchError(f"the schematic dummy cells carry {values['detector_cells_ff']:.4g} fF at "
                         f"{condition.name}, more than the extracted line")
    return values


def predicted(name, prediction, sizes, table_path="design/device_table.toml"):
    device = devices.load_table(table_path).condition(name)
    return {"detector_trip_v": prediction["v_detector"],
            "detector_latency_ps": prediction["latency_ps"],
            "detector_strobe_ps": prediction["strobe_ps"],
            "detector_energy_fj": device["detector_energy_fj"]}


# OFFSET BENCH
OFFSET_PRINTS = ("detector_offset_fell", "detector_offset_trip_v")
OFFSET_SEEDS = tuple(range(1, 41))
EARLY_SIGMAS = 5.0   # a trip this far below vdet, in the first inverter's threshold sigmas, is a false fire


def offset_fields(condition, sizes, lines, table_path="design/device_table.toml"):
    sense = sizes.part("sense", "vref", "detector_fraction")
    loads = clock.fields(condition, sizes, lines, table_path)
    return {"vdet": sense["detector_fraction"] * sense["vref"],
            "clk_load_ff": loads["clk_wire_ff"] + loads["driver_clk_ff"],
            "wire_ff": loads["wire_ff"],
            "strobe_wire_ff": STROBE_WIRE_FF}


def inverter_sigma_mv(sizes, mismatch):
    """Sigma of the first inverter's switching point from the kit's threshold mismatch alone.

    Both devices carry the same current at the switching point and are taken to have the
    same g_m, so each moves the switching point by half its own threshold shift.
    """
    s = sizes.part("detector", "inverter_n_w", "inverter_p_w", "l")
    n = mismatch["nmos_avt_mv_um"] / (s["inverter_n_w"] * s["l"]) ** 0.5
    p = mismatch["pmos_avt_mv_um"] / (s["inverter_p_w"] * s["l"]) ** 0.5
    return (n * n + p * p) ** 0.5 / 2


def offset_figures(condition, runs, sizes, table_path="design/device_table.toml"):
    where = f"the detector_offset bench at {condition.name}"
    if len(runs) < 2:
        raise BenchError(f"{where} has {len(runs)} mismatch samples; a sigma needs two or more")
    sense = sizes.part("sense", "vref", "detector_fraction")
    level = sense["detector_fraction"] * sense["vref"]
    floor = level - EARLY_SIGMAS * inverter_sigma_mv(sizes, devices.load_table(table_path).mismatch) / 1000
    for index, values in enumerate(runs):
        if values["detector_offset_fell"] != 1:
            raise BenchError(f"{where}, sample {index + 1}: strobeb was low at the release or never fell on the ramp")
        if values["detector_offset_trip_v"] < floor:
            raise BenchError(f"{where}, sample {index + 1}: strobeb fell with the dummy line at "
                             f"{values['detector_offset_trip_v']:.4g} V, below {floor:.4g} V "
                             f"({EARLY_SIGMAS:g} sigma of the first inverter under vdet)")
    trips = [values["detector_offset_trip_v"] for values in runs]
    mean, sigma = sample_sigma(trips)
    return {"detector_trip_mean_v": mean,
            "detector_sigma_mv": 1000 * sigma,
            "detector_trip_worst_mv": 1000 * max(abs(trip - level) for trip in trips),
            "detector_offset_samples": float(len(trips))}


def offset_predicted(name, prediction, sizes):
    return {"detector_sigma_mv": prediction["sigma"]["detector_mv"]}


# TRIP ON THE DUMMY LINE'S OWN SLOPE
TRIP_PRINTS = ("detector_trip_fell", "detector_trip_level_v", "detector_trip_latency_ps", "detector_trip_strobe_ps")
TRIP_SEEDS = tuple(range(1, 41))
TRIP_SPAN_NS = 2.0   # release to the end of the run, past the slowest strobe with its spread


def trip_fields(condition, sizes, lines, prediction_path="design/prediction.toml"):
    return {**fields(condition, sizes, lines, prediction_path), "span_ns": TRIP_SPAN_NS}


def trip_figures(condition, runs, sizes):
    where = f"the detector_trip bench at {condition.name}"
    if len(runs) < 2:
        raise BenchError(f"{where} has {len(runs)} mismatch samples; a sigma needs two or more")
    sense = sizes.part("sense", "vref", "detector_fraction")
    level = sense["detector_fraction"] * sense["vref"]
    for index, values in enumerate(runs):
        sample = f"{where}, sample {index + 1}"
        if values["detector_trip_fell"] != 1:
            raise BenchError(f"{sample}: strobeb was low at the release or never fell in the race")
        if not level < values["detector_trip_level_v"] < condition.vdd:
            raise BenchError(f"{sample}: strobeb fell with the dummy line at {values['detector_trip_level_v']:.4g} V, "
                             f"outside vdet {level:.4g} V to the supply")
        if values["detector_trip_latency_ps"] <= 0:
            raise BenchError(f"{sample}: strobeb fell {-values['detector_trip_latency_ps']:.4g} ps before the dummy "
                             f"line crossed vdet")
        if values["detector_trip_strobe_ps"] <= values["detector_trip_latency_ps"]:
            raise BenchError(f"{sample}: the strobe comes {values['detector_trip_strobe_ps']:.4g} ps after the "
                             f"release, within the detector's own latency of "
                             f"{values['detector_trip_latency_ps']:.4g} ps")
    trips = [values["detector_trip_level_v"] for values in runs]
    latencies = [values["detector_trip_latency_ps"] for values in runs]
    strobes = [values["detector_trip_strobe_ps"] for values in runs]
    trip_mean, trip_sigma = sample_sigma(trips)
    latency_mean, latency_sigma = sample_sigma(latencies)
    _, strobe_sigma = sample_sigma(strobes)
    return {"detector_level_mean_v": trip_mean,
            "detector_level_sigma_mv": 1000 * trip_sigma,
            "detector_level_high_v": max(trips),
            "detector_latency_mean_ps": latency_mean,
            "detector_latency_sigma_ps": latency_sigma,
            "detector_latency_worst_ps": max(latencies),
            "detector_strobe_sigma_ps": strobe_sigma,
            "detector_trip_samples": float(len(runs))}


def trip_predicted(name, prediction, sizes):
    return {"detector_latency_mean_ps": prediction["latency_ps"],
            "detector_level_sigma_mv": prediction["sigma"]["detector_mv"],
            "detector_strobe_sigma_ps": prediction["sigma"]["strobe_ps"]}


BENCHES = (Bench("detector", "detector.sp", PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"),
                 fields=fields, figures=figures, predicted=predicted,
                 units={"detector_trip_v": "V", "detector_latency_ps": "ps", "detector_strobe_ps": "ps",
                        "detector_energy_fj": "fJ", "detector_cells_ff": "fF", "detector_added_ff": "fF"}),
           Bench("detector_offset", "detector_offset.sp", OFFSET_PRINTS, ("tt", "ff_hot"), seeds=OFFSET_SEEDS,
                 quick_seeds=(1, 2), fields=offset_fields, figures=offset_figures, predicted=offset_predicted,
                 units={"detector_trip_mean_v": "V", "detector_sigma_mv": "mV", "detector_trip_worst_mv": "mV",
                        "detector_offset_samples": ""}),
           Bench("detector_trip", "detector_trip.sp", TRIP_PRINTS, ("tt", "ss_hot", "ff_cold", "ff_hot"),
                 seeds=TRIP_SEEDS, quick_seeds=(1, 2), fields=trip_fields, figures=trip_figures,
                 predicted=trip_predicted,
                 units={"detector_level_mean_v": "V", "detector_level_sigma_mv": "mV", "detector_level_high_v": "V",
                        "detector_latency_mean_ps": "ps", "detector_latency_sigma_ps": "ps",
                        "detector_latency_worst_ps": "ps", "detector_strobe_sigma_ps": "ps",
                        "detector_trip_samples": ""}))
