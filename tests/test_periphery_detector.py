import re
from pathlib import Path

import pytest

from tcam import periphery, simulate, spec
from tcam.benches import bench, detector

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
DECK = bench.BENCH_FOLDER / "detector.sp"


def known_deck(strobe_at="1.1n", strobe_end="0"):
    text = (CASES / "periphery_detector_known.sp").read_text()
    text = text.replace("{strobe_at - 10p}", f"{{{strobe_at.rstrip('n')}e-9 - 10p}}")
    text = text.replace("{strobe_at + 10p}", f"{{{strobe_at.rstrip('n')}e-9 + 10p}}")
    text = text.replace("{strobe_end}", strobe_end)
    return text + bench.control_section(DECK) + ".end\n"


def run_known(tmp_path, text):
    outputs = simulate.run_batch({"known": (tmp_path / "known", text)}, bench.BenchError, workers=1)
    return simulate.printed(outputs["known"], detector.PRINTS, bench.BenchError, "the known-answer deck")


# CIRCUITS
def test_dummy_word_has_a_cell_per_column_and_the_lead():
    sizes = spec.load_sizes(SIZES)
    text = periphery.detector.subckts(sizes)[0]
    assert text.startswith(".subckt tcam_dummy_word sl0 ")
    lead = sizes.part("sense", "lead_columns")["lead_columns"]
    assert len(re.findall(r" tcam_dummy$", text, flags=re.MULTILINE)) == sizes.array.bits + lead


def test_detector_ports_and_kit_devices_only():
    text = periphery.detector.subckts(spec.load_sizes(SIZES))[1]
    assert text.splitlines()[0] == ".subckt tcam_detector dml vdet clk strobeb vdd vss"
    body = text.splitlines()[1:-1]
    assert body and all(re.search(r" sg13_lv_[np]mos w=\S+u l=\S+u ng=1$", line) for line in body)
    assert not any(" m=" in line for line in body)


def test_coupling_capacitor_is_a_mos_device_between_the_plate_and_the_floating_input():
    text = periphery.detector.subckts(spec.load_sizes(SIZES))[1]
    coupling = next(line for line in text.splitlines() if line.startswith("Xcoupling "))
    assert coupling.split()[1:5] == ["plate", "input", "plate", "vss"]
    assert not any(" vbias " in line for line in text.splitlines()[1:-1])


def test_bench_runs_at_every_condition_the_low_supply_included():
    assert set(detector.BENCHES[0].conditions) == {"tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"}


# MEASUREMENT LINES
def test_known_skew_level_capacitance_and_energy(tmp_path):
    values = run_known(tmp_path, known_deck())
    assert values["detector_latency_ps"] == pytest.approx(300, abs=2)
    assert values["detector_strobe_ps"] == pytest.approx(600, abs=2)
    assert values["detector_trip_v"] == pytest.approx(0.25, abs=0.002)
    assert values["detector_cells_ff"] == pytest.approx(25, rel=0.01)
    assert values["detector_added_ff"] == pytest.approx(15, rel=0.02)
    assert values["detector_energy_fj"] == pytest.approx(10 * 1.08 * 1.08, rel=0.01)


def test_a_strobe_that_rises_fails(tmp_path):
    text = known_deck().replace("Vstrobe strobeb 0 pwl(0 1.08", "Vstrobe strobeb 0 pwl(0 0")
    text = text.replace("{1.1e-9 + 10p} 0)", "{1.1e-9 + 10p} 1.08)")
    with pytest.raises(bench.BenchError):
        run_known(tmp_path, text)


def test_a_strobe_before_the_crossing_fails_in_the_figures():
    sizes = spec.load_sizes(SIZES)
    condition = next(item for item in spec.load_limits().conditions() if item.name == "tt")
    good = {"detector_trip_v": 0.2, "detector_latency_ps": 300.0, "detector_strobe_ps": 600.0,
            "detector_energy_fj": 100.0, "detector_cells_ff": 28.0, "detector_added_ff": 15.0}
    assert detector.figures(condition, [good], sizes) == good
    for name, value in (("detector_latency_ps", -1.0), ("detector_strobe_ps", 299.0),
                        ("detector_trip_v", 0.101), ("detector_added_ff", -0.1), ("detector_energy_fj", 0.0)):
        with pytest.raises(bench.BenchError):
            detector.figures(condition, [{**good, name: value}], sizes)


def test_a_strobe_before_the_crossing_fails_from_the_deck(tmp_path):
    sizes = spec.load_sizes(SIZES)
    condition = next(item for item in spec.load_limits().conditions() if item.name == "tt")
    values = run_known(tmp_path, known_deck(strobe_at="0.7n"))
    assert values["detector_latency_ps"] == pytest.approx(-100, abs=2)
    with pytest.raises(bench.BenchError, match="when the detector fires|before the dummy line crosses"):
        detector.figures(condition, [values], sizes)


@pytest.mark.parametrize("text", ["detector_trip_v = 0.2\n", "detector_trip_v = 0.2\n" * 2 + "".join(
    f"{name} = 1\n" for name in detector.PRINTS[1:]), "".join(f"{name} = 1\n" for name in detector.PRINTS[1:])
    + "detector_trip_v = nan-ish\n"])
def test_missing_repeated_or_garbled_prints_fail(text):
    with pytest.raises(bench.BenchError):
        simulate.printed(text, detector.PRINTS, bench.BenchError, "a log")


# BENCH
def test_quick_run_at_tt(tmp_path):
    from tcam import equations
    sizes = spec.load_sizes(SIZES)
    conditions = spec.load_limits().conditions()
    lines = equations.load_lines("design/line_caps.toml")
    grouped = bench.run(detector.BENCHES, conditions, sizes, lines, tmp_path, quick=True, workers=1)
    found = bench.figures(detector.BENCHES, conditions, sizes, grouped)["detector"]["tt"]
    assert 0 < found["detector_latency_ps"] < found["detector_strobe_ps"] < 1500
    assert 20 < found["detector_cells_ff"] < 40
    assert 0 < found["detector_energy_fj"] < 300
