"""Characterization of the match-line comparator, the dummy-line detector and the nMOS sense input."""

import math
import re
from pathlib import Path

from tcam import kit, simulate, spec

DECK_FOLDER = Path(__file__).resolve().parents[2] / "benches" / "characterize"
MODEL_LINE = re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$", re.IGNORECASE | re.MULTILINE)
SIZE_FIELD = re.compile(r"\{(comparator|detector)\.([a-z0-9_]+)\}")
VALUE_FIELD = re.compile(r"\{(vdd|temp|vref|vdet|slope|load)\}")


class ComparatorError(Exception):
    pass


# DECKS
def _size_text(key, value):
    return f"{value:.3f}u" if key == "l" or key.endswith(("_w", "_l")) else f"{value:g}"


def render(deck, condition, sizes, values, width_scale=1.0):
    """Deck text for one condition: model section, temperature, supply and sizes filled in."""
    deck = Path(deck)
    if not deck.is_file():
        raise ComparatorError(f"deck {deck} does not exist")
    text = deck.read_text()
    text, count = MODEL_LINE.subn(f".lib cornerMOSlv.lib {kit.corner_section(condition.process)}", text)
    if count != 1:
        raise ComparatorError(f"{deck} must hold exactly one '.lib cornerMOSlv.lib mos_tt' line, found {count}")

    values = {"vdd": condition.vdd, "temp": condition.temp, **values}
    for name in ("vdd", "temp"):
        if f"{{{name}}}" not in text:
            raise ComparatorError(f"{deck} never uses {{{name}}}")

    def value(match):
        name = match.group(1)
        if name not in values:
            raise ComparatorError(f"{deck} uses {{{name}}}, which this condition does not set")
        return f"{values[name]:g}"

    def size(match):
        table, key = match.groups()
        try:
            number = sizes.part(table, key)[key]
        except spec.SizesError as error:
            raise ComparatorError(f"{deck}: {error}") from None
        if key.endswith("_w"):
            number *= width_scale
        return _size_text(key, number)

    return SIZE_FIELD.sub(size, VALUE_FIELD.sub(value, text))


