"""Characterization of the match-line comparator, the dummy-line detector and the nMOS sense input."""

import dataclasses
import math
import re
from pathlib import Path

from tcam import kit, simulate, spec

DECK_FOLDER = Path(__file__).resolve().parents[2] / "benches" / "characterize"
MODEL_LINE = re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$", re.IGNORECASE | re.MULTILINE)
SIZE_FIELD = re.compile(r"\{(comparator|detector)\.([a-z0-9_]+)\}")
VALUE_FIELD = re.compile(r"\{(vdd|temp|vref|vdet|slope|cycle)\}")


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

    text = SIZE_FIELD.sub(size, VALUE_FIELD.sub(value, text))
    return _inline_periphery(text, deck, sizes, width_scale)


PERIPHERY_INCLUDE = re.compile(r"^\.include\s+periphery\.spice\s*$", re.IGNORECASE | re.MULTILINE)


def _inline_periphery(text, deck, sizes, width_scale):
    """The deck with its include of the periphery netlist replaced by the subcircuits it instances.

    The device table runs a deck as one text, so the subcircuits that the block is built
    from are written into it. The comparator widths take the deck's width scale.
    """
    found = PERIPHERY_INCLUDE.findall(text)
    if not found:
        return text
    if len(found) > 1:
        raise ComparatorError(f"{deck} includes periphery.spice {len(found)} times")
    from tcam import periphery

    if width_scale != 1.0:
        tables = {name: dict(values) for name, values in sizes.periphery.items()}
        tables["comparator"] = {key: value * width_scale if key.endswith("_w") else value
                                for key, value in tables.get("comparator", {}).items()}
        sizes = dataclasses.replace(sizes, periphery=tables)

    used = set(re.findall(r"^X\S*\s.*?\b(tcam_\w+)\s*$", text, flags=re.MULTILINE))
    if not used:
        raise ComparatorError(f"{deck} includes periphery.spice but instances none of its subcircuits")
    written, failures = [], []
    for module in periphery.MODULES:
        try:
            subckts = module.subckts(sizes)
        except spec.SizesError as error:
            failures.append(str(error))
            continue
        for item in subckts:
            name = item.split()[1]
            if name in used:
                written.append(item)
                used.discard(name)
    if used:
        reason = f" ({'; '.join(failures)})" if failures else ""
        raise ComparatorError(f"{deck}: the sizes give no subcircuit {', '.join(sorted(used))}{reason}")
    return PERIPHERY_INCLUDE.sub(lambda match: "\n".join(written).rstrip("\n"), text)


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
    transconductance to the input pair's. The decks take every g_m where that pair first sets
    the decision: for the comparator the input pair at the start of a decision (tail on, drains
    at reset), the latch pMOS as the outputs leave reset and the latch nMOS at the balance
    point; for the detector both pairs at balance, DML at VDET. Later stages (hold latch,
    inverters) are left out, and so are the kit's separate width and length spreads (4 nm and
    2 nm per device), which at the committed sizes add under 0.5 mV to the sum.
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
VDET_V = 0.15
SLOPES = {"detector": 0.5, "detector_slow": 0.25}   # V/ns of the dummy line
STROBE_INPUTS = 17
STROBE_WIRE_FF = 10.0
STROBE_LOAD_TOLERANCE = 0.15   # the detector's load against the measured strobe inputs


def jobs(condition, sizes):
    """(job name, deck text) of every run at one condition."""
    vref = {"vref": sizes.part("sense", "vref")["vref"]}
    found = [("comparator", render(DECK_FOLDER / "comparator.sp", condition, sizes, vref)),
             ("comparator_2x", render(DECK_FOLDER / "comparator.sp", condition, sizes, vref, width_scale=2.0))]
    for name, slope in SLOPES.items():
        values = {"vdet": VDET_V, "slope": slope, "cycle": sizes.part("sense", "cycle_ns")["cycle_ns"] * 1e-9}
        found.append((name, render(DECK_FOLDER / "detector.sp", condition, sizes, values)))
    found.append(("nsense", render(DECK_FOLDER / "nsense.sp", condition, sizes, {})))
    return found


# PRINTED VALUES
COMPARATOR_PRINTS = (
    "comparator_match_1_v", "comparator_match_2_v", "comparator_match_3_v", "comparator_match_4_v",
    "comparator_match_5_v", "comparator_input_gm_over_id", "comparator_latch_n_gm_ratio",
    "comparator_latch_p_gm_ratio", "comparator_delay_match_ps", "comparator_delay_mismatch_ps",
    "comparator_energy_match_hold_fj", "comparator_energy_mismatch_hold_fj",
    "comparator_energy_match_toggle_fj", "comparator_energy_mismatch_toggle_fj",
    "comparator_kick_ref_match_fc", "comparator_kick_ref_mismatch_fc",
    "comparator_kick_ml_match_fc", "comparator_kick_ml_mismatch_fc",
    "comparator_strobe_cap_ff", "comparator_input_cap_ff")
DETECTOR_PRINTS = ("detector_tail_ua", "detector_input_gm_over_id", "detector_load_gm_ratio", "detector_trip_v",
                   "detector_latency_ps", "detector_energy_fj")
NSENSE_PRINTS = ("nsense_trip_v",)
DECIDED = {"comparator_match_1_v": True, "comparator_match_2_v": True, "comparator_match_3_v": False,
           "comparator_match_4_v": False, "comparator_match_5_v": True}
RAIL_FRACTION = 0.1   # a decided MATCH sits within this fraction of the supply from its rail

