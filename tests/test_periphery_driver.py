from pathlib import Path

import pytest

from tcam import equations, kit, periphery, simulate, spec
from tcam.benches import bench, driver
from tcam.benches.bench import Bench, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "periphery" / "driver.sp"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
VDD = 1.08
BAND_V = 0.1 * VDD
LOW_PHASE_PS = 1700.0    # half of the 3.8 ns cycle less the input edge's 200 ps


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


# CIRCUIT
def text():
    texts = periphery.driver.subckts(sizes())
    assert len(texts) == 1
    return texts[0]


def test_driver_has_the_block_ports_and_nothing_else():
    assert text().startswith(".subckt tcam_sl_driver search mask clk sl slb vdd vss\n")
    assert "share" not in text() and "unshared" not in text()
    assert " m=" not in text()


def test_driver_devices():
    found = periphery.driver.driver_devices(sizes())
    names = [device.name for device in found]
    assert len(names) == len(set(names)) == 2 + 2 * 10
    assert {device.model for device in found} == {kit.NMOS, kit.PMOS}
    for line in ("sl", "slb"):
        assert {f"{line}_code_clock", f"{line}_drive_clock", f"{line}_out_p", f"{line}_out_n"} <= set(names)


def test_clock_reaches_only_the_pull_up_stacks():
    clocked = [device for device in periphery.driver.driver_devices(sizes()) if device.gate == "clk"]
    assert sorted(device.name for device in clocked) == ["sl_code_clock", "sl_drive_clock", "slb_code_clock",
                                                         "slb_drive_clock"]
    assert {device.model for device in clocked} == {kit.PMOS}
    assert not [device for device in periphery.driver.driver_devices(sizes()) if "clk" in (device.drain,
                                                                                            device.source)]


def test_clocked_device_sits_next_to_the_code_node():
    by_name = {device.name: device for device in periphery.driver.driver_devices(sizes())}
    for line in ("sl", "slb"):
        assert by_name[f"{line}_code_clock"].drain == f"{line}_code"


def test_no_gate_reads_the_search_lines():
    assert not [device.name for device in periphery.driver.driver_devices(sizes()) if device.gate in ("sl", "slb")]


def test_missing_size_is_refused():
    wrong = sizes()
    wrong.periphery["driver"] = {key: value for key, value in wrong.periphery["driver"].items()
                                 if key != "drive_clock_w"}
    with pytest.raises(spec.SizesError, match="drive_clock_w"):
        periphery.driver.subckts(wrong)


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
    assert 300 < figures["drive_ps"] < 900
    assert figures["hold_v"] < 0.02
    assert figures["energy_drivers_fj"] < 55
    assert 0 <= figures["keep_ff"] < 0.1 and 0 < figures["change_mean_ff"] < 8
    assert figures["clk_ff"] < 2 and figures["search_ff"] < 5 and figures["mask_ff"] < 5


