import sys
from pathlib import Path

import pytest

from tcam import equations, montecarlo, sizing, spec
from tcam.sizing import Check, SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent))
import test_equations as stand_in  # noqa: E402

MARGIN = Check("sense_margin", "margin_mv", 150.0, None, ("tt",), None, False)
DELAY = Check("search_delay", "delay_ns", None, 1.5, ("tt",), None, False)
WINDOW = Check("line_dummy_pct", "dummy_pct", -2.0, 2.0, ("tt",), None, False)


class Table:
    mismatch = stand_in.MISMATCH
    characterized = {"comparator": {"input_w": 0.6, "input_l": 0.26, "tail_w": 1.0}}

    def condition(self, name):
        return stand_in.DEVICE


def inputs():
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    rows, _ = sizing.checks(limits, ROOT / "signoff" / "tcam.toml")
    return sizing.Inputs(limits, Table(), equations.load_lines(ROOT / "design" / "line_caps.toml"),
                         stand_in.PARTS, rows)


# SLACK
@pytest.mark.parametrize("check, value, sign", [
    (MARGIN, 149.9, -1), (MARGIN, 150.1, 1),
    (DELAY, 1.501, -1), (DELAY, 1.499, 1),
    (WINDOW, 2.01, -1), (WINDOW, -2.01, -1), (WINDOW, 1.99, 1),
])
def test_slack_just_past_each_limit(check, value, sign):
    assert sizing.slack(check, value) * sign > 0


def test_slack_normalised():
    assert sizing.slack(MARGIN, 165.0) == pytest.approx(0.1)
    assert sizing.slack(DELAY, 1.2) == pytest.approx(0.2)


def test_slack_refuses_a_non_number():
    with pytest.raises(SizingError, match="not finite"):
        sizing.slack(MARGIN, float("nan"))


def test_least_both_orders():
    low, high = ("sense_margin", "ff_hot", -0.01, 148.5), ("search_delay", "ss_hot", 0.2, 1.2)
    assert sizing.least([low, high]) is low
    assert sizing.least([high, low]) is low
    with pytest.raises(SizingError):
        sizing.least([])


# ROWS
def test_rows_of_the_specification():
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    rows, skipped = sizing.checks(limits, ROOT / "signoff" / "tcam.toml")
    names = {row.row for row in rows}
    assert {"search_delay", "search_energy", "sense_margin", "search_errors_mc", "line_match_ff"} <= names
    assert set(skipped) == {"cell_area", "write_read_errors"}


def test_missing_configuration(tmp_path):
    limits = spec.load_limits(ROOT / "signoff" / "tcam.limits.toml")
    with pytest.raises(SizingError, match="does not exist"):
        sizing.checks(limits, tmp_path / "absent.toml")


def test_missing_condition_in_the_device_table():
    class Partial(Table):
        def condition(self, name):
            if name == "ff_hot":
                raise KeyError(name)
            return stand_in.DEVICE
    found = inputs()
    found.table = Partial()
    with pytest.raises(KeyError):
        sizing.evaluate(stand_in.DESIGN, found)


# SEARCH
def test_search_repeats_with_its_seed():
    found = inputs()
    required = montecarlo.required_sigma()
    first = sizing.optimise(found, stand_in.DESIGN, required, generations=2, label="first")
    second = sizing.optimise(found, stand_in.DESIGN, required, generations=2, label="second")
    assert first == second
    assert first[0].compare_w >= 0.4


def test_no_generations_keeps_the_design():
    found = inputs()
    required = montecarlo.required_sigma()
    design, score = sizing.optimise(found, stand_in.DESIGN, required, generations=0)
    assert design == sizing.snapped(stand_in.DESIGN)
    assert score == sizing.score(design, found, required)


def test_score_holds_our_own_rows():
    # a wider compare device breaks the measured match-line row of the drawn cell; the stand-in
    # carries a longer lead, so that the kick at the decision leaves its matching line above V_ref
    found = inputs()
    required = montecarlo.required_sigma()
    design = equations.Design(**{**stand_in.DESIGN.__dict__, "lead_columns": 8})
    wide = equations.with_width(design, 0.6)
    assert sizing.score(wide, found, required) < -1.0
    assert sizing.score(design, found, required) > -1.0


def test_fault_halves_the_cell_only():
    faulted = sizing.fault(stand_in.DESIGN)
    assert faulted.compare_w == pytest.approx(0.2)
    assert faulted.lead_columns == stand_in.DESIGN.lead_columns


# WRITING
def test_apply_writes_a_loadable_sizes_file(tmp_path):
    sizes = spec.load_sizes(ROOT / "design" / "sizes.toml")
    design = equations.Design(**{**stand_in.DESIGN.__dict__, "comparator_scale": 1.5, "driver_p_w": 1.1})
    chosen = sizing.apply(design, sizes, Table.characterized["comparator"], 2.4)
    path = tmp_path / "sizes.toml"
    path.write_text(spec.sizes_text(chosen, ["test"]))
    loaded = spec.load_sizes(path)
    assert loaded.periphery["comparator"]["input_w"] == pytest.approx(0.9)
    assert loaded.periphery["comparator"]["input_l"] == pytest.approx(0.26)
    assert loaded.periphery["driver"]["n_w"] == pytest.approx(0.55)
    assert loaded.periphery["sense"]["release"] == "setup"
    assert loaded.storage == sizes.storage


