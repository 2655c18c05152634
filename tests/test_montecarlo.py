import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from tcam import montecarlo
from tcam.montecarlo import MonteCarloError

sys.path.insert(0, str(Path(__file__).resolve().parent))
import test_equations as stand_in  # noqa: E402


def figures_with(lead_mv, side_mv, offset_mv=10.0, **sigma):
    figures = stand_in.predict(mismatch=stand_in.MISMATCH)
    figures.lead_mv, figures.mismatch_side_mv = lead_mv, side_mv
    spread = {"charge_current": 0.0, "stack": 0.0, "reference": 0.0, "detector_mv": 0.0, "offset_mv": offset_mv,
              "strobe_ps": 0.0, "lead_mv": offset_mv, "mismatch_side_mv": offset_mv}
    spread.update(sigma)
    figures.sigma = spread
    return figures


def test_decision_probabilities_against_hand():
    # 40 mV over 10 mV is 4 sigma, 50 mV is 5 sigma
    match_side, mismatch_side = montecarlo.decision_probabilities(figures_with(40.0, 50.0))
    assert match_side == pytest.approx(0.5 * math.erfc(4 / math.sqrt(2)), rel=1e-9)
    assert mismatch_side == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=1e-9)


def test_sample_failure_and_yield_against_hand():
    prediction = montecarlo.predict(figures_with(40.0, 50.0))
    p, q = prediction.match_side, prediction.mismatch_side
    failure = 1 - (1 - p) ** 16 * (1 - q) ** 32
    assert prediction.sample_failure == pytest.approx(failure, rel=1e-9)
    assert prediction.yield_40 == pytest.approx((1 - failure) ** 40, rel=1e-9)
    assert prediction.failures_1000 == pytest.approx(1000 * failure, rel=1e-9)


def test_drawn_failures_follow_the_analytic_spread():
    # 2 sigma on the match side: 2.3% of words, 31% of samples of 16 words
    figures = figures_with(20.0, 1000.0)
    expected = 1 - (1 - 0.5 * math.erfc(2 / math.sqrt(2))) ** 16
    drawn = montecarlo.draw(figures, 2000) / 2000
    assert drawn == pytest.approx(expected, abs=0.03)


def test_drawn_mismatch_side_follows_the_stack_spread():
    # 5% of stack resistance on a 150 mV level is 7.5 mV, so 15 mV is 2 sigma on each of 32 stacks
    figures = figures_with(1000.0, 15.0, offset_mv=0.0, stack=0.05)
    figures.v_mismatch = 0.15
    expected = 1 - (1 - 0.5 * math.erfc(2 / math.sqrt(2))) ** 32
    assert montecarlo.draw(figures, 2000) / 2000 == pytest.approx(expected, abs=0.03)


def test_required_sigma_against_hand():
    per_decision = (1 - 0.99 ** (1 / 40)) / 48
    assert per_decision == pytest.approx(5.234e-6, rel=1e-3)
    assert montecarlo.required_sigma() == pytest.approx(4.407, abs=0.002)


def test_least_sigmas_both_orders():
    assert montecarlo.least_sigmas(figures_with(30.0, 50.0)) == pytest.approx(3.0)
    assert montecarlo.least_sigmas(figures_with(50.0, 30.0)) == pytest.approx(3.0)


def test_worst_both_orders():
    good, bad = montecarlo.predict(figures_with(60.0, 60.0)), montecarlo.predict(figures_with(30.0, 60.0))
    assert montecarlo.worst([good, bad]) is bad
    assert montecarlo.worst([bad, good]) is bad
    with pytest.raises(MonteCarloError):
        montecarlo.worst([])


def test_no_spread_is_refused():
    figures = figures_with(40.0, 50.0)
    figures.sigma["lead_mv"] = 0.0
    with pytest.raises(MonteCarloError, match="no spread"):
        montecarlo.decision_probabilities(figures)


def test_sigmas_from_the_kit_coefficients_against_hand():
    figures = stand_in.predict(mismatch=stand_in.MISMATCH)
    sigma = figures.sigma
    # charge device 1 x 0.5 um at 30 uA/um: gm/Id 10 - 5 x 29/100 = 8.55 /V
    gm = 10 - 5 * (30 - 1) / 100
    area = 1.0 * 0.5
    assert sigma["charge_current"] == pytest.approx(math.hypot(gm * 2.2e-3 / math.sqrt(area),
                                                               0.33e-2 / math.sqrt(area)), rel=1e-6)
    # two 0.4 x 0.13 um stack devices with 0.68 V of overdrive, each half the resistance
    area = 0.4 * 0.13
    assert sigma["stack"] == pytest.approx(math.hypot(3.9e-3 / math.sqrt(area) / 0.68, 0.5e-2 / math.sqrt(area))
                                           / math.sqrt(2), rel=1e-6)
    assert sigma["offset_mv"] == pytest.approx(10.0)


def test_strobe_sigma_from_the_trip_bench_where_it_ran():
    at_tt = stand_in.predict(mismatch=stand_in.MISMATCH)
    assert at_tt.sigma["strobe_ps"] == 22.0
    lead = math.sqrt((1000 * at_tt.v_match * at_tt.sigma["charge_current"]) ** 2 + 10.0 ** 2
                     + (1000 * at_tt.slope_match * 22.0) ** 2)
    assert at_tt.sigma["lead_mv"] == pytest.approx(lead, rel=1e-9)
    # where the bench did not run, the estimate from the dummy's current and the detector's offset stays
    elsewhere = stand_in.equations.predict(stand_in.DESIGN, stand_in.Corner("tt_0v9", "tt", 1.08, 27.0),
                                           stand_in.DEVICE, stand_in.LINES, stand_in.PARTS, 2.0, stand_in.MISMATCH)
    assert 0 < elsewhere.sigma["strobe_ps"] < 22.0
