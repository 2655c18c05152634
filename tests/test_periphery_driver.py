from pathlib import Path

import pytest

from tcam import equations, simulate, spec
from tcam.periphery import bench, driver
from tcam.periphery.bench import Bench, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "periphery" / "driver.sp"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
VDD = 1.08


def conditions():
    return spec.load_limits(LIMITS).conditions()


def tt():
    return spec.load_limits(LIMITS).corner("tt")


def sizes():
    return spec.load_sizes(SIZES)


def good():
    return simulate.printed((CASES / "periphery_driver_good.out").read_text(), driver.PRINTS, BenchError, "good")


def run_known(tmp_path, monkeypatch, edit=lambda text: text):
    text = edit((CASES / "periphery_driver_known.sp").read_text()) + bench.control_section(DECK) + "\n.end\n"
    (tmp_path / "known.sp").write_text(text)
    monkeypatch.setattr(bench, "BENCH_FOLDER", tmp_path)
    deck = Bench("known", "known.sp", driver.PRINTS, ("tt",), fields=driver.fields)
    found = bench.run([deck], conditions(), sizes(), equations.load_lines(LINES), tmp_path / "runs", workers=1)
    return found["known"]["tt"][0]


# CIRCUITS
def test_subckts_have_the_block_ports():
    texts = driver.subckts(sizes())
    assert texts[0].startswith(".subckt tcam_sl_driver search mask clk share sl slb vdd vss\n")
    assert texts[2].startswith(".subckt tcam_share_pulse clk share vdd vss\n")
    assert "Xequalizer_n sl equalize slb vss" in texts[0] and "equalizer" not in texts[1]
    assert " m=" not in "".join(texts)


@pytest.mark.parametrize("build", [driver.driver_devices, driver.unshared_devices])
def test_no_gate_reads_the_search_lines(build):
    assert not [device.name for device in build(sizes()) if device.gate in ("sl", "slb")]


@pytest.mark.parametrize("stages", [3, 0, 4.5])
def test_pulse_refuses_a_chain_that_does_not_delay_clk(stages):
    wrong = sizes()
    wrong.periphery["driver"] = dict(wrong.periphery["driver"], delay_stages=stages)
    with pytest.raises(spec.SizesError, match="even whole number"):
        driver.subckts(wrong)


# QUICK RUN
@pytest.fixture(scope="module")
def quick_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("quick")
    found = bench.run(driver.BENCHES, conditions(), sizes(), equations.load_lines(LINES), folder, quick=True,
                      workers=1)
    return driver.figures(tt(), found["driver"]["tt"], sizes())


@pytest.mark.spice
def test_quick_run_at_tt(quick_figures):
    figures = quick_figures
    print(figures)
    assert 300 < figures["drive_ps"] < 1900
    assert 50 < figures["share_width_ps"] < 400
    assert 0.2 < figures["shared_level_v"] < 0.6
    assert 0 < figures["energy_keep_fj"] < 10 and 0 < figures["energy_clock_fj"] < 5
    assert 0 < figures["energy_pulse_fj"] < 200
    assert figures["energy_unmask_fj"] > 0 and figures["energy_change_plain_fj"] > 0


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="the change flag, the line enables and the equalizer's control cost more "
                                       "per changing column than sharing saves on its lines")
def test_sharing_saves_energy_in_a_changing_column(quick_figures):
    assert 0 < quick_figures["energy_change_fj"] < quick_figures["energy_change_plain_fj"]


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="the share pulse alone costs more per search than the line charge "
                                       "that sharing saves")
def test_sharing_saves_energy_per_mean_search(quick_figures):
    assert quick_figures["sharing_saving_fj"] > 0


