import math
import re
from pathlib import Path

import pytest

from tcam import equations, kit, periphery, simulate, spec
from tcam.benches import bench, comparator
from tcam.benches.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
DECKS = ROOT / "benches" / "periphery"


def conditions():
    return spec.load_limits(LIMITS).conditions()


def tt():
    return next(condition for condition in conditions() if condition.name == "tt")


def sizes():
    return spec.load_sizes(SIZES)


def good_values():
    return simulate.printed((CASES / "periphery_comparator_good.out").read_text(), comparator.PRINTS, BenchError,
                            "the good log")


def offset_run(offset, up=None, down=None, faults=0.0, band=0.5):
    return {"comparator_offset_mv": offset,
            "comparator_offset_up_mv": offset if up is None else up,
            "comparator_offset_down_mv": offset if down is None else down,
            "comparator_offset_step_mv": 0.5, "comparator_offset_band_mv": band, "comparator_offset_undecided": 0.0,
            "comparator_offset_faults": faults}


# SUBCIRCUIT
def test_subcircuit_ports_and_sizes():
    text = periphery.comparator.subckts(sizes())[0]
    lines = text.splitlines()
    assert lines[0] == ".subckt tcam_comparator ml vref strobeb match vdd vss"
    assert lines[-1] == ".ends tcam_comparator"
    table = sizes().part("comparator")
    devices = {line.split()[0]: line for line in lines[1:-1]}
    assert len(devices) == 21
    assert "m=" not in text
    assert f"w={table['input_w']:g}u l={table['input_l']:g}u" in devices["Xinput_ml"]
    assert devices["Xinput_ml"].split()[1:5] == ["da", "ml", "tail", "vdd"]
    assert devices["Xinput_ref"].split()[1:5] == ["db", "vref", "tail", "vdd"]
    assert devices["Xtail"].split()[1:5] == ["tail", "strobeb", "vdd", "vdd"]
    assert devices["Xbuffer_p"].split()[1:5] == ["match", "qb", "vdd", "vdd"]
    assert all(line.split()[5] in (kit.NMOS, kit.PMOS) for line in devices.values())


def test_subcircuit_is_the_characterized_circuit():
    # The device table's deck holds the comparator inline, with its sizes as parameters
    deck = (ROOT / "benches" / "characterize" / "comparator.sp").read_text()
    body = re.search(r"^\.subckt comparator .*?$(.*?)^\.ends", deck, re.M | re.S).group(1)
    parameters = {"buffer_n_w": "latch_buffer_n_w", "buffer_p_w": "latch_buffer_p_w", "length": "l"}
    table = sizes().part("comparator")

    def size(text):
        name = text.strip("{}")
        return f"{table[parameters.get(name, name)]:g}u"

    characterized = set()
    for line in body.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model, w, l = line.split()
            nets = ["strobeb" if net == "strobe_b" else net for net in (drain, gate, source, bulk)]
            characterized.add((name, *nets, model, size(w.split("=")[1]), size(l.split("=")[1])))
    built = set()
    for line in periphery.comparator.subckts(sizes())[0].splitlines()[1:-1]:
        name, drain, gate, source, bulk, model, w, l, _ = line.split()
        built.add((name, drain, gate, source, bulk, model, f"{float(w[2:-1]):g}u", f"{float(l[2:-1]):g}u"))
    assert built == characterized


def test_subcircuit_refuses_missing_key():
    table = dict(sizes().part("comparator"))
    del table["hold_p_w"]
    broken = spec.Sizes(sizes().kit, sizes().storage, sizes().compare, sizes().tile, sizes().array,
                        {**sizes().periphery, "comparator": table})
    with pytest.raises(spec.SizesError, match="hold_p_w"):
        periphery.comparator.subckts(broken)


# PRINTED VALUES
@pytest.mark.parametrize("case, prints, message", [
    ("periphery_comparator_missing.out", comparator.PRINTS, "0 'comparator_delay_match_ps' lines"),
    ("periphery_comparator_garbled.out", comparator.PRINTS, "not a number"),
    ("periphery_comparator_offset_missing.out", comparator.OFFSET_PRINTS, "0 'comparator_offset_faults' lines"),
    ("periphery_comparator_offset_garbled.out", comparator.OFFSET_PRINTS, "not a number"),
])
def test_bad_log_raises(case, prints, message):
    with pytest.raises(BenchError, match=message):
        simulate.printed((CASES / case).read_text(), prints, BenchError, case)


