import math
from pathlib import Path

import pytest

from tcam import devices, equations, simulate, spec
from tcam.benches import comparator_sizing as sizing
from tcam.benches.bench import BenchError
from tcam.comparator import COMPARATOR_OFFSET_SCALE
from tcam.periphery.comparator import KEYS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
DEVICES = ROOT / "design" / "device_table.toml"
TABLE = ROOT / "design" / "comparator_sizings.toml"


def sizes():
    return spec.load_sizes(SIZES)


def good_text():
    return (CASES / "comparator_sizing_good.out").read_text()


def good_table():
    return (CASES / "comparator_sizing_table.toml").read_text()


def offset_run(offset, faults=0.0):
    return {"comparator_offset_mv": offset, "comparator_offset_up_mv": offset, "comparator_offset_down_mv": offset,
            "comparator_offset_step_mv": 0.5, "comparator_offset_band_mv": 0.5, "comparator_offset_undecided": 0.0,
            "comparator_offset_faults": faults}


# SIZINGS
def test_every_sizing_has_every_key():
    assert len(sizing.SIZINGS) >= 5
    for name, values in sizing.SIZINGS.items():
        assert set(values) == set(KEYS), name
        assert all(values[key] > 0 for key in KEYS), name


def test_today_is_the_committed_comparator():
    committed = sizes().part("comparator")
    assert sizing.SIZINGS["today"] == {key: committed[key] for key in KEYS}


def test_a_sizing_replaces_only_the_comparator():
    trial = sizing.with_comparator(sizes(), sizing.SIZINGS["scaled_2"])
    assert trial.part("comparator")["input_w"] == pytest.approx(1.6)
    assert trial.part("detector") == sizes().part("detector")
    assert sizes().part("comparator")["input_w"] == pytest.approx(0.8)


def test_a_sizing_without_a_key_is_refused():
    values = dict(sizing.TODAY)
    del values["reset_w"]
    with pytest.raises(BenchError, match="reset_w"):
        sizing.with_comparator(sizes(), values)


# PRINTED VALUES
def test_good_prints_parse():
    values = sizing.sizing_values(good_text(), 1.08, "the good log")
    assert values["comparator_delay_mismatch_ps"] == pytest.approx(404.014)


def test_a_missing_print_is_refused():
    text = "\n".join(line for line in good_text().splitlines() if not line.startswith("comparator_strobe_cap_ff"))
    with pytest.raises(BenchError, match="0 'comparator_strobe_cap_ff' lines"):
        sizing.sizing_values(text, 1.08, "the log")


@pytest.mark.parametrize("garbled", ["fast", "nan", ""])
def test_a_garbled_print_is_refused(garbled):
    text = good_text().replace("comparator_energy_match_hold_fj = 7.51497",
                               f"comparator_energy_match_hold_fj = {garbled}")
    with pytest.raises(BenchError, match="comparator_energy_match_hold_fj"):
        sizing.sizing_values(text, 1.08, "the log")


def test_a_wrong_decision_is_refused():
    text = good_text().replace("comparator_match_3_v = 4.56633E-08", "comparator_match_3_v = 1.08")
    with pytest.raises(BenchError, match="decision 3"):
        sizing.sizing_values(text, 1.08, "the log")


def test_a_negative_energy_is_refused():
    text = good_text().replace("comparator_energy_match_toggle_fj = 12.4517", "comparator_energy_match_toggle_fj = -1")
    with pytest.raises(BenchError, match="not positive"):
        sizing.sizing_values(text, 1.08, "the log")


def test_offset_prints_missing_or_garbled_are_refused():
    text = (CASES / "comparator_sizing_offset_good.out").read_text()
    prints = sizing.OFFSET_BENCH.prints
    assert simulate.printed(text, prints, BenchError, "the log")["comparator_offset_mv"] == 29.5
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("comparator_offset_faults"))
    with pytest.raises(BenchError, match="comparator_offset_faults"):
        simulate.printed(missing, prints, BenchError, "the log")
    garbled = text.replace("comparator_offset_mv = 29.5", "comparator_offset_mv = 29.5.1")
    with pytest.raises(BenchError, match="not a number"):
        simulate.printed(garbled, prints, BenchError, "the log")


# WORST OFFSET AND SIGMA
@pytest.mark.parametrize("offsets, worst", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0),
                                            ([-3.0, 5.0], 5.0), ([1.0, 2.0, -0.5], 2.0), ([-0.5, 2.0, 1.0], 2.0)])
def test_worst_offset_in_both_orders(offsets, worst):
    assert sizing.worst_offset(offsets) == worst


def test_no_offsets_have_no_worst():
    with pytest.raises(BenchError, match="no offset samples"):
        sizing.worst_offset([])


def test_offset_figures_count_faults_and_keep_their_offsets():
    found = sizing.offset_figures([offset_run(2.0), offset_run(-4.0, faults=1.0), offset_run(5.0)], "the runs")
    assert found["offset_worst_mv"] == 5.0
    assert found["offset_faulted_samples"] == 1
    assert found["offset_samples"] == 3
    assert found["offset_mean_mv"] == pytest.approx(1.0)
    assert found["offset_mv"] == pytest.approx(math.sqrt((1 + 25 + 16) / 2))