# KNOWN ANSWERS
@pytest.mark.spice
def test_known_edges_pulse_and_charges(tmp_path, monkeypatch):
    values = run_known(tmp_path, monkeypatch)
    square = VDD * VDD
    for name, cap in (("drive_2", 10), ("drive_3", 40), ("drive_4", 5), ("drive_5", 30), ("drive_6", 15),
                      ("plain_2", 8), ("plain_3", 50), ("plain_5", 50), ("plain_6", 9), ("pulse_4", 32)):
        assert values[f"driver_energy_{name}_fj"] == pytest.approx(cap * square, rel=0.02), name
    for name, cap in (("drive", 3), ("plain", 4)):
        assert values[f"driver_clock_{name}_fj"] == pytest.approx(cap * square, rel=0.02), name
    for name, expected in (("rise_unmask", 650), ("rise_up", 1000), ("fall_up", 1200), ("rise_down", 820),
                           ("fall_down", 550), ("fall_mask", 280), ("share_width", 100)):
        assert values[f"driver_{name}_ps"] == pytest.approx(expected, abs=2), name
    assert values["driver_shared_v"] == pytest.approx(0.17 * VDD, abs=0.005)
    assert values["driver_share_peak_v"] == pytest.approx(VDD, abs=0.005)

    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_ps"] == pytest.approx(1200, abs=2)
    assert figures["drive_rise_ps"] == pytest.approx(1000, abs=2)
    assert figures["drive_fall_ps"] == pytest.approx(1200, abs=2)
    # mean search: 16 kept columns with their clocks, 8 changing and 1 unmasked, and the pulse
    for name, cap in (("energy_keep_fj", 5), ("energy_clock_fj", 3), ("energy_change_fj", 30),
                      ("energy_unmask_fj", 5), ("energy_mask_fj", 10), ("energy_pulse_fj", 32),
                      ("energy_keep_plain_fj", 5), ("energy_clock_plain_fj", 4), ("energy_change_plain_fj", 45),
                      ("energy_unmask_plain_fj", 3), ("energy_mask_plain_fj", 4),
                      ("energy_search_fj", 16 * 8 + 8 * 30 + 5 + 32), ("energy_search_plain_fj", 16 * 9 + 8 * 45 + 3),
                      ("sharing_saving_fj", 507 - 405)):
        assert figures[name] == pytest.approx(cap * square, rel=0.02, abs=0.1), name


@pytest.mark.spice
def test_swapped_far_ends_fail(tmp_path, monkeypatch):
    def swap(text):
        return text.replace("Vsl sl_far 0", "Vsl swap_far 0").replace("Vslb slb_far 0", "Vslb sl_far 0") \
            .replace("Vsl swap_far 0", "Vsl slb_far 0")
    with pytest.raises(BenchError):
        values = run_known(tmp_path, monkeypatch, swap)
        driver.figures(tt(), [values], sizes())


# FIGURES
def test_figures_of_a_good_run():
    figures = driver.figures(tt(), [good()], sizes())
    assert figures["drive_ps"] == max(figures["drive_rise_ps"], figures["drive_fall_ps"])
    assert figures["sharing_saving_fj"] == pytest.approx(figures["energy_search_plain_fj"]
                                                         - figures["energy_search_fj"])


def test_pulse_is_counted_once_per_search():
    values = good()
    base = driver.figures(tt(), [values], sizes())
    values["driver_energy_pulse_4_fj"] += 16.0
    raised = driver.figures(tt(), [values], sizes())
    assert raised["energy_search_fj"] == pytest.approx(base["energy_search_fj"] + 16.0)
    assert raised["energy_keep_fj"] == base["energy_keep_fj"]
    assert raised["sharing_saving_fj"] == pytest.approx(base["sharing_saving_fj"] - 16.0)


@pytest.mark.parametrize("worst", ["rise_unmask", "rise_up"])
def test_worst_rise_is_picked_in_either_order(worst):
    values = good()
    values[f"driver_{worst}_ps"] = 1500.0
    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_rise_ps"] == 1500.0 and figures["drive_ps"] == 1500.0


