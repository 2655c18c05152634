import math
from pathlib import Path

import pytest

from tcam import equations, spec
from tcam.benches import bench
from tcam.benches.bench import Bench, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "periphery_bench"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
PRINTS = ("known_energy_fj", "known_label")


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(bench, "BENCH_FOLDER", CASES)


def conditions():
    return spec.load_limits(LIMITS).conditions()


def tt():
    return spec.load_limits(LIMITS).corner("tt")


def sizes():
    return spec.load_sizes(SIZES)


def lines():
    return equations.load_lines(LINES).at("tt", 0.4)


def known(cap=10.0, label=7):
    return Bench("known", "known.sp", PRINTS, ("tt",), fields=lambda c, s, l: {"cap": cap, "label": label})


# DECKS
def test_render_fills_the_condition(cases):
    text = bench.render(known(), tt(), sizes(), lines())
    assert ".lib cornerMOSlv.lib mos_tt\n" in text
    assert "Vvdd vdd 0 1.08" in text and ".temp 27" in text and "top 0 10f" in text


def test_render_takes_the_mismatch_section_with_a_seed(cases):
    deck = Bench("seeded", "seeded.sp", ("known_label",), ("tt",), seeds=(3,), quick_seeds=(3,))
    ss = spec.load_limits(LIMITS).corner("ss_hot")
    text = bench.render(deck, ss, sizes(), lines(), seed=3)
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in text and ".option seed=3" in text
    assert f"known_label = {sizes().part('charge', 'w')['w']:.6g}" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".lib cornerMOSlv.lib mos_tt\n", ""), "exactly one '.lib cornerMOSlv.lib mos_tt'"),
    (lambda text: text.replace(".include periphery.spice", ".include periphery.spice\n.include periphery.spice"),
     "include periphery.spice exactly once, found 2"),
    (lambda text: text.replace(".include periphery.spice", ""), "include periphery.spice exactly once, found 0"),
    (lambda text: text.replace("{vdd}", "1.08"), "never uses {vdd}"),
    (lambda text: text.replace("{cap}", "{size.charge.nokit}"), "uses {size.charge.nokit}"),
    (lambda text: text.replace("{cap}", "{line.nokit_ff}"), "uses {line.nokit_ff}"),
])
def test_render_refuses_a_bad_deck(tmp_path, monkeypatch, edit, message):
    (tmp_path / "known.sp").write_text(edit((CASES / "known.sp").read_text()))
    monkeypatch.setattr(bench, "BENCH_FOLDER", tmp_path)
    with pytest.raises(BenchError, match=message):
        bench.render(known(), tt(), sizes(), lines())


def test_render_refuses_a_missing_deck(cases):
    with pytest.raises(BenchError, match="does not exist"):
        bench.render(Bench("none", "none.sp", PRINTS, ("tt",)), tt(), sizes(), lines())


def test_render_refuses_a_seeded_run_of_a_deck_without_a_seed(cases):
    with pytest.raises(BenchError, match="never uses {seed}"):
        bench.render(known(), tt(), sizes(), lines(), seed=1)


@pytest.mark.parametrize("value", [math.nan, math.inf, "10", True])
def test_render_refuses_a_field_that_is_no_number(cases, value):
    with pytest.raises(BenchError, match="not a finite number"):
        bench.render(known(cap=value), tt(), sizes(), lines())


def test_render_leaves_spice_expressions_alone(tmp_path, monkeypatch):
    deck = (CASES / "known.sp").read_text().replace("Ccap top 0 {cap}f", ".param half = {cap/2}\nCcap top 0 {half}f")
    (tmp_path / "known.sp").write_text(deck)
    monkeypatch.setattr(bench, "BENCH_FOLDER", tmp_path)
    text = bench.render(known(), tt(), sizes(), lines())
    assert ".param half = {cap/2}\nCcap top 0 {half}f" in text


def test_control_section():
    text = bench.control_section(CASES / "known.sp")
    assert text.startswith(".control\n") and text.rstrip().endswith(".endc")
    assert "known_energy_fj" in text


def test_control_section_refuses_two_or_none(tmp_path):
    deck = tmp_path / "deck.sp"
    block = (CASES / "known.sp").read_text()
    deck.write_text(block + bench.control_section(CASES / "known.sp"))
    with pytest.raises(BenchError, match="found 2"):
        bench.control_section(deck)
    deck.write_text("title\nR1 a 0 1\n.end\n")
    with pytest.raises(BenchError, match="found 0"):
        bench.control_section(deck)


# PLANS
def test_plan_runs_the_quick_seeds_only(cases, tmp_path):
    deck = Bench("seeded", "seeded.sp", ("known_label",), ("tt", "ff_hot"), seeds=(1, 2, 3), quick_seeds=(2,))
    table = equations.load_lines(LINES)
    quick = bench.plan([deck], conditions(), sizes(), table, tmp_path, quick=True)
    assert [(run.condition, run.seed) for run, _, _ in quick] == [("tt", 2)]
    full = bench.plan([deck], conditions(), sizes(), table, tmp_path)
    assert [(run.condition, run.seed) for run, _, _ in full] == [
        ("tt", 1), ("tt", 2), ("tt", 3), ("ff_hot", 1), ("ff_hot", 2), ("ff_hot", 3)]
    assert len({folder for _, folder, _ in full}) == 6