def test_one_offset_sample_has_no_sigma():
    with pytest.raises(BenchError, match="two or more"):
        sizing.offset_figures([offset_run(2.0)], "the runs")


# PELGROM AGAINST THE BENCH
@pytest.mark.parametrize("ratio", [0.8, 1.22, 1.6])
def test_pelgrom_ratio_inside(ratio):
    assert sizing.check_pelgrom(10.0 * ratio, 10.0, "here") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.79, 1.61, 2 * COMPARATOR_OFFSET_SCALE, COMPARATOR_OFFSET_SCALE / 2])
def test_pelgrom_ratio_outside(ratio):
    with pytest.raises(BenchError, match="times the Pelgrom sum"):
        sizing.check_pelgrom(10.0 * ratio, 10.0, "here")


def test_committed_table_offset_against_pelgrom_today_at_tt():
    table = sizing.load_table(TABLE)
    figures = table["today"]["tt"]
    assert figures["offset_samples"] == len(sizing.OFFSET_BENCH.seeds)
    sizing.check_pelgrom(figures["offset_mv"], figures["pelgrom_mv"], "today at tt")


def test_committed_table_has_every_sizing():
    table = sizing.load_table(TABLE)
    assert set(table) == set(sizing.SIZINGS)
    for name, values in sizing.SIZINGS.items():
        assert table[name]["sizes"] == pytest.approx(values), name


# TABLE FILE
def test_good_table_loads(tmp_path):
    table = sizing.load_table(CASES / "comparator_sizing_table.toml")
    assert table["today"]["tt"]["offset_mv"] == pytest.approx(23.16)
    assert table["today"]["ff_hot"]["offset_faulted_samples"] == 0
    assert "offset_mv" not in table["today"]["ss_hot"]


def refused(tmp_path, text, match):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingTableError, match=match):
        sizing.load_table(path)


def test_table_without_a_sizing_key_is_refused(tmp_path):
    refused(tmp_path, good_table().replace("tail_w = 0.600\n", ""), r"\[sizing.today\] has no tail_w")


def test_table_without_a_condition_is_refused(tmp_path):
    text = good_table()
    start = text.index("[sizing.today.ff_cold]")
    end = text.index("[sizing.today.ff_hot]")
    refused(tmp_path, text[:start] + text[end:], "has no condition ff_cold")


def test_table_without_an_offset_at_ff_hot_is_refused(tmp_path):
    text = good_table()
    head, tail = text.split("[sizing.today.ff_hot]")
    refused(tmp_path, head + "[sizing.today.ff_hot]" + tail.replace("offset_mv = 33.41\n", ""),
            r"\[sizing.today.ff_hot\] has no offset_mv")


@pytest.mark.parametrize("old, new", [("energy_fj = 7.682", 'energy_fj = "7.682"'),
                                      ("energy_fj = 7.682", "energy_fj = nan"),
                                      ("energy_fj = 7.682", "energy_fj = -7.682"),
                                      ("energy_fj = 7.682", "energy_fj = true"),
                                      ("offset_samples = 2", "offset_samples = 1"),
                                      ("offset_faulted_samples = 0", "offset_faulted_samples = 0.5"),
                                      ("input_w = 0.800", "input_w = 0.8.0")])
def test_table_with_a_garbled_value_is_refused(tmp_path, old, new):
    text = good_table()
    assert old in text
    refused(tmp_path, text.replace(old, new, 1), "is not|not valid TOML")


def test_table_without_sizings_is_refused(tmp_path):
    refused(tmp_path, "# nothing\n", "no \\[sizing")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(sizing.SizingTableError, match="does not exist"):
        sizing.load_table(tmp_path / "none.toml")


def test_written_table_reads_back(tmp_path):
    found = sizing.load_table(CASES / "comparator_sizing_table.toml")
    figures = {name: {condition: found["today"][condition] for condition in sizing.CONDITIONS}
               for name in ("today",)}
    path = tmp_path / "table.toml"
    path.write_text(sizing.table_text({"today": sizing.TODAY}, figures, ["written by a test"]))
    again = sizing.load_table(path)
    assert again["today"]["ff_hot"]["offset_worst_mv"] == pytest.approx(47)
    assert path.read_text().startswith("# written by a test\n")


# NGSPICE AT TT
def test_today_at_tt_matches_the_device_table_pelgrom(tmp_path):
    tt = next(condition for condition in spec.load_limits(LIMITS).conditions() if condition.name == "tt")
    table = devices.load_table(DEVICES)
    found = sizing.run({"today": sizing.TODAY}, (tt,), sizes(), equations.load_lines(LINES), table.mismatch,
                       tmp_path, seeds=(), workers=1)
    figures = found["today"]["tt"]
    assert "offset_mv" not in figures
    assert figures["delay_ps"] > 0 and figures["energy_toggle_fj"] > figures["energy_fj"] > 0
    expected = table.condition("tt")["comparator_offset_mv"] / COMPARATOR_OFFSET_SCALE
    assert figures["pelgrom_mv"] == pytest.approx(expected, rel=0.02)