# KNOWN ANSWERS
@pytest.mark.spice
def test_known_edges_holds_and_charges(tmp_path, monkeypatch):
    values = run_known(tmp_path, monkeypatch)
    square = VDD * VDD
    for name, expected in (("slb_rise_unmask", 550), ("sl_rise_up", 640), ("slb_fall_up", 730),
                           ("slb_rise_down", 460), ("sl_fall_down", 820), ("slb_fall_mask", 370),
                           ("sl_rise_unmask", 910), ("sl_fall_mask", 280)):
        assert values[f"driver_{name}_ps"] == pytest.approx(expected, abs=2), name
    for name, expected in (("slb_rise_unmask", 150), ("sl_rise_up", 160), ("slb_fall_up", 120),
                           ("slb_rise_down", 170), ("sl_fall_down", 180), ("slb_fall_mask", 110),
                           ("sl_rise_unmask", 190), ("sl_fall_mask", 100)):
        assert values[f"driver_{name}_stage_ps"] == pytest.approx(expected, abs=2), name
    for cycle, cap in ((2, 10), (3, 40), (4, 5), (5, 30), (6, 15), (7, 6), (8, 20), (9, 12)):
        assert values[f"driver_energy_{cycle}_fj"] == pytest.approx(cap * square, rel=0.005), cycle
    for pin, cap in (("clk", 3), ("search", 2), ("mask", 4)):
        assert values[f"driver_{pin}_ff"] == pytest.approx(cap, rel=0.005), pin
    assert values["driver_hold_12_slb_min_v"] == pytest.approx(VDD - 0.1, abs=0.002)
    assert values["driver_hold_13_slb_max_v"] == pytest.approx(0.05, abs=0.002)

    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_ps"] == pytest.approx(910, abs=2)
    assert figures["drive_rise_ps"] == pytest.approx(910, abs=2)
    assert figures["drive_fall_ps"] == pytest.approx(820, abs=2)
    assert figures["stage_ps"] == pytest.approx(190, abs=2)
    assert figures["hold_v"] == pytest.approx(0.1, abs=0.002)
    for name, cap in (("energy_keep_fj", 5), ("energy_change_fj", 30), ("energy_unmask_fj", 10),
                      ("energy_mask_fj", 8.5), ("energy_masked_fj", 1),
                      ("energy_search_fj", 16 * 5 + 8 * 30 + 10)):
        assert figures[name] == pytest.approx(cap * square, rel=0.01), name
    c_sl = figures["c_sl_ff"]
    assert figures["keep_ff"] == pytest.approx(5, rel=0.01)
    assert figures["change_ff"] == pytest.approx(30 - c_sl, rel=0.01)
    assert figures["energy_drivers_fj"] == pytest.approx((16 * 5 + 8 * 30 + 10 - 9 * c_sl) * square, rel=0.01)


@pytest.mark.spice
def test_known_line_that_moves_while_clk_is_high_fails(tmp_path, monkeypatch):
    values = run_known(tmp_path, monkeypatch, lambda text: text.replace("{supply - 0.1}", "{supply - 0.15}"))
    with pytest.raises(BenchError, match="SLB moved 0.15 V from its rail while CLK was high in cycle 12"):
        driver.figures(tt(), [values], sizes())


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
    assert figures["energy_drivers_fj"] == pytest.approx(figures["energy_search_fj"] - figures["energy_lines_fj"])
    assert figures["energy_drivers_fj"] == pytest.approx(
        (16 * figures["keep_ff"] + 9 * figures["change_mean_ff"]) * VDD * VDD)


@pytest.mark.parametrize("worst", ["slb_rise_unmask", "sl_rise_up"])
def test_worst_rise_is_picked_in_either_order(worst):
    values = good()
    values[f"driver_{worst}_ps"] = 1500.0
    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_rise_ps"] == 1500.0 and figures["drive_ps"] == 1500.0


@pytest.mark.parametrize("worst", ["sl_fall_mask", "slb_fall_up"])
def test_worst_fall_is_picked_in_either_order(worst):
    values = good()
    values[f"driver_{worst}_ps"] = 1600.0
    figures = driver.figures(tt(), [values], sizes())
    assert figures["drive_fall_ps"] == 1600.0 and figures["drive_ps"] == 1600.0


@pytest.mark.parametrize("worst", ["slb_rise_unmask", "sl_fall_mask"])
def test_worst_stage_is_picked_in_either_order(worst):
    values = good()
    values[f"driver_{worst}_stage_ps"] = 400.0
    assert driver.figures(tt(), [values], sizes())["stage_ps"] == 400.0


@pytest.mark.parametrize("name, value", [("driver_hold_11_sl_min_v", VDD - 0.05),
                                         ("driver_hold_12_sl_max_v", 0.05)])