def test_good_log_figures():
    found = comparator.figures(tt(), [good_values()], sizes())
    values = good_values()
    assert found["comparator_delay_ps"] == max(values["comparator_delay_match_ps"],
                                               values["comparator_delay_mismatch_ps"])
    hold = (values["comparator_energy_match_hold_fj"] + values["comparator_energy_mismatch_hold_fj"]) / 2
    toggle = (values["comparator_energy_match_toggle_fj"] + values["comparator_energy_mismatch_toggle_fj"]) / 2
    assert found["comparator_energy_fj"] == pytest.approx(hold)
    assert found["comparators_fj"] == pytest.approx(17 * hold + 2 * (toggle - hold))


@pytest.mark.parametrize("swap", [False, True])
def test_delay_and_kick_take_the_worse_decision(swap):
    values = good_values()
    slow, fast, large, small = 600.0, 400.0, -1.5, 1.2
    values["comparator_delay_match_ps"], values["comparator_delay_mismatch_ps"] = (fast, slow) if swap else (slow, fast)
    values["comparator_kick_ref_match_fc"], values["comparator_kick_ref_mismatch_fc"] = \
        (small, large) if swap else (large, small)
    found = comparator.figures(tt(), [values], sizes())
    assert found["comparator_delay_ps"] == slow
    assert found["comparator_kickback_fc"] == large


@pytest.mark.parametrize("name, level, passes", [
    ("comparator_match_2_v", 0.9 * 1.08 + 0.001, True),
    ("comparator_match_2_v", 0.9 * 1.08 - 0.001, False),
    ("comparator_match_3_v", 0.1 * 1.08 - 0.001, True),
    ("comparator_match_3_v", 0.1 * 1.08 + 0.001, False),
])
def test_decision_at_the_rail_limit(name, level, passes):
    values = good_values()
    values[name] = level
    if passes:
        comparator.figures(tt(), [values], sizes())
    else:
        with pytest.raises(BenchError, match=f"after decision {name.split('_')[2]}"):
            comparator.figures(tt(), [values], sizes())


@pytest.mark.parametrize("name, value", [
    ("comparator_over_match_mv", -0.1), ("comparator_over_mismatch_mv", 0.1),
    ("comparator_energy_mismatch_hold_fj", 0.0), ("comparator_delay_match_ps", -5.0),
])
def test_figures_refuse_nonsense(name, value):
    values = good_values()
    values[name] = value
    with pytest.raises(BenchError):
        comparator.figures(tt(), [values], sizes())


def test_figures_refuse_two_runs():
    with pytest.raises(BenchError, match="2 runs"):
        comparator.figures(tt(), [good_values(), good_values()], sizes())


# OFFSET FIGURES
def test_offset_statistics():
    runs = [offset_run(value) for value in (10.0, -4.0, 3.0, -1.0)]
    found = comparator.offset_figures(tt(), runs, sizes())
    assert found["comparator_offset_mean_mv"] == pytest.approx(2.0)
    assert found["comparator_offset_sigma_mv"] == pytest.approx(math.sqrt((64 + 36 + 1 + 9) / 3))
    assert found["comparator_offset_samples"] == 4


@pytest.mark.parametrize("values, worst", [((9.0, -12.0), -12.0), ((-9.0, 12.0), 12.0)])
def test_offset_worst_keeps_its_sign(values, worst):
    found = comparator.offset_figures(tt(), [offset_run(value) for value in values], sizes())
    assert found["comparator_offset_worst_mv"] == worst


@pytest.mark.parametrize("up, down, worst", [(2.0, 1.0, 1.0), (1.0, 2.0, -1.0)])
def test_hysteresis_worst_in_both_orders(up, down, worst):
    runs = [offset_run(1.5, up, down), offset_run(0.0, 0.25, -0.25)]
    assert comparator.offset_figures(tt(), runs, sizes())["comparator_hysteresis_worst_mv"] == worst


@pytest.mark.parametrize("faults, passes", [(0.0, True), (1.0, False)])
def test_offset_faults_fail(faults, passes):
    runs = [offset_run(1.0), offset_run(2.0, faults=faults)]
    if passes:
        comparator.offset_figures(tt(), runs, sizes())
    else:
        with pytest.raises(BenchError, match="sample 2"):
            comparator.offset_figures(tt(), runs, sizes())


def test_offset_needs_two_samples():
    with pytest.raises(BenchError, match="two or more"):
        comparator.offset_figures(tt(), [offset_run(1.0)], sizes())


# KNOWN ANSWERS
def run_deck(folder, text, files=None):
    folder = kit.prepare_run_folder(folder)
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    (folder / "deck.sp").write_text(text)
    return simulate.run_ngspice(folder, "deck.sp", "deck.log", BenchError)


def known_offset_deck(case):
    return (CASES / case).read_text() + "\n" + bench.control_section(DECKS / "comparator_offset.sp") + ".end\n"


