"""Mismatch prediction: wrong decisions per word and the yield of the mismatch row."""

from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from tcam import equations

SEED = 1
SCORE_SAMPLES = 1000


class MonteCarloError(Exception):
    pass


@dataclass(frozen=True)
class Prediction:
    condition: str
    match_side: float        # probability that a matching word is decided as a mismatch
    mismatch_side: float     # probability that a single-mismatch word is decided as a match
    sample_failure: float    # probability that a sample holds a wrong output
    yield_40: float          # all 40 samples of the row free of errors
    failures_1000: float     # expected failing samples in 1,000
    drawn_failures_40: int   # failing samples in 40 drawn from the same model
    drawn_failures_1000: int


def decision_probabilities(figures):
    sigma = figures.sigma
    for key in ("lead_mv", "mismatch_side_mv"):
        if not sigma.get(key, 0) > 0:
            raise MonteCarloError(f"{figures.condition}: no spread for {key}")
    return (float(norm.sf(figures.lead_mv / sigma["lead_mv"])),
            float(norm.sf(figures.mismatch_side_mv / sigma["mismatch_side_mv"])))


def sample_failure(match_side, mismatch_side, words=equations.WORDS):
    """One match and two single-mismatch decisions on every word, taken as independent."""
    return 1.0 - (1.0 - match_side) ** words * (1.0 - mismatch_side) ** (2 * words)


def draw(figures, samples, seed=SEED, words=equations.WORDS):
    """Failing samples among `samples` drawn from the linear model of the race.

    The dummy's charge current, the detector's offset and the bias cell's reference are drawn
    once per sample and move every word alike; each word draws its charge current, its
    comparator's offset and the resistance of each of its two stacks.
    """
    if samples < 1:
        raise MonteCarloError("at least one sample is needed")
    sigma = figures.sigma
    rng = np.random.default_rng(seed)
    dummy = rng.standard_normal(samples) * sigma["charge_current"]
    detector = rng.standard_normal(samples) * sigma["detector_mv"]
    reference = rng.standard_normal(samples) * sigma["reference"]
    current = rng.standard_normal((samples, words)) * sigma["charge_current"]
    offset = rng.standard_normal((samples, words)) * sigma["offset_mv"]
    stacks = rng.standard_normal((samples, words, 2)) * sigma["stack"]

    per_mv = figures.c_dummy_ff * 1e-15 / 1000 / (figures.i_ml_ua * 1e-6) * 1e12   # ps per mV of trip point
    shift_ps = -figures.detect_ps * dummy + per_mv * detector
    lead = (figures.lead_mv + 1000 * figures.v_match * current - offset
            + 1000 * figures.slope_match * shift_ps[:, None])
    level = current[:, :, None] + stacks + reference[:, None, None]
    side = (figures.mismatch_side_mv - 1000 * figures.v_mismatch * level + offset[:, :, None]
            - 1000 * figures.slope_mismatch * shift_ps[:, None, None])
    wrong = (lead < 0).any(axis=1) | (side < 0).any(axis=(1, 2))
    return int(wrong.sum())


def predict(figures, samples=equations.SAMPLES):
    match_side, mismatch_side = decision_probabilities(figures)
    failure = sample_failure(match_side, mismatch_side)
    return Prediction(figures.condition, match_side, mismatch_side, failure, (1.0 - failure) ** samples,
                      SCORE_SAMPLES * failure, draw(figures, samples), draw(figures, SCORE_SAMPLES, SEED + 1))


def required_sigma(yield_target=0.99, samples=equations.SAMPLES, decisions=equations.DECISIONS_PER_SAMPLE):
    """Margin in sigmas per decision so that every sample passes with the target probability."""
    per_decision = (1.0 - yield_target ** (1.0 / samples)) / decisions
    return float(norm.isf(per_decision))


def least_sigmas(figures):
    sigma = figures.sigma
    return min(figures.lead_mv / sigma["lead_mv"], figures.mismatch_side_mv / sigma["mismatch_side_mv"])


def worst(predictions):
    """The prediction with the highest sample failure."""
    if not predictions:
        raise MonteCarloError("no predictions to compare")
    return max(predictions, key=lambda prediction: prediction.sample_failure)