def test_worst_hold_is_picked_in_either_order(name, value):
    values = good()
    values[name] = value
    assert driver.figures(tt(), [values], sizes())["hold_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("name, value, message", [
    ("driver_sl_3_v", 0.9 * VDD - 0.001, "SL at the far end"),
    ("driver_slb_2_v", 0.9 * VDD - 0.001, "SLB at the far end"),
    ("driver_sl_7_v", 0.1 * VDD + 0.001, "SL at the far end .* cycle 7"),
    ("driver_sl_rise_up_ps", LOW_PHASE_PS + 0.5, "does not settle before CLK rises"),
    ("driver_sl_fall_down_ps", -1.0, "does not settle before CLK rises"),
    ("driver_slb_fall_up_stage_ps", 0.0, "not between the input edge"),
    ("driver_hold_11_sl_min_v", VDD - BAND_V - 0.001, "SL moved .* in cycle 11 .* does not hold"),
    ("driver_hold_13_slb_max_v", BAND_V + 0.001, "SLB moved .* in cycle 13 .* does not hold"),
    ("driver_hold_10_sl_max_v", BAND_V + 0.001, "SL moved .* in cycle 10"),
    ("driver_search_ff", 5.001, "SEARCH pin loads its source"),
    ("driver_mask_ff", 5.001, "MASK pin loads its source"),
    ("driver_clk_ff", 0.0, "not positive"),
    ("driver_energy_3_fj", -100.0, "energy_change_fj .* not positive"),
])
def test_figures_refuse_a_value_just_past_its_limit(name, value, message):
    values = good()
    values[name] = value
    with pytest.raises(BenchError, match=message):
        driver.figures(tt(), [values], sizes())


def test_stage_must_come_before_the_settled_line():
    values = good()
    values["driver_sl_rise_up_stage_ps"] = values["driver_sl_rise_up_ps"]
    with pytest.raises(BenchError, match="not between the input edge"):
        driver.figures(tt(), [values], sizes())


@pytest.mark.parametrize("name, value", [
    ("driver_sl_3_v", 0.9 * VDD + 0.001), ("driver_slb_4_v", 0.1 * VDD - 0.001),
    ("driver_sl_rise_up_ps", LOW_PHASE_PS - 0.5), ("driver_hold_11_sl_min_v", VDD - BAND_V + 0.001),
    ("driver_hold_13_slb_max_v", BAND_V - 0.001), ("driver_search_ff", 4.999), ("driver_mask_ff", 4.999),
    ("driver_clk_ff", 0.001),
])
def test_figures_take_a_value_just_inside_its_limit(name, value):
    values = good()
    values[name] = value
    driver.figures(tt(), [values], sizes())


def test_figures_refuse_more_than_one_run():
    with pytest.raises(BenchError, match="expected one"):
        driver.figures(tt(), [good(), good()], sizes())


@pytest.mark.parametrize("case, message", [("periphery_driver_missing.out", "printed 0 'driver_hold_12_slb_min_v'"),
                                           ("periphery_driver_garbled.out", "not a number")])
def test_missing_or_garbled_print_fails(case, message):
    with pytest.raises(BenchError, match=message):
        simulate.printed((CASES / case).read_text(), driver.PRINTS, BenchError, case)


# PREDICTION
def test_prediction_is_the_equations_driver_and_line_terms():
    prediction = bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "tt")
    expected = driver.predicted("tt", prediction, sizes())
    square = VDD * VDD
    terms = prediction["energy_fj"]
    assert expected["drive_ps"] == prediction["drive_ps"]
    assert expected["c_sl_ff"] == prediction["c_sl_ff"]
    assert expected["keep_ff"] == equations.DRIVER_KEEP_FF
    assert expected["change_mean_ff"] == equations.DRIVER_CHANGE_FF
    assert expected["clk_ff"] == equations.DRIVER_CLK_FF
    assert expected["stages_fo4"] == equations.DRIVER_STAGES
    assert expected["energy_change_fj"] == pytest.approx((prediction["c_sl_ff"] + equations.DRIVER_CHANGE_FF)
                                                         * square)
    assert expected["energy_lines_fj"] == terms["search lines"]
    assert expected["energy_drivers_fj"] == terms["search-line drivers"]
    assert expected["energy_search_fj"] == pytest.approx(terms["search lines"] + terms["search-line drivers"])


def test_every_predicted_figure_is_measured():
    prediction = bench.predicted_at(bench.load_prediction(ROOT / "design" / "prediction.toml"), "tt")
    assert set(driver.predicted("tt", prediction, sizes())) <= set(driver.figures(tt(), [good()], sizes()))