@pytest.mark.parametrize("quick_seeds", [(), (4,)])
def test_plan_refuses_quick_seeds_outside_the_seeds(cases, tmp_path, quick_seeds):
    deck = Bench("seeded", "seeded.sp", ("known_label",), ("tt",), seeds=(1, 2, 3), quick_seeds=quick_seeds)
    with pytest.raises(BenchError, match="no quick seeds"):
        bench.plan([deck], conditions(), sizes(), equations.load_lines(LINES), tmp_path, quick=True)


def test_plan_refuses_an_unknown_condition(cases, tmp_path):
    with pytest.raises(BenchError, match="condition 'nokit_hot'"):
        bench.plan([Bench("known", "known.sp", PRINTS, ("nokit_hot",))], conditions(), sizes(),
                   equations.load_lines(LINES), tmp_path)


# RUNS
def test_run_measures_a_known_capacitor(cases, tmp_path):
    found = bench.run([known(cap=20.0)], conditions(), sizes(), equations.load_lines(LINES), tmp_path, workers=1)
    energy = found["known"]["tt"][0]["known_energy_fj"]
    assert energy == pytest.approx(20.0 * 1.08 ** 2, rel=0.01)
    assert (tmp_path / "known" / "tt" / "periphery.spice").is_file()


@pytest.mark.parametrize("deck, message", [("garbled.sp", "is not a number"), ("twice.sp", "printed 2")])
def test_run_refuses_a_garbled_or_repeated_print(cases, tmp_path, deck, message):
    with pytest.raises(BenchError, match=message):
        bench.run([Bench("bad", deck, PRINTS, ("tt",))], conditions(), sizes(), equations.load_lines(LINES),
                  tmp_path, workers=1)


def test_run_refuses_a_missing_print(cases, tmp_path):
    with pytest.raises(BenchError, match="printed 0 'known_delay_ps' lines"):
        deck = Bench("known", "known.sp", PRINTS + ("known_delay_ps",), ("tt",),
                     fields=lambda c, s, l: {"cap": 1, "label": 1})
        bench.run([deck], conditions(), sizes(), equations.load_lines(LINES), tmp_path, workers=1)


# PREDICTION AND TABLE
def test_prediction_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bench.load_prediction(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[design\n")
    with pytest.raises(BenchError, match="not valid TOML"):
        bench.load_prediction(tmp_path / "bad.toml")
    (tmp_path / "empty.toml").write_text("[design]\nvref = 0.15\n")
    with pytest.raises(BenchError, match="no \\[design\\] or \\[condition"):
        bench.load_prediction(tmp_path / "empty.toml")
    with pytest.raises(BenchError, match="no condition 'nokit'"):
        bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "nokit")


def test_rows_flag_a_figure_just_past_ten_percent_either_way():
    deck = Bench("known", "known.sp", ("a", "b", "c", "d"), ("tt",),
                 predicted=lambda name, figures, sizes: {"a": 100.0, "b": 100.0, "c": 100.0})
    prediction = {"condition": {"tt": {}}, "design": {}}
    found = {"known": {"tt": {"a": 110.5, "b": 89.5, "c": 109.5, "d": 3.0}}}
    table = bench.rows([deck], found, prediction, None)
    offs = {row.figure: row.off for row in table}
    assert offs["a"] == pytest.approx(0.105) and offs["b"] == pytest.approx(-0.105) and offs["d"] is None
    text = "\n".join(bench.table_lines(table))
    assert "| a |  | 110.5 | 100 | +10.5% (over 10%) |" in text
    assert "| b |  | 89.5 | 100 | -10.5% (over 10%) |" in text
    assert "| c |  | 109.5 | 100 | +9.5% |" in text
    assert "| d |  | 3 | none |  |" in text


def test_rows_refuse_a_prediction_of_a_figure_not_measured():
    deck = Bench("known", "known.sp", ("a",), ("tt",), predicted=lambda name, figures, sizes: {"b": 1.0})
    with pytest.raises(BenchError, match="predicts \\['b'\\]"):
        bench.rows([deck], {"known": {"tt": {"a": 1.0}}}, {"condition": {"tt": {}}, "design": {}}, None)


def test_sample_sigma_against_hand():
    # 1, 2 and 6: mean 3, squares 4 + 1 + 9 over two degrees of freedom
    mean, sigma = bench.sample_sigma([1.0, 2.0, 6.0])
    assert mean == 3.0 and sigma == pytest.approx(7 ** 0.5)
    assert bench.sample_sigma([6.0, 2.0, 1.0]) == (mean, sigma)


def test_sample_sigma_refuses_a_single_sample():
    with pytest.raises(bench.BenchError, match="1 samples give no sigma"):
        bench.sample_sigma([1.0])
