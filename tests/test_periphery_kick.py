import re
from pathlib import Path

import pytest

from tcam import equations, simulate, spec
from tcam.benches import bench, kick

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = kick.BENCHES[0]
TT = spec.Corner("tt", "tt", 1.08, 27.0)


def sizes():
    return spec.load_sizes(ROOT / "design" / "sizes.toml")


def case_values(case):
    return simulate.printed((CASES / case).read_text(), BENCH.prints, bench.BenchError, case)


def good(**changes):
    return {**case_values("periphery_bias_kick_good.out"), **changes}


def test_quick_run_at_tt(tmp_path):
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    grouped = bench.run(kick.BENCHES, limits.conditions(), sizes(), lines, tmp_path, quick=True, workers=1)
    found = bench.figures(kick.BENCHES, limits.conditions(), sizes(), grouped)["kick"]["tt"]
    assert 0.12 < found["vref_v"] < 0.18
    assert 5 < abs(found["kick_ml_mv"]) < 60
    assert abs(found["kick_ref_mv"]) < 30
    assert abs(found["vref_drift_mv"]) < 5


# PRINTS
def test_good_case_gives_its_figures():
    found = kick.figures(TT, [good()], sizes())
    assert set(found) == {"kick_ml_mv", "kick_ml_match_mv", "kick_ml_mismatch_mv", "kick_ref_mv", "kick_match_mv",
                          "kick_mismatch_mv", "kick_mv", "vref_step_mv", "vref_drift_mv", "vref_v"}
    values = good()
    before = [values[f"kick_ref_before_v_{search}"] for search in range(1, kick.SEARCHES + 1)]
    assert found["vref_drift_mv"] == pytest.approx(1000 * (before[-1] - before[0]) / (kick.SEARCHES - 1))
    assert found["vref_v"] == before[0]