# MISMATCH RUNS OF THE PERIPHERY BENCHES
# The Pelgrom sum of offset_sigma_mv leaves out the hold latch and the reset devices; over 40
# samples the comparator_offset bench gave 18.8 mV at tt and 22.5 mV at ff_hot against its
# 15.2 and 18.7 mV, so the sum is scaled by their mean ratio. The auto-zeroed detector stores
# its first inverter's offset; the detector_offset bench gave 2.5 mV at tt and 3.0 mV at ff_hot.
COMPARATOR_OFFSET_SCALE = 1.22
DETECTOR_OFFSET_MV = 3.0


def printed(text, names, where):
    return simulate.printed(text, names, ComparatorError, where)


def larger_magnitude(first, second):
    """The one of two signed values that is larger in magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def _positive(values, names, where):
    for name in names:
        if values[name] <= 0:
            raise ComparatorError(f"{name} = {values[name]} in {where} is not positive")


def check_decisions(values, vdd, where, error=ComparatorError):
    """Refuses a run whose MATCH is off its rail or on the wrong one after any decision."""
    for name, match in DECIDED.items():
        level = values[name]
        if (match and level < (1 - RAIL_FRACTION) * vdd) or (not match and level > RAIL_FRACTION * vdd):
            raise error(f"{where}: MATCH reads {level:.3g} V after decision {name.split('_')[2]}, "
                        f"which should be a {'match' if match else 'mismatch'}")


def comparator_values(text, vdd, where):
    """A comparator run's values, refused where a decision is wrong or a figure has no sense."""
    values = printed(text, COMPARATOR_PRINTS, where)
    check_decisions(values, vdd, where)
    _positive(values, [name for name in COMPARATOR_PRINTS if name.endswith(("_ps", "_fj", "_ff"))]
              + ["comparator_input_gm_over_id", "comparator_latch_n_gm_ratio", "comparator_latch_p_gm_ratio"], where)
    return values


def detector_values(text, where):
    values = printed(text, DETECTOR_PRINTS, where)
    _positive(values, DETECTOR_PRINTS, where)
    return values


# FIGURES
def figures(condition, sizes, logs, mismatch):
    """Flat comparator_, detector_ and nsense_ figures of one condition from the printed logs."""
    where = lambda name: f"the {name} run at {condition.name}"
    for name, _ in jobs(condition, sizes):
        if name not in logs:
            raise ComparatorError(f"no output of the {name} run at {condition.name}")
    single = comparator_values(logs["comparator"], condition.vdd, where("comparator"))
    double = comparator_values(logs["comparator_2x"], condition.vdd, where("comparator_2x"))
    fast = detector_values(logs["detector"], where("detector"))
    slow = detector_values(logs["detector_slow"], where("detector_slow"))
    trip = printed(logs["nsense"], NSENSE_PRINTS, where("nsense"))["nsense_trip_v"]
    if not 0 < trip < condition.vdd:
        raise ComparatorError(f"nsense_trip_v = {trip} V in {where('nsense')} is outside the supply")

    detector = sizes.part("detector", "strobe_load_ff")
    needed = STROBE_INPUTS * single["comparator_strobe_cap_ff"] + STROBE_WIRE_FF
    if abs(detector["strobe_load_ff"] - needed) > STROBE_LOAD_TOLERANCE * needed:
        raise ComparatorError(
            f"[detector] strobe_load_ff = {detector['strobe_load_ff']:g} fF, but {STROBE_INPUTS} strobe inputs of "
            f"{single['comparator_strobe_cap_ff']:.3g} fF and {STROBE_WIRE_FF:g} fF of wire make {needed:.1f} fF "
            f"at {condition.name}")

    comparator = sizes.part("comparator", "input_w", "input_l", "latch_n_w", "latch_p_w", "l")

    def comparator_offset(values, scale):
        return COMPARATOR_OFFSET_SCALE * offset_sigma_mv(
            mismatch, ("pmos", comparator["input_w"] * scale, comparator["input_l"]),
            1 / values["comparator_input_gm_over_id"],
            [("nmos", comparator["latch_n_w"] * scale, comparator["l"], values["comparator_latch_n_gm_ratio"]),
             ("pmos", comparator["latch_p_w"] * scale, comparator["l"], values["comparator_latch_p_gm_ratio"])])

    def mean(values, kind):
        return (values[f"comparator_energy_match_{kind}_fj"] + values[f"comparator_energy_mismatch_{kind}_fj"]) / 2

    return {
        "comparator_energy_fj": mean(single, "hold"),
        "comparator_energy_toggle_fj": mean(single, "toggle"),
        "comparator_energy_2x_fj": mean(double, "hold"),
        "comparator_energy_toggle_2x_fj": mean(double, "toggle"),
        "comparator_kickback_fc": larger_magnitude(single["comparator_kick_ref_match_fc"],
                                                   single["comparator_kick_ref_mismatch_fc"]),
        "comparator_kickback_ml_fc": larger_magnitude(single["comparator_kick_ml_match_fc"],
                                                      single["comparator_kick_ml_mismatch_fc"]),
        "comparator_delay_ps": max(single["comparator_delay_match_ps"], single["comparator_delay_mismatch_ps"]),
        "comparator_input_cap_ff": single["comparator_input_cap_ff"],
        "comparator_strobe_cap_ff": single["comparator_strobe_cap_ff"],
        "comparator_offset_mv": comparator_offset(single, 1.0),
        "comparator_offset_2x_mv": comparator_offset(double, 2.0),
        "detector_latency_ps": fast["detector_latency_ps"],
        "detector_latency_slow_ps": slow["detector_latency_ps"],
        "detector_trip_v": fast["detector_trip_v"],
        "detector_tail_ua": fast["detector_tail_ua"],
        "detector_energy_fj": fast["detector_energy_fj"],
        "detector_offset_mv": DETECTOR_OFFSET_MV,
        "nsense_trip_v": trip,
    }