# REPORT
def test_report_gives_the_budget_the_floor_and_the_delay_parts():
    found = inputs()
    required = montecarlo.required_sigma()
    choice = sizing.choose(found, stand_in.DESIGN, required, generations=0)
    result = sizing.outcome(found, choice, required, [])
    text = "\n".join(sizing.tables(result, found))
    assert "| search-line drivers |" in text and "| 55 | 60 |" in text
    assert "| total (fJ per search) |" in text and "| 855 | 931 |" in text
    assert "| match-line floor (fJ) |" in text
    assert "| rows it fails |" in text
    for part in ("CLK pin buffer", "release", "race, release to the strobe", "comparator, strobe to MATCH"):
        assert f"| {part} |" in text
    # the floor is printed at every corner, and the prediction file carries it
    assert set(result.floors) == {corner.name for corner in found.limits.corners}
    assert "match_line_floor_fj = " in sizing.prediction_toml(result, found)


def test_report_refuses_a_specification_without_a_margin_limit():
    found = inputs()
    found.rows = [check for check in found.rows if check.key != "margin_mv"]
    required = montecarlo.required_sigma()
    choice = sizing.choose(found, stand_in.DESIGN, required, generations=0)
    with pytest.raises(SizingError, match="margin limit"):
        sizing.outcome(found, choice, required, [])


# COMPARATOR AND STROBE STUDY
def sizing_figures(offset, energy):
    return {"offset_mv": offset, "energy_fj": energy, "energy_toggle_fj": energy + 2.0, "delay_ps": 60.0,
            "input_cap_ff": 1.0, "strobe_cap_ff": 2.0, "kickback_fc": 0.5, "kickback_ml_fc": 0.5}


def sizings(*pairs):
    conditions = [corner.name for corner in inputs().limits.conditions()]
    return {name: {condition: sizing_figures(offset, energy) for condition in conditions}
            for name, offset, energy in pairs}


def test_sizing_table_puts_the_sizing_in_place():
    table = sizing.SizingTable(Table(), "wide", sizings(("wide", 7.0, 9.0))["wide"])
    device = table.condition("tt")
    assert device["comparator_offset_mv"] == 7.0 and device["comparator_energy_fj"] == 9.0
    assert device["comparator_strobe_cap_characterized_ff"] == stand_in.DEVICE["comparator_strobe_cap_ff"]
    assert table.mismatch is Table.mismatch


def test_sizing_table_refuses_a_missing_condition_or_figure():
    with pytest.raises(SizingError, match="no figures at ff_hot"):
        sizing.SizingTable(Table(), "short", {"tt": sizing_figures(7.0, 9.0)}).condition("ff_hot")
    figures = sizing_figures(7.0, 9.0)
    del figures["kickback_fc"]
    with pytest.raises(SizingError, match="has no kickback_fc"):
        sizing.SizingTable(Table(), "short", {"tt": figures}).condition("tt")


@pytest.mark.parametrize("order", [(("lean", 4.0, 5.0), ("wide", 4.0, 9.0)), (("wide", 4.0, 9.0), ("lean", 4.0, 5.0))])
def test_study_puts_the_cheaper_sizing_first_in_either_order(order):
    found = inputs()
    required = montecarlo.required_sigma()
    rows = sizing.study(found, stand_in.DESIGN, required, sizings(*order), generations=1)
    assert [row.sizing for row in rows] == ["lean", "wide"]
    # at equal offset the only difference is 17 decisions and two toggles of 4 fJ more
    assert rows[1].cost_fj - rows[0].cost_fj == pytest.approx(17 * 4.0, rel=0.2)


def test_study_refuses_an_empty_table():
    with pytest.raises(SizingError, match="no sizings"):
        sizing.study(inputs(), stand_in.DESIGN, montecarlo.required_sigma(), {})


def test_study_scales_the_unsampled_offsets_by_pelgrom():
    sampled = {**sizing_figures(10.0, 5.0), "pelgrom_mv": 8.0}
    unsampled = {key: value for key, value in sampled.items() if key != "offset_mv"}
    table = {"lean": {"tt": sampled, "ff_hot": {**sampled, "offset_mv": 14.0},
                      "ss_hot": {**unsampled, "pelgrom_mv": 12.0}, "ff_cold": {**unsampled, "pelgrom_mv": 4.0}}}
    found = sizing.study_sizings(table)["lean"]
    assert found["ss_hot"]["offset_mv"] == pytest.approx(15.0)
    assert found["ff_cold"]["offset_mv"] == pytest.approx(5.0)
    assert found["ff_hot"]["offset_mv"] == 14.0
    del table["lean"]["ff_cold"]
    with pytest.raises(SizingError, match="no figures at ff_cold"):
        sizing.study_sizings(table)
