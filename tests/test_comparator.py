import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tcam import comparator, kit, simulate, spec
from tcam.comparator import ComparatorError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"
SIZES = CASES / "comparator_sizes.toml"
JOBS = ("comparator", "comparator_2x", "detector", "detector_slow", "nsense")

# The kit's coefficients, as the device table reads them
MISMATCH = {"nmos_avt_mv_um": 3.9, "nmos_abeta_pct_um": 0.5, "pmos_avt_mv_um": 2.2, "pmos_abeta_pct_um": 0.33,
            "nmos_dw_nm": 4.0, "nmos_dl_nm": 2.0, "pmos_dw_nm": 4.0, "pmos_dl_nm": 2.0}

# KIT FIGURES FOR HAND ESTIMATES
# From the kit's lv parameter file: pMOS oxide 1.97 nm and overlap 25 nm, nMOS
# 2.24 nm and 29 nm. Drains take about 0.85 fF per um (overlap and junction of a
# 0.34 um diffusion), a switched gate at 0.13 um about 2.2 fF per um.
COX_P = 17.5       # fF/um2
COV_P = 0.44       # fF/um, per side
LOV = 0.025        # um
DRAIN = 0.85       # fF/um
GATE = 2.2         # fF/um at l = 0.13 um


def tt():
    return spec.load_limits(LIMITS).corner("tt")


def good_logs():
    return {name: (CASES / f"comparator_good_{name}.out").read_text() for name in JOBS}


def swapped(text, first, second):
    """The log with the printed values of two names exchanged."""
    values = {name: re.search(rf"^{name} = (.*)$", text, re.M).group(1) for name in (first, second)}
    text = re.sub(rf"^{first} = .*$", f"{first} = {values[second]}", text, flags=re.M)
    return re.sub(rf"^{second} = .*$", f"{second} = {values[first]}", text, flags=re.M)


# PARSING
def test_good_logs():
    figures = comparator.figures(tt(), spec.load_sizes(SIZES), good_logs(), MISMATCH)
    assert figures["comparator_energy_fj"] == pytest.approx((7.96177 + 8.03027) / 2, rel=1e-5)
    assert figures["comparator_delay_ps"] == pytest.approx(495.38, rel=1e-5)
    assert figures["comparator_strobe_cap_ff"] == pytest.approx(2.23663)
    assert figures["detector_latency_ps"] == pytest.approx(432.54)
    assert figures["detector_latency_slow_ps"] == pytest.approx(529.788)
    assert figures["nsense_trip_v"] == pytest.approx(0.64617)
    assert all(key.startswith(("comparator_", "detector_", "nsense_")) for key in figures)
    assert all(math.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("case, message", [
    ("comparator_missing.out", "0 'comparator_delay_match_ps' lines"),
    ("comparator_doubled.out", "2 'comparator_energy_match_hold_fj' lines"),
    ("comparator_garbled.out", "not a number"),
    ("comparator_nan.out", "not finite"),
    ("comparator_wrong_decision.out", "after decision 3, which should be a mismatch"),
    ("comparator_decision_edge_outside.out", "after decision 3"),
    ("comparator_match_edge_outside.out", "after decision 2, which should be a match"),
])
def test_bad_comparator_log_raises(case, message):
    logs = good_logs()
    logs["comparator"] = (CASES / case).read_text()
    with pytest.raises(ComparatorError, match=message):
        comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)


@pytest.mark.parametrize("case", ["comparator_decision_edge_inside.out", "comparator_match_edge_inside.out"])
def test_decision_just_inside_passes(case):
    logs = good_logs()
    logs["comparator"] = (CASES / case).read_text()
    comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)


def test_detector_that_never_fired_raises():
    logs = good_logs()
    logs["detector_slow"] = (CASES / "comparator_detector_no_fire.out").read_text()
    with pytest.raises(ComparatorError, match="detector_latency_ps = '' .* is not a number"):
        comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)


def test_missing_run_raises():
    logs = good_logs()
    del logs["nsense"]
    with pytest.raises(ComparatorError, match="no output of the nsense run at tt"):
        comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)


# 17 inputs of 2.23663 fF and 10 fF of wire make 48.02 fF; 15% either side is 40.82 to 55.23 fF
@pytest.mark.parametrize("case, passes", [
    ("comparator_sizes_load_inside.toml", True),
    ("comparator_sizes_load_outside.toml", False),
    ("comparator_sizes_load_low.toml", False),
])
def test_strobe_load_against_the_strobe_inputs(case, passes):
    sizes = spec.load_sizes(CASES / case)
    if passes:
        comparator.figures(tt(), sizes, good_logs(), MISMATCH)
    else:
        with pytest.raises(ComparatorError, match="strobe_load_ff .* make 48.0 fF"):
            comparator.figures(tt(), sizes, good_logs(), MISMATCH)