@pytest.mark.parametrize("case, message", [
    ("periphery_bias_kick_missing.out", "printed 0 'kick_ml_mv_2_5' lines"),
    ("periphery_bias_kick_garbled.out", "kick_ref_mv_3 = '-4.1.7'"),
])
def test_bad_print_fails(case, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        case_values(case)


def test_match_edge_while_clk_is_low_fails():
    with pytest.raises(bench.BenchError, match="MATCH of word 5 changed 1 times while CLK was low"):
        kick.figures(TT, [case_values("periphery_bias_kick_early.out")], sizes())


@pytest.mark.parametrize("edges", [3, 2])
def test_edges_of_the_decisions_pass(edges):
    kick.figures(TT, [good(kick_edges_2=edges)], sizes())


@pytest.mark.parametrize("edges", [4, 1])
def test_glitch_or_lost_edge_fails(edges):
    with pytest.raises(bench.BenchError, match=f"word 2 has {edges} edges over 4 searches, where its decisions change 2"):
        kick.figures(TT, [good(kick_edges_2=edges)], sizes())


def test_wrong_run_count_fails():
    with pytest.raises(bench.BenchError, match="2 runs at tt"):
        kick.figures(TT, [good(), good()], sizes())


# DECISIONS
def test_matching_line_below_vref_fails():
    kick.figures(TT, [good(kick_level_mv_1_1=0.001)], sizes())
    with pytest.raises(bench.BenchError, match="word 1 sits -0.001 mV from V_ref before strobe 1, on the wrong side"):
        kick.figures(TT, [good(kick_level_mv_1_1=-0.001)], sizes())


def test_mismatching_line_above_vref_fails():
    kick.figures(TT, [good(kick_level_mv_1_2=-0.001)], sizes())
    with pytest.raises(bench.BenchError, match="word 2 sits 0.001 mV .* for a mismatch"):
        kick.figures(TT, [good(kick_level_mv_1_2=0.001)], sizes())


def test_match_output_off_its_rail_fails():
    limit = 0.1 * TT.vdd
    kick.figures(TT, [good(kick_match_v_3_2=limit - 0.001, kick_match_v_3_0=TT.vdd - limit + 0.001)], sizes())
    with pytest.raises(bench.BenchError, match="MATCH of word 2 reads .* after search 3, which should be a mismatch"):
        kick.figures(TT, [good(kick_match_v_3_2=limit + 0.001)], sizes())
    with pytest.raises(bench.BenchError, match="MATCH of the dummy line reads .* should be a match"):
        kick.figures(TT, [good(kick_match_v_3_0=TT.vdd - limit - 0.001)], sizes())


# WORST PICKS
def test_worst_keeps_the_sign_in_either_order():
    assert kick.worst([1.0, -3.0]) == -3.0
    assert kick.worst([-3.0, 1.0]) == -3.0
    assert kick.worst([3.0, -1.0]) == 3.0
    assert kick.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(bench.BenchError, match="no values"):
        kick.worst([])


@pytest.mark.parametrize("first, second", [(-40.0, 30.0), (30.0, -40.0)])
def test_reference_kick_is_the_largest_of_the_searches(first, second):
    found = kick.figures(TT, [good(kick_ref_mv_1=first, kick_ref_mv_4=second, kick_ref_mv_2=0.0, kick_ref_mv_3=0.0)],
                         sizes())
    assert found["kick_ref_mv"] == -40.0


@pytest.mark.parametrize("first, second", [(-90.0, 80.0), (80.0, -90.0)])
def test_line_kick_is_the_largest_of_the_lines(first, second):
    found = kick.figures(TT, [good(kick_ml_mv_3_1=first, kick_ml_mv_4_16=second)], sizes())
    assert found["kick_ml_mv"] == -90.0
    assert found["kick_ml_mismatch_mv"] == -90.0


def level_kicks(**changes):
    """The good case with every line kicked exactly as V_ref, then `changes` in mV over V_ref's kick."""
    values = good()
    for search in range(1, kick.SEARCHES + 1):
        for line in range(kick.LINES):
            values[f"kick_ml_mv_{search}_{line}"] = values[f"kick_ref_mv_{search}"]
    for name, value in changes.items():
        search = int(name.split("_")[3])
        values[name] = values[f"kick_ref_mv_{search}"] + value
    return values


@pytest.mark.parametrize("first, second", [(-6.0, 5.0), (5.0, -6.0)])
def test_kick_against_vref_on_matching_lines(first, second):
    found = kick.figures(TT, [level_kicks(kick_ml_mv_2_0=first, kick_ml_mv_2_5=second)], sizes())
    assert found["kick_match_mv"] == pytest.approx(-6.0)
    assert found["kick_mismatch_mv"] == pytest.approx(0.0)
    assert found["kick_mv"] == pytest.approx(-6.0)


@pytest.mark.parametrize("first, second", [(-6.0, 7.0), (7.0, -6.0)])
def test_kick_against_vref_on_either_side(first, second):
    # word 1 matches search 1 and word 2 does not
    found = kick.figures(TT, [level_kicks(kick_ml_mv_1_1=first, kick_ml_mv_1_2=second)], sizes())
    assert found["kick_match_mv"] == pytest.approx(first)
    assert found["kick_mismatch_mv"] == pytest.approx(second)
    assert found["kick_mv"] == pytest.approx(7.0)


@pytest.mark.parametrize("steps", [(0.0, 5.0, -7.0), (0.0, -7.0, 5.0)])
def test_reference_step_is_the_largest_change_between_strobes(steps):
    before = [0.15]
    for step in steps:
        before.append(before[-1] + step / 1000)
    changes = {f"kick_ref_before_v_{search}": value for search, value in enumerate(before, start=1)}
    found = kick.figures(TT, [good(**changes)], sizes())
    assert found["vref_step_mv"] == pytest.approx(-7.0)
    assert found["vref_drift_mv"] == pytest.approx(-2.0 / 3)


def test_prediction_without_line_levels_fails(tmp_path):
    text = (ROOT / "design" / "prediction.toml").read_text().replace("v_mismatch = ", "v_mismatch_elsewhere = ")
    (tmp_path / "prediction.toml").write_text(text)
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml").at("tt", sizes().compare.search_w)
    with pytest.raises(bench.BenchError, match="gives no v_mismatch at tt"):
        kick.fields(TT, sizes(), lines, table_path=ROOT / "design" / "device_table.toml",
                    prediction_path=tmp_path / "prediction.toml")
    found = kick.fields(TT, sizes(), lines, table_path=ROOT / "design" / "device_table.toml",
                        prediction_path=ROOT / "design" / "prediction.toml")
    assert found["line_ff"] == lines["ml_match_ff"] < found["charged_ff"]
