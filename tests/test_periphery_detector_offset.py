from pathlib import Path

import pytest

from tcam import devices, equations, simulate, spec
from tcam.benches import bench, detector
from tcam.benches.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
TABLE = ROOT / "design" / "device_table.toml"
DECK = bench.BENCH_FOLDER / "detector_offset.sp"
BENCH = next(item for item in detector.BENCHES if item.name == "detector_offset")


def sizes():
    return spec.load_sizes(SIZES)


def condition(name="tt"):
    return next(item for item in spec.load_limits(LIMITS).conditions() if item.name == name)


def vdet():
    sense = sizes().part("sense", "vref", "detector_fraction")
    return sense["detector_fraction"] * sense["vref"]


def floor():
    sigma = detector.inverter_sigma_mv(sizes(), devices.load_table(TABLE).mismatch)
    return vdet() - detector.EARLY_SIGMAS * sigma / 1000


def sample(trip, fell=1.0):
    return {"detector_offset_fell": fell, "detector_offset_trip_v": trip}


def figures(runs):
    return detector.offset_figures(condition(), runs, sizes(), TABLE)


def known_deck(start="1.08", end="0", at="10.7e-9"):
    text = (CASES / "periphery_detector_offset_known.sp").read_text()
    text = text.replace("{strobe_start}", start).replace("{strobe_end}", end)
    text = text.replace("{strobe_at - 10p}", f"{{{at} - 10p}}").replace("{strobe_at + 10p}", f"{{{at} + 10p}}")
    return text + bench.control_section(DECK) + ".end\n"


def run_known(tmp_path, text):
    outputs = simulate.run_batch({"known": (tmp_path / "known", text)}, BenchError, workers=1)
    return simulate.printed(outputs["known"], detector.OFFSET_PRINTS, BenchError, "the known-answer deck")


# BENCH ENTRY
def test_forty_seeds_at_tt_and_ff_hot_and_two_quick():
    assert BENCH.conditions == ("tt", "ff_hot")
    assert BENCH.seeds == tuple(range(1, 41))
    assert BENCH.quick == ("tt",) and BENCH.quick_seeds == (1, 2)


def test_prediction_is_the_formula_sigma():
    assert detector.offset_predicted("tt", {"sigma": {"detector_mv": 11.48}, "v_detector": 0.1}, sizes()) == \
        {"detector_sigma_mv": 11.48}


def test_inverter_sigma_from_the_kit_coefficients():
    mismatch = {"nmos_avt_mv_um": 3.9, "pmos_avt_mv_um": 2.2}
    s = sizes().part("detector", "inverter_n_w", "inverter_p_w", "l")
    n = 3.9 / (s["inverter_n_w"] * s["l"]) ** 0.5
    p = 2.2 / (s["inverter_p_w"] * s["l"]) ** 0.5
    assert detector.inverter_sigma_mv(sizes(), mismatch) == pytest.approx((n * n + p * p) ** 0.5 / 2)


# MEASUREMENT LINES
def test_known_ramp_and_trip_level(tmp_path):
    values = run_known(tmp_path, known_deck())
    assert values["detector_offset_fell"] == 1
    assert values["detector_offset_trip_v"] == pytest.approx(0.102, abs=0.0005)


@pytest.mark.parametrize("start, end", [("0", "1.08"), ("1.08", "1.08"), ("0", "0")],
                         ids=["rising", "never falls", "low from the start"])
def test_a_strobe_that_does_not_fall_is_refused(tmp_path, start, end):
    values = run_known(tmp_path, known_deck(start, end))
    assert values["detector_offset_fell"] == 0
    with pytest.raises(BenchError, match="low at the release or never fell"):
        figures([values, sample(vdet())])


def test_a_fire_at_the_release_is_refused(tmp_path):
    values = run_known(tmp_path, known_deck(at="0.6e-9"))
    assert values["detector_offset_trip_v"] == pytest.approx(0.001, abs=0.0005)
    with pytest.raises(BenchError, match="below"):
        figures([sample(vdet()), values])