# PICKING THE WORSE
@pytest.mark.parametrize("first, second, expected", [(1.0, -2.0, -2.0), (-2.0, 1.0, -2.0), (0.5, 0.3, 0.5),
                                                     (0.3, 0.5, 0.5)])
def test_larger_magnitude_keeps_sign(first, second, expected):
    assert comparator.larger_magnitude(first, second) == expected


@pytest.mark.parametrize("swap", [False, True])
def test_delay_is_the_slower_sense(swap):
    logs = good_logs()
    if swap:
        logs["comparator"] = swapped(logs["comparator"], "comparator_delay_match_ps", "comparator_delay_mismatch_ps")
    figures = comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)
    assert figures["comparator_delay_ps"] == pytest.approx(495.38)


@pytest.mark.parametrize("swap", [False, True])
def test_kickback_is_the_larger_decision(swap):
    logs = good_logs()
    if swap:
        logs["comparator"] = swapped(logs["comparator"], "comparator_kick_ref_match_fc",
                                     "comparator_kick_ref_mismatch_fc")
    figures = comparator.figures(tt(), spec.load_sizes(SIZES), logs, MISMATCH)
    assert figures["comparator_kickback_fc"] == pytest.approx(1.12451)


def test_doubled_comparator_scales():
    figures = comparator.figures(tt(), spec.load_sizes(SIZES), good_logs(), MISMATCH)
    # every capacitance but the 2 fF output load doubles
    assert figures["comparator_energy_2x_fj"] / figures["comparator_energy_fj"] == pytest.approx(2.0, rel=0.1)
    assert figures["comparator_offset_2x_mv"] / figures["comparator_offset_mv"] == pytest.approx(
        1 / math.sqrt(2), rel=0.05)


# PELGROM OFFSET
def test_input_pair_offset_by_hand():
    # 2.2 mV um over sqrt(0.8 * 0.2) is 5.5 mV per device; 0.33 % um over 0.4 um is 0.825 %,
    # times 0.2 V of I_D / g_m is 1.65 mV; the pair is sqrt(2) * sqrt(5.5^2 + 1.65^2) = 8.121 mV
    sigma = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.8, 0.2), 0.2)
    assert sigma == pytest.approx(8.121, abs=0.001)


def test_latch_pair_is_referred_by_its_ratio():
    # 3.9 mV um over sqrt(0.25 * 0.13) is 21.63 mV per device, 30.60 mV for the pair, times 0.2
    alone = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.8, 0.2), 0.2)
    both = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.8, 0.2), 0.2, [("nmos", 0.25, 0.13, 0.2)])
    assert both == pytest.approx(math.hypot(alone, 0.2 * 30.60), abs=0.01)


def test_doubled_widths_lower_the_offset_by_sqrt2():
    pairs = [("nmos", 0.25, 0.13, 0.21), ("pmos", 0.3, 0.13, 0.7)]
    single = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.8, 0.2), 0.18, pairs)
    double = comparator.offset_sigma_mv(MISMATCH, ("pmos", 1.6, 0.2), 0.18,
                                        [(kind, 2 * w, l, ratio) for kind, w, l, ratio in pairs])
    assert single / double == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("mismatch, pair, ratio, message", [
    ({key: value for key, value in MISMATCH.items() if key != "nmos_avt_mv_um"}, ("pmos", 0.8, 0.2), 0.2,
     "no nmos_avt_mv_um"),
    ({**MISMATCH, "pmos_avt_mv_um": "2.2"}, ("pmos", 0.8, 0.2), 0.2, "not a positive number"),
    (MISMATCH, ("pmos", 0.8, 0.2), 0.0, "ratio 0.0 of the nmos pair"),
    (MISMATCH, ("bjt", 0.8, 0.2), 0.2, "neither nmos nor pmos"),
])
def test_offset_refuses(mismatch, pair, ratio, message):
    with pytest.raises(ComparatorError, match=message):
        comparator.offset_sigma_mv(mismatch, pair, 0.2, [("nmos", 0.25, 0.13, ratio)])


# DECKS
def test_jobs_at_a_condition():
    condition = spec.load_limits(LIMITS).corner("ss_hot")
    found = dict(comparator.jobs(condition, spec.load_sizes(SIZES)))
    assert list(found) == list(JOBS)
    for text in found.values():
        assert ".lib cornerMOSlv.lib mos_ss" in text and "mos_tt" not in text
        assert ".temp 125" in text and "{comparator." not in text and "{detector." not in text
    assert ".param input_w = 0.800u" in found["comparator"]
    assert ".param input_w = 1.600u" in found["comparator_2x"]
    assert ".param input_l = 0.200u" in found["comparator_2x"]
    assert ".param slope = 0.5" in found["detector"] and ".param slope = 0.25" in found["detector_slow"]