@pytest.mark.spice
def test_offset_search_finds_a_known_offset(tmp_path):
    text = run_deck(tmp_path, known_offset_deck("periphery_comparator_offset_known.sp"))
    values = simulate.printed(text, comparator.OFFSET_PRINTS, BenchError, "the known offset")
    assert values["comparator_offset_faults"] == 0
    for name in ("comparator_offset_mv", "comparator_offset_up_mv", "comparator_offset_down_mv"):
        assert abs(values[name] - 12.0) <= values["comparator_offset_step_mv"], f"{name} = {values[name]}"
    runs = [values, dict(values)]
    assert comparator.offset_figures(tt(), runs, sizes())["comparator_offset_mean_mv"] == pytest.approx(
        values["comparator_offset_mv"])


@pytest.mark.spice
def test_offset_search_refuses_a_swapped_sense(tmp_path):
    text = run_deck(tmp_path, known_offset_deck("periphery_comparator_offset_swapped.sp"))
    values = simulate.printed(text, comparator.OFFSET_PRINTS, BenchError, "the swapped sense")
    assert values["comparator_offset_faults"] > 0
    with pytest.raises(BenchError, match="faults"):
        comparator.offset_figures(tt(), [values, dict(values)], sizes())


@pytest.mark.spice
def test_energy_and_kick_of_known_loads(tmp_path):
    # An inverter on the strobe charges 20 fF and the bench's 2 fF on MATCH from the
    # comparator's supply once per decision, its own drains adding a few percent, and 1 fF
    # from each input to the strobe pulls its line down as the strobe falls.
    condition = tt()
    lines = equations.load_lines(LINES).at(condition.corner, sizes().compare.search_w)
    deck = bench.render(comparator.BENCHES[0], condition, sizes(), lines)

    # The strobe comes straight from its source, so that it swings the full supply whatever the
    # detector's buffer is sized to.
    deck = re.sub(r"^Xstrobe_.*\n", "", deck, flags=re.M).replace("Vstrobe strobe_in 0", "Vstrobe strobeb 0")
    text = run_deck(tmp_path, deck, {bench.NETLIST_NAME: (CASES / "periphery_comparator_known_load.spice").read_text(),
                                     bench.CELLS_NAME: "* no cells\n.end\n"})
    values = simulate.printed(text, comparator.PRINTS, BenchError, "the known loads")
    square = 22 * condition.vdd ** 2
    for name in ("comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
                 "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj"):
        assert square < values[name] < 1.12 * square, f"{name} = {values[name]:.4g} fJ against {square:.4g} fJ"

    # The strobe's swing divides between the 1 fF and the floating line, and V_ref moves
    # with the 17 couplings onto its capacitor.
    line = comparator.fields(condition, sizes(), lines)["line_ff"]
    reference = 1000 * sizes().part("bias", "vref_cap_pf")["vref_cap_pf"]
    expected = {"ml": -condition.vdd * line / (line + 1), "ref": -condition.vdd * reference / (reference + 17)}
    for side in ("ml", "ref"):
        for decision in ("match", "mismatch"):
            name = f"comparator_kick_{side}_{decision}_fc"
            assert values[name] == pytest.approx(expected[side], rel=0.05), f"{name} = {values[name]:.4g} fC"


# QUICK RUNS AT TT
@pytest.mark.spice
def test_quick_runs_decide_and_figures_are_sane(tmp_path):
    limits = spec.load_limits(LIMITS)
    grouped = bench.run(comparator.BENCHES, limits.conditions(), sizes(), equations.load_lines(LINES), tmp_path,
                        quick=True, workers=2)
    found = bench.figures(comparator.BENCHES, limits.conditions(), sizes(), grouped)
    values = found["comparator"]["tt"]
    assert 200 < values["comparator_delay_ps"] < 1000
    assert 2 < values["comparator_energy_fj"] < values["comparator_energy_toggle_fj"] < 30
    assert 0 < values["comparator_kickback_fc"] < 3 and 0 < values["comparator_kickback_ml_fc"] < 3
    assert abs(values["comparator_kick_mv"]) < 10
    assert 0.3 < values["comparator_input_cap_ff"] < 2
    offset = found["comparator_offset"]["tt"]
    assert offset["comparator_offset_samples"] == 2
    assert abs(offset["comparator_offset_worst_mv"]) < 100
    assert offset["comparator_band_worst_mv"] < 5
    table = bench.rows(comparator.BENCHES, found, bench.load_prediction(ROOT / "design" / "prediction.toml"), sizes())
    assert {row.figure for row in table if row.predicted is not None} >= {
        "comparator_delay_ps", "comparator_energy_fj", "comparator_kick_mv", "comparator_offset_sigma_mv"}