@pytest.mark.parametrize("worst", ["fall_mask", "fall_up"])
def test_worst_fall_is_picked_in_either_order(worst):
    values = good()
    values[f"driver_{worst}_ps"] = 1600.0
    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_fall_ps"] == 1600.0 and figures["drive_ps"] == 1600.0


@pytest.mark.parametrize("name, value, message", [
    ("driver_sl_3_v", 0.9 * VDD - 0.001, "SL at the far end"),
    ("driver_plain_slb_2_v", 0.9 * VDD - 0.001, "PLAIN_SLB at the far end"),
    ("driver_slb_4_v", 0.1 * VDD + 0.001, "SLB at the far end"),
    ("driver_rise_up_ps", 3800.5, "not within one cycle"),
    ("driver_fall_down_ps", -1.0, "not within one cycle"),
    ("driver_share_width_ps", 1900.5, "not within the precharge phase"),
    ("driver_share_peak_v", 0.9 * VDD - 0.001, "short of full swing"),
    ("driver_clock_drive_fj", 0.0, "not positive"),
    ("driver_clock_plain_fj", -0.001, "not positive"),
    ("driver_keep_min_v", 0.9 * VDD - 0.001, "keeps its bit"),
    ("driver_unmask_max_v", 0.1 * VDD + 0.001, "masked to searched"),
])
def test_figures_refuse_a_value_just_past_its_limit(name, value, message):
    values = good()
    values[name] = value
    with pytest.raises(BenchError, match=message):
        driver.figures(tt(), [values], sizes())


@pytest.mark.parametrize("name, value", [
    ("driver_sl_3_v", 0.9 * VDD + 0.001), ("driver_slb_4_v", 0.1 * VDD - 0.001),
    ("driver_rise_up_ps", 3799.5), ("driver_keep_min_v", 0.9 * VDD + 0.001),
    ("driver_share_peak_v", 0.9 * VDD + 0.001), ("driver_clock_drive_fj", 0.001),
])
def test_figures_take_a_value_just_inside_its_limit(name, value):
    values = good()
    values[name] = value
    driver.figures(tt(), [values], sizes())


def test_figures_refuse_more_than_one_run():
    with pytest.raises(BenchError, match="expected one"):
        driver.figures(tt(), [good(), good()], sizes())


@pytest.mark.parametrize("case, message", [("periphery_driver_missing.out", "printed 0 'driver_share_width_ps'"),
                                           ("periphery_driver_garbled.out", "not a number")])
def test_missing_or_garbled_print_fails(case, message):
    with pytest.raises(BenchError, match=message):
        simulate.printed((CASES / case).read_text(), driver.PRINTS, BenchError, case)


# PREDICTION
def test_prediction_is_the_equations_search_line_term():
    prediction = bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "tt")
    expected = driver.predicted("tt", prediction, sizes())
    full = prediction["c_sl_ff"] * VDD * VDD
    square = VDD * VDD
    terms = prediction["energy_fj"]
    changing = equations.TOGGLE_SHARE * equations.BITS
    # the driver term less every column's clocking, shared over the changing and unmasked columns
    flop = (terms["search-line drivers"] - equations.BITS * equations.FLOP_CLOCK_FF * square) / (changing + 1)
    assert expected["energy_change_plain_fj"] == pytest.approx(full + flop)
    line = prediction["c_sl_ff"] * VDD * (VDD - expected["shared_level_v"])
    equalizer = (terms["equalizer control"] - equations.SHARE_LINE_FF * square) / changing
    assert expected["energy_change_fj"] == pytest.approx(line + flop + equalizer)
    assert changing * line + full == pytest.approx(terms["search lines"])
    assert expected["drive_ps"] == prediction["drive_ps"]
    assert expected["energy_search_fj"] == pytest.approx(terms["search lines"] + terms["search-line drivers"]
                                                         + terms["equalizer control"]
                                                         + equations.BITS * equations.CLK_PIN_FF * square)