def test_render_refuses_a_key_the_sizes_lack(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.temp {temp}\n.param s = {vdd}\n"
                    ".param w = {comparator.gate_w}\n.end\n")
    with pytest.raises(ComparatorError, match="has no gate_w"):
        comparator.render(deck, tt(), spec.load_sizes(SIZES), {})


def test_render_refuses_a_deck_without_its_model_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.temp {temp}\n.param s = {vdd}\n.end\n")
    with pytest.raises(ComparatorError, match="found 0"):
        comparator.render(deck, tt(), spec.load_sizes(SIZES), {})


def test_render_refuses_an_unset_value(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.temp {temp}\n.param s = {vdd} r = {vref}\n.end\n")
    with pytest.raises(ComparatorError, match="uses {vref}"):
        comparator.render(deck, tt(), spec.load_sizes(SIZES), {})


# SIMULATION AT TT
def waveform(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1::2].T


def crossings(time, values, level, falling):
    above = values > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    return [time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]) for k in edges]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The comparator, detector and sense decks at tt, each with its waveform written out."""
    sizes = spec.load_sizes(SIZES)
    texts = dict(comparator.jobs(tt(), sizes))
    texts["comparator"] = texts["comparator"].replace(
        "let supply = v(vdd)[0]", "wrdata wave.txt v(strobe_b) v(match)\nlet supply = v(vdd)[0]")
    texts["detector"] = texts["detector"].replace(
        "let half = supply/2\nmeas tran", "wrdata wave.txt v(dml) v(strobe_b)\nlet half = supply/2\nmeas tran")
    folders, logs = {}, {}
    for name in ("comparator", "detector", "nsense"):
        folder = kit.prepare_run_folder(tmp_path_factory.mktemp(name))
        (folder / "deck.sp").write_text(texts[name])
        logs[name] = simulate.run_ngspice(folder, "deck.sp", "ngspice.out", ComparatorError)
        folders[name] = folder
    folder = kit.prepare_run_folder(tmp_path_factory.mktemp("check"))
    shutil.copy(CASES / "comparator_nsense_check.sp", folder / "deck.sp")
    logs["check"] = simulate.run_ngspice(folder, "deck.sp", "ngspice.out", ComparatorError)
    return folders, logs


@pytest.mark.spice
def test_comparator_decides_and_energy_by_hand(runs):
    _, logs = runs
    values = comparator.comparator_values(logs["comparator"], 1.08, "the tt run")

    # Nodes that swing once per decision, in fF: both input-pair drains (input, latch
    # pMOS source and reset drains), the winning output (three drains, the other latch
    # pair's gates and the hold latch gates), the tail node from its reset level near
    # 0.2 V, and the input channels charged to about 0.45 V of overdrive.
    drains = 2 * DRAIN * (0.8 + 0.3 + 0.15)
    output = DRAIN * (0.25 + 0.3 + 0.15) + GATE * (0.25 + 0.3 + 0.15 + 0.2)
    tail = DRAIN * (0.6 + 2 * 0.8) * 0.9 / 1.08
    channels = 2 * COX_P * 0.8 * (0.2 - 2 * LOV) * 0.45 / 1.08
    hand = (drains + output + tail + channels) * 1.08 ** 2
    for name in ("comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj"):
        assert hand / 2 < values[name] < 2 * hand, f"{name} = {values[name]:.3g} fJ, hand {hand:.3g} fJ"


@pytest.mark.spice
def test_kickback_by_hand(runs):
    _, logs = runs
    values = comparator.comparator_values(logs["comparator"], 1.08, "the tt run")

    # Charge pushed into a held input: gate-drain overlap over the drain's full swing,
    # gate-source overlap over the tail's rise from about 0.19 V, and two thirds of the
    # channel charged to about 0.5 V of overdrive. All three push the input up.
    hand = (COV_P * 0.8 * 1.08 + COV_P * 0.8 * (1.08 - 0.19)
            + 2 / 3 * COX_P * 0.8 * (0.2 - 2 * LOV) * 0.5)
    for name in ("comparator_kick_ref_match_fc", "comparator_kick_ref_mismatch_fc",
                 "comparator_kick_ml_match_fc", "comparator_kick_ml_mismatch_fc"):
        assert values[name] > 0, f"{name} = {values[name]} has the wrong sign"
        assert hand / 2 < values[name] < 2 * hand, f"{name} = {values[name]:.3g} fC, hand {hand:.3g} fC"


@pytest.mark.spice
def test_input_capacitances_by_hand(runs):
    _, logs = runs
    values = comparator.comparator_values(logs["comparator"], 1.08, "the tt run")

    # In reset the input device is off, so its gate sees two overlaps and little channel
    overlaps = 2 * COV_P * 0.8
    assert overlaps / 2 < values["comparator_input_cap_ff"] < 2 * overlaps

    # The strobe drives the tail and four resets, each turning fully on or off
    strobe = (0.6 + 4 * 0.15) * GATE
    assert strobe / 2 < values["comparator_strobe_cap_ff"] < 2 * strobe


@pytest.mark.spice
def test_delays_from_the_waveform(runs):
    folders, logs = runs
    values = comparator.comparator_values(logs["comparator"], 1.08, "the tt run")
    time, (strobe, match) = waveform(folders["comparator"] / "wave.txt")
    strobes = crossings(time, strobe, 0.54, falling=True)
    falls, rises = crossings(time, match, 0.54, falling=True), crossings(time, match, 0.54, falling=False)

    # decision 3 turns MATCH off and decision 5 turns it on again
    mismatch = next(t for t in falls if t > strobes[2]) - strobes[2]
    match_delay = next(t for t in rises if t > strobes[4]) - strobes[4]
    assert values["comparator_delay_mismatch_ps"] == pytest.approx(mismatch * 1e12, abs=3)
    assert values["comparator_delay_match_ps"] == pytest.approx(match_delay * 1e12, abs=3)


@pytest.mark.spice
def test_detector_by_hand_and_waveform(runs):
    folders, logs = runs
    values = comparator.detector_values(logs["detector"], "the tt run")
    sizes = spec.load_sizes(SIZES).part("detector")

    # the DML ramp crosses 0.15 V and the strobe falls later, both read from the waveform
    time, (dml, strobe) = waveform(folders["detector"] / "wave.txt")
    cross = crossings(time, dml, 0.15, falling=False)[0]
    fire = next(t for t in crossings(time, strobe, 0.54, falling=True) if t > cross)
    assert values["detector_latency_ps"] == pytest.approx((fire - cross) * 1e12, abs=3)

    # the balanced amplifier trips near VDET, and the tail copies the bias current
    assert abs(values["detector_trip_v"] - comparator.VDET_V) < 0.015
    assert values["detector_tail_ua"] == pytest.approx(sizes["tail_current_ua"], rel=0.3)

    # static current for 1 ns and the strobe load charged once
    hand = values["detector_tail_ua"] * 1.08 + sizes["strobe_load_ff"] * 1.08 ** 2
    assert hand / 2 < values["detector_energy_fj"] < 2 * hand


@pytest.mark.spice
def test_sense_trip_against_its_devices_apart(runs):
    _, logs = runs
    trip = comparator.printed(logs["nsense"], comparator.NSENSE_PRINTS, "the tt run")["nsense_trip_v"]
    check = comparator.printed(logs["check"], ("check_trip_v",), "the check run")["check_trip_v"]
    assert trip == pytest.approx(check, abs=0.002)


# PERIPHERY NETLIST IN A CHARACTERIZATION DECK
def test_render_writes_the_periphery_subcircuits_in_place_of_their_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.include periphery.spice\n.temp {temp}\nV1 a 0 {vdd}\n"
                    "Xcomparator ml vref strobeb match a 0 tcam_comparator\n.end\n")
    sizes = spec.load_sizes(ROOT / "design" / "sizes.toml")
    single = comparator.render(deck, tt(), sizes, {})
    double = comparator.render(deck, tt(), sizes, {}, width_scale=2.0)
    assert ".include periphery.spice" not in single and ".subckt tcam_comparator" in single
    assert ".subckt tcam_bias" not in single
    width = sizes.part("comparator", "input_w")["input_w"]
    widths = lambda text: {float(value) for value in re.findall(r"w=([0-9.]+)u", text.split(".subckt tcam_comparator")[1]
                                                                  .split(".ends")[0])}
    assert width in widths(single) and 2 * width in widths(double) and width not in widths(double)


def test_render_refuses_two_includes_of_the_periphery(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.include periphery.spice\n.include periphery.spice\n"
                    ".temp {temp}\nV1 a 0 {vdd}\n.end\n")
    with pytest.raises(ComparatorError, match="2 times"):
        comparator.render(deck, tt(), spec.load_sizes(ROOT / "design" / "sizes.toml"), {})


def test_render_refuses_a_subcircuit_that_the_periphery_lacks(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib cornerMOSlv.lib mos_tt\n.include periphery.spice\n.temp {temp}\nV1 a 0 {vdd}\n"
                    "Xother a 0 tcam_nokit\n.end\n")
    with pytest.raises(ComparatorError, match="no subcircuit tcam_nokit"):
        comparator.render(deck, tt(), spec.load_sizes(ROOT / "design" / "sizes.toml"), {})
