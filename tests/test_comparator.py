import math

import pytest

from tcam import comparator
from tcam.comparator import ComparatorError

MISMATCH = {"nmos_avt_mv_um": 3.9, "nmos_abeta_pct_um": 0.5, "pmos_avt_mv_um": 2.2, "pmos_abeta_pct_um": 0.33}
PRINTS = {name: 1.0 for name in comparator.COMPARATOR_PRINTS}
PRINTS.update({"comparator_match_1_v": 1.08, "comparator_match_2_v": 1.08, "comparator_match_3_v": 0.0,
               "comparator_match_4_v": 0.0, "comparator_match_5_v": 1.08})


def log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_offset_of_the_input_pair_against_hand():
    # 0.6 x 0.26 um pMOS pair at gm/Id 10 /V, latch pairs left out
    sigma_vt = 2.2 / math.sqrt(0.6 * 0.26)
    beta = 0.0033 / math.sqrt(0.6 * 0.26) / 10 * 1000
    found = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.6, 0.26), 0.1)
    assert found == pytest.approx(math.sqrt(2 * (sigma_vt ** 2 + beta ** 2)), rel=1e-9)
    assert 7.0 < found < 9.0


def test_offset_falls_with_width():
    latches = lambda scale: (("nmos", 0.3 * scale, 0.13, 0.5), ("pmos", 0.3 * scale, 0.13, 0.5))
    single = comparator.offset_sigma_mv(MISMATCH, ("pmos", 0.6, 0.26), 0.1, latches(1))
    double = comparator.offset_sigma_mv(MISMATCH, ("pmos", 1.2, 0.26), 0.1, latches(2))
    assert double == pytest.approx(single / math.sqrt(2), rel=0.05)


def test_offset_refuses_a_missing_coefficient():
    with pytest.raises(ComparatorError, match="no pmos_avt_mv_um"):
        comparator.offset_sigma_mv({"pmos_abeta_pct_um": 0.33}, ("pmos", 0.6, 0.26), 0.1)


def test_detector_offset_against_hand():
    pair, load = 2.2 / math.sqrt(0.6 * 0.26), 3.9 / math.sqrt(0.3 * 0.13)
    assert comparator.detector_offset_mv(MISMATCH, 0.6, 0.26, 0.3, 0.13) == pytest.approx(
        math.sqrt(2 * (pair ** 2 + load ** 2)))


def test_good_comparator_log():
    values = comparator._comparator(log(PRINTS), "the test log")
    assert values["comparator_match_5_v"] == 1.08


@pytest.mark.parametrize("name, value, message", [
    ("comparator_match_3_v", 1.08, "expected a mismatch"),
    ("comparator_match_1_v", 0.5, "expected a match"),
    ("comparator_delay_match_ps", "nan", "not finite"),
    ("comparator_energy_match_hold_fj", "", "not a number"),
])
def test_bad_comparator_log(name, value, message):
    with pytest.raises(ComparatorError, match=message):
        comparator._comparator(log({**PRINTS, name: value}), "the test log")


def test_missing_and_doubled_prints():
    text = log(PRINTS)
    with pytest.raises(ComparatorError, match="0 'comparator_input_cap_ff' lines"):
        comparator._comparator(text.replace("comparator_input_cap_ff", "other"), "the test log")
    with pytest.raises(ComparatorError, match="2 'comparator_strobe_cap_ff' lines"):
        comparator._comparator(text + "\ncomparator_strobe_cap_ff = 2", "the test log")
