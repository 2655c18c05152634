from pathlib import Path

import pytest

from tcam import devices, equations, simulate, spec
from tcam.benches import BENCHES, bench, pins
from tcam.benches.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"
LINES = ROOT / "design" / "line_caps.toml"
TABLE = ROOT / "design" / "device_table.toml"


def tt():
    return spec.load_limits(LIMITS).corner("tt")


def hand():
    return pins.hand_ff(devices.load_table(TABLE).condition("tt"), spec.load_sizes(SIZES))


def printed(**changes):
    """Every way of every pin at 2 fF, the CLK pin's rails at their hand sums."""
    values = {name: 2.0 for name in pins.PRINTS}
    values["pin_clk_low_ff"], values["pin_clk_high_ff"] = hand()["low"], hand()["high"]
    values.update(changes)
    return values


def figures(**changes):
    return pins.figures(tt(), [printed(**changes)], spec.load_sizes(SIZES), TABLE)


# OUTPUT
def test_printed_lines_parse_and_a_missing_or_garbled_line_fails():
    text = "\n".join(f"{name} = {value}" for name, value in printed().items())
    assert simulate.printed(text, pins.PRINTS, BenchError, "a case") == printed()
    with pytest.raises(BenchError, match="0 'pin_mask_fall_ff' lines"):
        simulate.printed(text.replace("pin_mask_fall_ff = 2.0", ""), pins.PRINTS, BenchError, "a case")
    with pytest.raises(BenchError, match="not a number"):
        simulate.printed(text.replace("pin_search_mid_ac_ff = 2.0", "pin_search_mid_ac_ff = 2,0"), pins.PRINTS,
                         BenchError, "a case")
    with pytest.raises(BenchError, match="not finite"):
        simulate.printed(text.replace("pin_search_mid_ac_ff = 2.0", "pin_search_mid_ac_ff = nan"), pins.PRINTS,
                         BenchError, "a case")


def test_figures_refuse_a_missing_value():
    values = printed()
    del values["pin_search_rise_ff"]
    with pytest.raises(BenchError, match="gives no pin_search_rise_ff"):
        pins.figures(tt(), [values], spec.load_sizes(SIZES), TABLE)


@pytest.mark.parametrize("name", ["pin_mask_low_ff", "pin_search_fall_ff", "pin_clk_mid_ac_ff"])
def test_figures_refuse_a_value_that_is_not_positive(name):
    with pytest.raises(BenchError, match=f"{name} = 0.0"):
        figures(**{name: 0.0})


def test_figures_refuse_two_runs():
    with pytest.raises(BenchError, match="2 runs"):
        pins.figures(tt(), [printed(), printed()], spec.load_sizes(SIZES), TABLE)


# LIMIT
def test_a_pin_just_below_the_limit_passes_and_one_just_past_it_fails():
    assert figures(pin_search_rise_ff=4.99)["pin_worst_ff"] == 4.99
    with pytest.raises(BenchError, match="SEARCH pin loads its source with 5.01 fF"):
        figures(pin_search_rise_ff=5.01)
    with pytest.raises(BenchError, match="MASK pin"):
        figures(pin_mask_mid_rise_ff=5.01)
    with pytest.raises(BenchError, match="CLK pin loads"):
        figures(pin_clk_fall_ff=5.01)


def test_the_small_signal_figure_at_mid_supply_is_printed_but_not_limited():
    found = figures(pin_clk_mid_ac_ff=8.0)
    assert found["pin_clk_mid_ac_ff"] == 8.0 and found["pin_clk_ff"] < 5.0


def test_each_pin_takes_its_largest_way():
    found = figures(pin_mask_mid_fall_ff=3.5, pin_mask_fall_ff=3.0)
    assert found["pin_mask_ff"] == 3.5 and found["pin_search_ff"] == 2.0


@pytest.mark.parametrize("larger, smaller", [("search", "mask"), ("mask", "search")])
def test_the_worst_pin_is_the_larger_in_either_order(larger, smaller):
    values = printed(**{f"pin_{larger}_fall_ff": 4.0, f"pin_{smaller}_fall_ff": 3.0})
    assert pins.worst_pin(values) == (larger, 4.0)
    assert pins.figures(tt(), [values], spec.load_sizes(SIZES), TABLE)["pin_worst_ff"] == 4.0


# HAND CHECK
@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("share", [0.5, 2.0])
def test_a_clk_pin_a_factor_of_two_off_its_hand_sum_fails(rail, share):
    with pytest.raises(BenchError, match=f"CLK pin at the {rail} rail"):
        figures(**{f"pin_clk_{rail}_ff": share * hand()[rail]})


def test_hand_sum_of_the_pin_inverter():
    device = {"nmos_cgg_ff_per_um": 2.0, "nmos_cgg_off_ff_per_um": 1.3, "pmos_cgg_ff_per_um": 1.6,
              "pmos_cgg_off_ff_per_um": 1.1}
    sizes = spec.load_sizes(SIZES)
    table = sizes.part("clock", "pin_n_w", "pin_p_w")
    found = pins.hand_ff(device, sizes)
    assert found["low"] == pytest.approx(1.3 * table["pin_n_w"] + 1.6 * table["pin_p_w"])
    assert found["high"] == pytest.approx(2.0 * table["pin_n_w"] + 1.1 * table["pin_p_w"])


# BENCH
def test_pins_bench_is_registered_at_tt():
    assert [item.name for item in BENCHES].count("pins") == 1
    assert pins.BENCHES[0].conditions == ("tt",)


def test_bench_at_tt(tmp_path):
    deck = pins.BENCHES[0]
    sizes = spec.load_sizes(SIZES)
    conditions = spec.load_limits(LIMITS).conditions()
    grouped = bench.run([deck], conditions, sizes, equations.load_lines(LINES), tmp_path, quick=True, workers=1)
    values = bench.figures([deck], conditions, sizes, grouped)["pins"]["tt"]
    for pin in pins.PINS:
        assert 0.3 < values[f"pin_{pin}_ff"] <= pins.PIN_LIMIT_FF