# OFFSET
def offset_sigma_mv(mismatch, input_pair, input_id_over_gm_v, others=()):
    """One-sigma input-referred offset of a differential stage from the kit's Pelgrom coefficients.

    Pairs are (kind, w_um, l_um) for the input pair and (kind, w_um, l_um, gm_ratio) for every
    later pair, kind "nmos" or "pmos". The kit applies a threshold shift of sigma
    A_VT / sqrt(W L) and a current factor of sigma A_beta / sqrt(W L) to every device, on its
    drawn size, so a pair of two devices differs by sqrt(2) times that:

        sigma^2 = 2 A_VT,in^2 / (W L)_in + 2 A_beta,in^2 / (W L)_in (I_D / g_m)_in^2
                  + sum over later pairs of (g_m,k / g_m,in)^2 2 A_VT,k^2 / (W L)_k

    The input pair's current-factor term is referred through I_D / g_m at its own bias point.
    Each later pair enters by its threshold term only, scaled by the ratio of its
    transconductance to the input pair's, both taken where the deck states. The kit's
    separate width and length spreads (dW, dL) are left out; they change the current factor
    of a 0.13 um device by about 2% and move the sum by well under a millivolt.
    """
    def coefficient(kind, name):
        key = f"{kind}_{name}"
        if kind not in ("nmos", "pmos"):
            raise ComparatorError(f"device kind {kind!r} is neither nmos nor pmos")
        if key not in mismatch:
            raise ComparatorError(f"the mismatch coefficients have no {key}")
        value = mismatch[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ComparatorError(f"mismatch coefficient {key} = {value!r} is not a positive number")
        return float(value)

    def area(w, l):
        if not (w > 0 and l > 0):
            raise ComparatorError(f"a pair of {w} um by {l} um has no area")
        return w * l

    kind, w, l = input_pair
    if not (math.isfinite(input_id_over_gm_v) and input_id_over_gm_v > 0):
        raise ComparatorError(f"I_D / g_m = {input_id_over_gm_v} V of the input pair is not positive")
    variance = 2 * coefficient(kind, "avt_mv_um") ** 2 / area(w, l)
    variance += 2 * (10 * coefficient(kind, "abeta_pct_um") * input_id_over_gm_v) ** 2 / area(w, l)
    for kind, w, l, ratio in others:
        if not (math.isfinite(ratio) and ratio > 0):
            raise ComparatorError(f"g_m ratio {ratio} of the {kind} pair is not positive")
        variance += ratio ** 2 * 2 * coefficient(kind, "avt_mv_um") ** 2 / area(w, l)
    return math.sqrt(variance)


# JOBS
STROBE_LOAD_FF = 17 * 3.0 + 10.0   # 17 comparator strobe inputs of about 3 fF and 10 fF of wire
DETECTOR_TRIP_V = 0.15
SLOPES = {"detector": 0.5, "detector_slow": 0.25}   # V/ns of the dummy line


def _reference(sizes):
    return sizes.part("sense", "vref")["vref"]


def jobs(condition, sizes):
    """(name, deck text) of every run at one condition."""
    comparator = DECK_FOLDER / "comparator.sp"
    found = [("comparator", render(comparator, condition, sizes, {"vref": _reference(sizes)})),
             ("comparator_2x", render(comparator, condition, sizes, {"vref": _reference(sizes)}, 2.0))]
    for name, slope in SLOPES.items():
        found.append((name, render(DECK_FOLDER / "detector.sp", condition, sizes,
                                   {"vdet": DETECTOR_TRIP_V, "slope": slope, "load": STROBE_LOAD_FF})))
    found.append(("nsense", render(DECK_FOLDER / "nsense.sp", condition, sizes, {})))
    return found


# FIGURES
def printed(text, names, where):
    return simulate.printed(text, names, ComparatorError, where)


DECISIONS = ("comparator_match_1_v", "comparator_match_2_v", "comparator_match_3_v", "comparator_match_4_v",
             "comparator_match_5_v")
DECIDED = (True, True, False, False, True)   # the deck's sequence: match, match, mismatch, mismatch, match
COMPARATOR_PRINTS = DECISIONS + (
    "comparator_input_gm_over_id", "comparator_latch_n_gm_ratio", "comparator_latch_p_gm_ratio",
    "comparator_delay_match_ps", "comparator_delay_mismatch_ps",
    "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
    "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj",
    "comparator_kick_ref_match_fc", "comparator_kick_ref_mismatch_fc",
    "comparator_kick_ml_match_fc", "comparator_kick_ml_mismatch_fc",
    "comparator_strobe_cap_ff", "comparator_input_cap_ff")
DETECTOR_PRINTS = ("detector_tail_ua", "detector_latency_ps", "detector_energy_fj")


def detector_offset_mv(mismatch, input_w, input_l, load_w, length):
    """The amplifier's pair and its mirror load, the load taken at equal transconductance."""
    pair = mismatch["pmos_avt_mv_um"] / math.sqrt(input_w * input_l)
    load = mismatch["nmos_avt_mv_um"] / math.sqrt(load_w * length)
    return math.sqrt(2 * (pair ** 2 + load ** 2))


def _comparator(text, where):
    values = printed(text, COMPARATOR_PRINTS, where)
    # MATCH sits at a rail after each decision: above 0.8 V for a match, under 0.1 V otherwise
    for name, match in zip(DECISIONS, DECIDED):
        level = values[name]
        if (match and level < 0.8) or (not match and level > 0.1):
            raise ComparatorError(f"{where}: decision {name} reads {level:.3g} V, "
                                  f"expected a {'match' if match else 'mismatch'}")
    return values


def figures(condition, sizes, logs, mismatch):
    where = lambda name: f"the {name} run at {condition.name}"
    for name, _ in jobs(condition, sizes):
        if name not in logs:
            raise ComparatorError(f"no output of the {name} run at {condition.name}")
    single = _comparator(logs["comparator"], where("comparator"))
    double = _comparator(logs["comparator_2x"], where("comparator_2x"))
    fast = printed(logs["detector"], DETECTOR_PRINTS, where("detector"))
    slow = printed(logs["detector_slow"], DETECTOR_PRINTS, where("detector_slow"))
    trip = printed(logs["nsense"], ("nsense_trip_v",), where("nsense"))["nsense_trip_v"]

    part = sizes.part("comparator", "input_w", "input_l", "latch_n_w", "latch_p_w", "l")
    detector = sizes.part("detector", "input_w", "input_l", "load_w", "l")

    def offset(values, scale):
        latches = (("nmos", part["latch_n_w"] * scale, part["l"], values["comparator_latch_n_gm_ratio"]),
                   ("pmos", part["latch_p_w"] * scale, part["l"], values["comparator_latch_p_gm_ratio"]))
        return offset_sigma_mv(mismatch, ("pmos", part["input_w"] * scale, part["input_l"]),
                               1 / values["comparator_input_gm_over_id"], latches)

    def mean(values, first, second):
        return (values[first] + values[second]) / 2

    found = {
        "comparator_energy_fj": mean(single, "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj"),
        "comparator_energy_2x_fj": mean(double, "comparator_energy_match_hold_fj",
                                        "comparator_energy_mismatch_hold_fj"),
        "comparator_energy_toggle_fj": mean(single, "comparator_energy_match_toggle_fj",
                                            "comparator_energy_mismatch_toggle_fj"),
        "comparator_energy_toggle_2x_fj": mean(double, "comparator_energy_match_toggle_fj",
                                               "comparator_energy_mismatch_toggle_fj"),
        "comparator_kickback_fc": max(abs(single["comparator_kick_ref_match_fc"]),
                                      abs(single["comparator_kick_ref_mismatch_fc"])),
        "comparator_kickback_ml_fc": max(abs(single["comparator_kick_ml_match_fc"]),
                                         abs(single["comparator_kick_ml_mismatch_fc"])),
        "comparator_delay_ps": max(single["comparator_delay_match_ps"], single["comparator_delay_mismatch_ps"]),
        "comparator_input_cap_ff": single["comparator_input_cap_ff"],
        "comparator_strobe_cap_ff": single["comparator_strobe_cap_ff"],
        "comparator_offset_mv": offset(single, 1.0),
        "comparator_offset_2x_mv": offset(double, 2.0),
        "detector_latency_ps": fast["detector_latency_ps"],
        "detector_latency_slow_ps": slow["detector_latency_ps"],
        "detector_energy_fj": fast["detector_energy_fj"],
        "detector_tail_ua": fast["detector_tail_ua"],
        "detector_offset_mv": detector_offset_mv(mismatch, detector["input_w"], detector["input_l"],
                                                 detector["load_w"], detector["l"]),
        "nsense_trip_v": trip,
    }
    for key, value in found.items():
        if not value > 0:
            raise ComparatorError(f"{key} = {value} at {condition.name} is not positive")
    return found