# FIGURES
def test_mean_sigma_and_count():
    found = figures([sample(0.100), sample(0.104), sample(0.108)])
    assert found["detector_trip_mean_v"] == pytest.approx(0.104)
    assert found["detector_sigma_mv"] == pytest.approx(4.0)
    assert found["detector_offset_samples"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_larger_distance_from_vdet_in_either_order(order):
    trips = [vdet() + 0.020, vdet() - 0.030][::order]
    assert figures([sample(trip) for trip in trips])["detector_trip_worst_mv"] == pytest.approx(30.0)
    trips = [vdet() - 0.020, vdet() + 0.030][::order]
    assert figures([sample(trip) for trip in trips])["detector_trip_worst_mv"] == pytest.approx(30.0)


def test_early_fire_limit():
    assert 0 < floor() < vdet()
    figures([sample(vdet()), sample(floor() + 1e-6)])
    with pytest.raises(BenchError, match="below"):
        figures([sample(vdet()), sample(floor() - 1e-6)])


def test_one_sample_has_no_sigma():
    with pytest.raises(BenchError, match="two or more"):
        figures([sample(vdet())])


@pytest.mark.parametrize("case, message", [
    ("periphery_detector_offset_missing.out", "0 'detector_offset_trip_v' lines"),
    ("periphery_detector_offset_garbled.out", "not a number"),
])
def test_missing_or_garbled_print_fails(case, message):
    with pytest.raises(BenchError, match=message):
        simulate.printed((CASES / case).read_text(), detector.OFFSET_PRINTS, BenchError, case)


# BENCH
def test_quick_run_at_tt(tmp_path):
    conditions = spec.load_limits(LIMITS).conditions()
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    grouped = bench.run((BENCH,), conditions, sizes(), lines, tmp_path, quick=True, workers=1)
    assert len(grouped["detector_offset"]["tt"]) == 2
    found = bench.figures((BENCH,), conditions, sizes(), grouped)["detector_offset"]["tt"]
    assert vdet() < found["detector_trip_mean_v"] < vdet() + 0.03
    assert 0 < found["detector_sigma_mv"] < 20
    assert found["detector_trip_worst_mv"] < 40


# TRIP ON THE LINE'S OWN SLOPE
TRIP_BENCH = next(item for item in detector.BENCHES if item.name == "detector_trip")
TRIP_DECK = bench.BENCH_FOLDER / "detector_trip.sp"


def trip_sample(level, latency=400.0, strobe=600.0, fell=1.0):
    return {"detector_trip_fell": fell, "detector_trip_level_v": level, "detector_trip_latency_ps": latency,
            "detector_trip_strobe_ps": strobe}


def trip_figures(runs, name="tt"):
    return detector.trip_figures(condition(name), runs, sizes())


def trip_known_deck(start="1.08", end="0", at="1.1e-9"):
    text = (CASES / "periphery_detector_trip_known.sp").read_text()
    text = text.replace("{strobe_start}", start).replace("{strobe_end}", end)
    text = text.replace("{strobe_at - 10p}", f"{{{at} - 10p}}").replace("{strobe_at + 10p}", f"{{{at} + 10p}}")
    return text + bench.control_section(TRIP_DECK) + ".end\n"


def run_trip_known(tmp_path, text):
    outputs = simulate.run_batch({"known": (tmp_path / "known", text)}, BenchError, workers=1)
    return simulate.printed(outputs["known"], detector.TRIP_PRINTS, BenchError, "the known-answer deck")


def test_trip_bench_runs_forty_seeds_at_the_four_corners():
    assert TRIP_BENCH.conditions == ("tt", "ss_hot", "ff_cold", "ff_hot")
    assert TRIP_BENCH.seeds == tuple(range(1, 41))
    assert TRIP_BENCH.quick == ("tt",) and TRIP_BENCH.quick_seeds == (1, 2)


def test_trip_known_level_latency_and_strobe_time(tmp_path):
    values = run_trip_known(tmp_path, trip_known_deck())
    assert values["detector_trip_fell"] == 1
    assert values["detector_trip_level_v"] == pytest.approx(0.25, abs=0.002)
    assert values["detector_trip_latency_ps"] == pytest.approx(300, abs=2)
    assert values["detector_trip_strobe_ps"] == pytest.approx(600, abs=2)


@pytest.mark.parametrize("start, end", [("0", "1.08"), ("1.08", "1.08"), ("0", "0")],
                         ids=["rising", "never falls", "low from the start"])
def test_trip_strobe_that_does_not_fall_is_refused(tmp_path, start, end):
    values = run_trip_known(tmp_path, trip_known_deck(start, end))
    assert values["detector_trip_fell"] == 0
    with pytest.raises(BenchError, match="low at the release or never fell"):
        trip_figures([values, trip_sample(0.25)])


def test_trip_strobe_before_the_crossing_is_refused(tmp_path):
    values = run_trip_known(tmp_path, trip_known_deck(at="0.7e-9"))
    assert values["detector_trip_latency_ps"] == pytest.approx(-100, abs=2)
    with pytest.raises(BenchError, match="outside vdet|before the dummy"):
        trip_figures([trip_sample(0.25), values])


def test_trip_mean_sigma_and_count():
    found = trip_figures([trip_sample(0.250, 400.0, 600.0), trip_sample(0.254, 410.0, 615.0),
                          trip_sample(0.258, 420.0, 630.0)])
    assert found["detector_level_mean_v"] == pytest.approx(0.254)
    assert found["detector_level_sigma_mv"] == pytest.approx(4.0)
    assert found["detector_latency_mean_ps"] == pytest.approx(410.0)
    assert found["detector_latency_sigma_ps"] == pytest.approx(10.0)
    assert found["detector_strobe_sigma_ps"] == pytest.approx(15.0)
    assert found["detector_trip_samples"] == 3


@pytest.mark.parametrize("order", [1, -1])
def test_trip_highest_level_and_longest_latency_in_either_order(order):
    runs = [trip_sample(0.26, 450.0, 650.0), trip_sample(0.28, 430.0, 640.0)][::order]
    found = trip_figures(runs)
    assert found["detector_level_high_v"] == pytest.approx(0.28)
    assert found["detector_latency_worst_ps"] == pytest.approx(450.0)


def test_trip_limits_just_inside_and_just_past():
    level = vdet()
    good = trip_sample(0.25)
    trip_figures([good, trip_sample(level + 1e-6)])
    trip_figures([good, trip_sample(0.25, latency=1e-3)])
    trip_figures([good, trip_sample(0.25, latency=400.0, strobe=400.001)])
    trip_figures([good, trip_sample(condition().vdd - 1e-6)])
    for bad in (trip_sample(level), trip_sample(level - 1e-6), trip_sample(condition().vdd),
                trip_sample(0.25, latency=0.0), trip_sample(0.25, latency=400.0, strobe=400.0),
                trip_sample(0.25, fell=0.0)):
        with pytest.raises(BenchError):
            trip_figures([good, bad])


def test_trip_one_sample_has_no_sigma():
    with pytest.raises(BenchError, match="two or more"):
        trip_figures([trip_sample(0.25)])


@pytest.mark.parametrize("case, message", [
    ("periphery_detector_trip_missing.out", "0 'detector_trip_latency_ps' lines"),
    ("periphery_detector_trip_garbled.out", "not a number"),
])
def test_trip_missing_or_garbled_print_fails(case, message):
    with pytest.raises(BenchError, match=message):
        simulate.printed((CASES / case).read_text(), detector.TRIP_PRINTS, BenchError, case)


def test_trip_prediction_names_the_equations_figures():
    prediction = {"latency_ps": 480.0, "sigma": {"detector_mv": 3.0, "strobe_ps": 8.0}}
    assert detector.trip_predicted("tt", prediction, sizes()) == {
        "detector_latency_mean_ps": 480.0, "detector_level_sigma_mv": 3.0, "detector_strobe_sigma_ps": 8.0}


def test_trip_quick_run_at_tt(tmp_path):
    conditions = spec.load_limits(LIMITS).conditions()
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    grouped = bench.run((TRIP_BENCH,), conditions, sizes(), lines, tmp_path, quick=True, workers=1)
    assert len(grouped["detector_trip"]["tt"]) == 2
    found = bench.figures((TRIP_BENCH,), conditions, sizes(), grouped)["detector_trip"]["tt"]
    assert vdet() < found["detector_level_mean_v"] < 0.5
    assert 0 < found["detector_latency_mean_ps"] < 1000
    assert 0 < found["detector_level_sigma_mv"] < 50
