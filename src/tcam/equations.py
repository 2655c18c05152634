"""First-cut model of the search: line loads, race, strobe, delay, margins and energy by term."""

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

WORDS = 16
BITS = 16
LINES = WORDS + 1     # the words and the dummy word
CELLS = WORDS * BITS

# SEARCH SEQUENCE
# The mean search of the bench's sequence: half the pairs change, one column goes from
# masked to searched, one word matches and two held outputs change.
TOGGLE_SHARE = 0.5
UNMASKED_COLUMNS = 1.0
MATCHING_WORDS = 1.0
OUTPUTS_CHANGING = 2.0

# ESTIMATES OF WIRING
# Stated estimates until the array and its periphery are drawn.
ML_WIRE_FF = 1.0           # match line from the array edge to its periphery
CONTROL_WIRE_FF = 8.0      # one control line along 17 rows of 2.35 um, about 0.2 fF/um
CLK_WIRE_FF = 18.0         # clk along 16 columns of 5.7 um, about 0.2 fF/um
JUNCTION_LENGTH_UM = 0.34  # source and drain length the kit assumes when ad and pd are not given

# MEASURED ON THE PERIPHERY BENCHES
# Figures of `tcam periphery` at tt that replace the first prediction's estimates (doc/periphery.md).
# Energies are per cycle, as capacitance times the supply squared.
DRIVER_KEEP_FF = 0.01      # a driver whose column keeps its bit, from its own supply
DRIVER_CHANGE_FF = 4.71    # a driver whose column's lines change, beyond C_SL: 8 changing to 1 unmasked
DRIVER_CLK_FF = 0.93       # one driver's clk input, charged by the clock block
SEARCH_PIN_FF = 1.26       # SEARCH[i] pin into its driver
MASK_PIN_FF = 1.16         # MASK[i] pin into its driver
CLK_PIN_FF = 2.47          # CLK pin into its buffer
CLOCK_INTERNAL_FF = 20.7   # the clock block's own nodes, pin buffer included, beyond its output loads
CHARGE_OFF_STROBE_FF = 3.3 # the charge-off NAND's strobeb input, on the strobe net
SWITCH_GATE_SHARE = 0.56   # charge drawn by a switch gate on chgb over its table capacitance, since the
                           # switch turns off with its source near the match line
BIAS_STATIC_SHARE = 0.33   # static current of the bias cell and its V_ref buffer over I_ML
DETECTOR_LOAD_FF = 1.5     # the auto-zeroed detector on the dummy line, from the line's crossing time

# TIMING
PIN_BUFFER_FO4 = 0.6       # the CLK pin buffer, in FO4 delays
RELEASE_FO4 = 1.1          # pin buffer to the later of pre and chgb falling, each gate on its own net
DRIVER_STAGES = 1.65       # SEARCH pin edge to the line's drive node, in FO4 delays
DRIVE_SETTLE_TAUS = 2.1    # far end of a search line within 10% of its rail, after its drive node
SETTLE_TAUS = math.log(50) # the dummy line from its level to within 1% of ground in precharge
CHARGE_OFF_STAGES = 1      # strobe to the charge switches' gates, in FO4 delays
RACE_HOLD_PS = 50.0        # race phase kept open past the comparators' decision
CYCLE_STEP_NS = 0.1

# BIAS CELL
# The reference from the bias cell's integers, fitted on the bias bench over a sweep of each
# integer at 1.08 V (doc/periphery.md): with L loop stacks and M mirror units, the chain's top
# is A (L/25)^-alpha, a tap n stacks up reads top (n/L)^p, V_ref adds the buffer's offset, the
# settled single mismatch is B (M/15)^q (L/25)^-beta and the static current E (L/25)^-t.
# Each is within 2.2% of the bench over the sweep.
BIAS_MODEL = {   # A V, alpha, p, offset V, B V, q, beta, E uA, t
    "tt": (0.1862, -0.0004, 1.1563, 0.0064, 0.1007, 0.8563, 0.8861, 6.60, 0.905),
    "ss_hot": (0.1880, -0.2684, 1.1400, 0.0065, 0.1022, 0.8319, 0.6971, 5.13, 0.668),
    "ff_cold": (0.1770, 0.4769, 1.1388, 0.0064, 0.0989, 0.9782, 1.3346, 7.54, 1.298),
    "ff_hot": (0.2232, -0.2796, 1.1213, 0.0029, 0.1223, 0.8408, 0.7004, 7.25, 0.657),
}

# KICK AT THE DECISION
# What the strobe's kick leaves on each side at the decision, from the kick bench of 17 comparators
# on the bias cell's V_ref (mV lost by the matching line's lead, by the mismatch side). Both sides
# lose, so it replaces the one-sided estimate of 17 kicks onto the V_ref capacitor where it was run.
KICK_LOSS_MV = {"tt": (2.0, 2.7), "ss_hot": (3.1, 1.6), "ff_cold": (0.4, 3.2), "ff_hot": (0.9, 2.7)}

# STROBE SPREAD
# Sigma of the strobe time from the release over 40 mismatch samples of the detector trip bench, on
# the dummy line's own slope with its charge device's spread included (ps). Where it was run it
# replaces the estimate from the detector's slow-ramp offset.
STROBE_SIGMA_PS = {"tt": 22.0, "ss_hot": 28.1, "ff_cold": 15.7, "ff_hot": 12.6}

# BUDGET
# The lean periphery's energy budget in fJ per mean search, at tt and at each term's worst corner
# (architecture, "The lean periphery").
BUDGET_FJ = {
    "search lines": (265.0, 270.0),
    "search-line drivers": (55.0, 60.0),
    "match lines": (250.0, 265.0),
    "comparators": (140.0, 165.0),
    "clock, release and strobe": (110.0, 115.0),
    "detector": (15.0, 20.0),
    "bias and V_ref buffer": (20.0, 23.0),
    "storage leakage": (0.0, 13.0),
}

# ML-gated nMOS sense: the matching line overshoots the trip point before the slow
# input stage turns (architecture, "Probe results")
NSENSE_OVERSHOOT_V = 0.15
NSENSE_ENERGY_SHARE = 0.3  # its inverter and latch against a clocked comparator's energy

# YIELD
# 99% of mismatch samples at a corner pass all their decisions: 40 samples, each with one
# match and two single-mismatch decisions on each of the 16 words.
DECISIONS_PER_SAMPLE = 3 * WORDS
SAMPLES = 40


class EquationsError(Exception):
    pass


# MEASURED LINES
@dataclass(frozen=True)
class Lines:
    """Line capacitances of the extracted core per corner at each drawn compare width."""
    widths: tuple
    corners: dict   # corner name to {figure: tuple over widths}

    def at(self, corner, width):
        if corner not in self.corners:
            raise EquationsError(f"the line table has no corner '{corner}'")
        low, high = self.widths[0], self.widths[-1]
        if not low - 1e-9 <= width <= high + 1e-9:
            raise EquationsError(f"compare width {width} um is outside the measured lines ({low} to {high} um)")
        figures = self.corners[corner]
        return {name: _interpolate(self.widths, values, width) for name, values in figures.items()}


LINE_FIGURES = ("sl_rise_ff", "ml_match_ff", "dummy_pct")


def load_lines(path="design/line_caps.toml"):
    path = Path(path)
    if not path.is_file():
        raise EquationsError(f"line table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EquationsError(f"{path}: not valid TOML ({error})") from None
    entries = data.get("width")
    if not isinstance(entries, list) or len(entries) < 2:
        raise EquationsError(f"{path}: needs at least two [[width]] entries")
    entries = sorted(entries, key=lambda entry: entry.get("compare_w", 0))
    widths = tuple(_positive(entry.get("compare_w"), f"{path}: compare_w") for entry in entries)
    if len(set(widths)) != len(widths):
        raise EquationsError(f"{path}: compare widths repeat")
    names = [set(key for key in entry if key != "compare_w") for entry in entries]
    if any(found != names[0] for found in names):
        raise EquationsError(f"{path}: every width must list the same corners")
    corners = {}
    for corner in sorted(names[0]):
        figures = {}
        for figure in LINE_FIGURES:
            values = []
            for entry, width in zip(entries, widths):
                row = entry[corner]
                if not isinstance(row, dict) or figure not in row:
                    raise EquationsError(f"{path}: {corner} at {width} um has no {figure}")
                value = row[figure]
                if figure == "dummy_pct":
                    values.append(_finite(value, f"{path}: {corner} {figure} at {width} um"))
                else:
                    values.append(_positive(value, f"{path}: {corner} {figure} at {width} um"))
            figures[figure] = tuple(values)
        corners[corner] = figures
    return Lines(widths, corners)


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EquationsError(f"{where} = {value!r} is not a number")
    return float(value)


def _positive(value, where):
    value = _finite(value, where)
    if value <= 0:
        raise EquationsError(f"{where} = {value} must be positive")
    return value


def _interpolate(xs, ys, x):
    """Piecewise-linear in x; x must lie within xs."""
    if x <= xs[0]:
        return ys[0]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def _inverse(xs, ys, y):
    """x where the rising table ys(xs) reaches y, or None outside the table."""
    if y < ys[0] or y > ys[-1]:
        return None
    for index in range(1, len(xs)):
        if y <= ys[index]:
            share = (y - ys[index - 1]) / (ys[index] - ys[index - 1])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    return xs[-1]


# DESIGN
@dataclass(frozen=True)
class Design:
    """The sizing variables."""
    compare_w: float          # um, both compare devices
    vref: float               # V
    k: float                  # settled single-mismatch level over vref
    lead_columns: int         # further dummy columns
    detector_fraction: float  # detector trip point over vref
    comparator_scale: float   # comparator widths over the characterized ones
    charge_w: float           # um, charge device
    driver_p_w: float         # um, search-line driver pMOS (the nMOS is half)
    sense: str = "comparator" # or "nsense", the ML-gated nMOS input
    release: str = "setup"    # or "replica", a replica search line
    loop_stacks: int = 0      # bias cell integers; 0 leaves V_ref, k and the trip point to the fields above
    vref_stacks: int = 0
    detector_stacks: int = 0
    mirror_units: int = 0


@dataclass(frozen=True)
class Parts:
    """Fixed sizes of the periphery that the sizing does not move."""
    charge_l: float
    switch_w: float
    precharge_w: float
    replica_w: float
    replica_stacks: int       # replica stacks under the bias cell's V_ref tap
    vref_cap_pf: float
    strobe_load_ff: float     # the comparators' strobe inputs and their wire


def parts_from_sizes(sizes):
    charge = sizes.part("charge", "l", "switch_w")
    bias = sizes.part("bias", "replica_w", "vref_stacks", "vref_cap_pf")
    return Parts(charge["l"], charge["switch_w"], sizes.part("precharge", "w")["w"], bias["replica_w"],
                 int(bias["vref_stacks"]), bias["vref_cap_pf"],
                 sizes.part("detector", "strobe_load_ff")["strobe_load_ff"])


def reference(design, condition):
    """(V_ref, settled single-mismatch level, trip point, static uA) that the bias cell's integers give,
    or None where the design has no integers or the model was not fitted at the condition."""
    if not design.loop_stacks or condition not in BIAS_MODEL:
        return None
    loop, vref_tap, detector_tap, units = (design.loop_stacks, design.vref_stacks, design.detector_stacks,
                                           design.mirror_units)
    if not 0 < detector_tap < vref_tap < loop or units < 1:
        raise EquationsError(f"bias cell taps {detector_tap} and {vref_tap} of {loop} stacks with {units} mirror "
                             "units: the taps must rise from the detector to V_ref below the loop's top")
    top, alpha, power, offset, level, q, beta, static, t = BIAS_MODEL[condition]
    chain = top * (loop / 25) ** -alpha
    return (chain * (vref_tap / loop) ** power + offset,
            level * (units / 15) ** q * (loop / 25) ** -beta,
            chain * (detector_tap / loop) ** power,
            static * (loop / 25) ** -t)


# DEVICE FIGURES
def _row(device, key):
    try:
        value = device[key]
    except KeyError:
        raise EquationsError(f"the device table has no {key}") from None
    return value


def drain_ff(device, kind, width):
    """Drain of a periphery device: junction at the kit's default geometry and gate overlap."""
    area = width * JUNCTION_LENGTH_UM
    perimeter = 2 * (width + JUNCTION_LENGTH_UM)
    overlap = _row(device, "nmos_cov_ff_per_um") * width
    return _row(device, f"{kind}_cj_ff_per_um2") * area + _row(device, f"{kind}_cjsw_ff_per_um") * perimeter + overlap


def gate_ff(device, kind, width, length=0.13):
    return _row(device, f"{kind}_cgg_ff_per_um") * width * length / 0.13


def stack_ua(device, width, volts):
    """Two-device stack current at a width and drain voltage."""
    at_width = _interpolate(_row(device, "stack_w_um"), _row(device, "stack_ua"), width)
    shape_v, shape_ua = _row(device, "stack_v"), _row(device, "stack_ua_at_v")
    at_tenth = _interpolate(shape_v, shape_ua, 0.1)
    return at_width * _interpolate((0.0,) + tuple(shape_v), (0.0,) + tuple(shape_ua), volts) / at_tenth


def stack_ohm(device, width, volts):
    return volts / (stack_ua(device, width, volts) * 1e-6)


def comparator_figure(device, key, scale):
    """A comparator energy between its characterized size and twice that, linear in the scale."""
    single, double = _row(device, key), _row(device, key.replace("_fj", "_2x_fj"))
    return single + (double - single) * (scale - 1.0)


def comparator_offset_mv(device, scale):
    single, double = _row(device, "comparator_offset_mv"), _row(device, "comparator_offset_2x_mv")
    return single * (double / single) ** math.log2(scale)


# RACE
def exponential(volts_final, tau, time):
    return volts_final * -math.expm1(-time / tau)


@dataclass
class Figures:
    condition: str
    vdd: float
    c_sl_ff: float
    c_ml_ff: float
    c_dummy_ff: float
    r_stack_ohm: float
    r_replica_ohm: float
    i_ml_ua: float
    vref: float
    v_detector: float
    release_ps: float
    detect_ps: float        # release to the dummy crossing the detector's trip point
    latency_ps: float
    strobe_ps: float        # release to the strobe
    delay_ns: float
    search_time_ns: float
    precharge_phase_ns: float
    race_phase_ns: float
    v_match: float
    v_mismatch: float
    margin_mv: float
    lead_mv: float
    mismatch_side_mv: float
    kick_mv: float          # match line's kick less the reference's, at the decision, by estimate
    slope_match: float      # V/ps at the strobe
    slope_mismatch: float
    drive_ps: float         # SEARCH pin edge to the search lines settled, the setup to CLK rising
    pin_buffer_ps: float = 0.0  # CLK pin buffer, ahead of the release
    decide_ps: float = 0.0  # strobe to MATCH
    cycle_ns: float = 0.0
    energy_fj: dict = field(default_factory=dict)
    energy_worst_fj: dict = field(default_factory=dict)
    energy_fj_per_bit: float = 0.0
    energy_worst_fj_per_bit: float = 0.0
    sigma: dict = field(default_factory=dict)


def loads(design, device, lines, parts):
    """C_SL, C_ML and the dummy line in fF."""
    periphery = (drain_ff(device, "nmos", parts.precharge_w) + drain_ff(device, "pmos", parts.switch_w)
                 + comparator_input_ff(device, design) + ML_WIRE_FF)
    c_ml = lines["ml_match_ff"] + periphery
    column = lines["ml_match_ff"] / BITS
    c_dummy = (lines["ml_match_ff"] * (1 + lines["dummy_pct"] / 100) + design.lead_columns * column
               + periphery + DETECTOR_LOAD_FF)
    c_sl = (lines["sl_rise_ff"] + drain_ff(device, "pmos", design.driver_p_w)
            + drain_ff(device, "nmos", design.driver_p_w / 2))
    return c_sl, c_ml, c_dummy


def comparator_input_ff(device, design):
    if design.sense == "nsense":
        return gate_ff(device, "nmos", 0.3)
    return _row(device, "comparator_input_cap_ff") * design.comparator_scale


def charge_current(device, parts, design, current_ua, volts):
    """The charge device's current at a match-line voltage, set to current_ua at 0.15 V."""
    at_low = _row(device, "charge_ua_per_um")
    at_high = _row(device, "charge_ua_per_um_drain_0v35")
    density = current_ua / design.charge_w
    vsg = _inverse(_row(device, "charge_vsg_v"), at_low, density)
    if vsg is None:
        return None
    high = _interpolate(_row(device, "charge_vsg_v"), at_high, vsg)
    droop = (1.0 - high / density) / 0.2   # fall of current per volt of match line
    if abs(droop) < 1e-9:
        droop = 0.0
    return current_ua * (1.0 - droop * (volts - 0.15)), droop, vsg


def predict(design, condition, device, lines, parts, cycle_ns=None, mismatch=None):
    """Every figure at one condition. cycle_ns, when given, sets the static energy."""
    vdd = condition.vdd
    c_sl, c_ml, c_dummy = loads(design, device, lines, parts)
    fo4 = _row(device, "fo4_ps")

    # LEVELS AND CURRENT
    if design.sense == "nsense":
        vref = _row(device, "nsense_trip_v")
        level = design.k * design.vref     # the bias sets the mismatch level, which the trip point does not follow
    else:
        vref = design.vref
        level = design.k * vref
    bias = None if design.sense == "nsense" else reference(design, condition.name)
    if bias is not None:
        vref, level = bias[0], bias[1]
    r_replica = stack_ohm(device, parts.replica_w, level)
    r_stack = stack_ohm(device, design.compare_w, level)
    settled = level / r_replica * 1e6      # uA into a conducting line at the level
    charge = charge_current(device, parts, design, settled, level)
    if charge is None:
        raise EquationsError(f"{condition.name}: charge device of {design.charge_w} um cannot carry {settled:.1f} uA "
                             "inside the device table's bias range")
    _, droop, _ = charge
    current = settled / (1.0 - droop * (level - 0.15))   # at 0.15 V on the match line

    # A line of C with I(V) = a - b V, and a mismatching one with V / R to ground as well
    a = current * (1 + 0.15 * droop) * 1e-6
    b = current * droop * 1e-6
    def match_line(capacitance_ff, time_ps):
        c = capacitance_ff * 1e-15
        if b <= 0:
            return a * time_ps * 1e-12 / c
        return exponential(a / b, c / b, time_ps * 1e-12)
    def mismatch_line(capacitance_ff, time_ps):
        c = capacitance_ff * 1e-15
        conductance = b + 1.0 / r_stack
        return exponential(a / conductance, c / conductance, time_ps * 1e-12)

    # STROBE
    v_detector = design.detector_fraction * vref if bias is None else bias[2]
    if not 0 < v_detector < vref:
        raise EquationsError(f"{condition.name}: the detector's trip point {v_detector:.3f} V must lie between 0 and "
                             f"V_ref {vref:.3f} V")
    c = c_dummy * 1e-15
    final = a / b if b > 0 else math.inf
    if v_detector >= final:
        raise EquationsError(f"{condition.name}: the dummy line never reaches the detector's {v_detector:.3f} V")
    detect_ps = (-(c / b) * math.log1p(-v_detector / final) if b > 0 else v_detector * c / a) * 1e12
    slope = (a - b * v_detector) / c * 1e-9          # V/ns at the crossing
    latency_ps = detector_latency_ps(device, slope)
    strobe_ps = detect_ps + latency_ps

    v_match = match_line(c_ml, strobe_ps)
    v_mismatch = mismatch_line(c_ml, strobe_ps)
    slope_match = (a - b * v_match) / (c_ml * 1e-15) * 1e-12
    slope_mismatch = (a - (b + 1 / r_stack) * v_mismatch) / (c_ml * 1e-15) * 1e-12

    # TIMING
    pin_buffer_ps = PIN_BUFFER_FO4 * fo4
    release_ps = RELEASE_FO4 * fo4
    driver_ohm = 0.75 * vdd / (_row(device, "pmos_idsat_ua_per_um") * design.driver_p_w * 1e-6)
    settle_ps = DRIVE_SETTLE_TAUS * driver_ohm * c_sl * 1e-15 * 1e12
    drive_ps = DRIVER_STAGES * fo4 + settle_ps
    if design.release == "replica":
        release_ps += drive_ps
    if design.sense == "nsense":
        decide_ps = 2 * fo4
    else:
        decide_ps = _row(device, "comparator_delay_ps")
    delay_ps = pin_buffer_ps + release_ps + strobe_ps + decide_ps
    # One device in its linear region, half the resistance of a stack of the same width
    precharge_ohm = stack_ohm(device, max(parts.precharge_w, _row(device, "stack_w_um")[0]), 0.1) / 2
    discharge_ps = SETTLE_TAUS * precharge_ohm * c_dummy * 1e-15 * 1e12
    precharge_phase = (discharge_ps if design.release == "replica" else max(drive_ps, discharge_ps)) / 1000
    race_phase = (delay_ps + RACE_HOLD_PS) / 1000

    # KICKBACK AT THE DECISION
    if design.sense == "nsense":
        kick_mv = 0.0
    else:
        kick_ml = _row(device, "comparator_kickback_ml_fc") * design.comparator_scale / c_ml * 1000
        kick_ref = LINES * _row(device, "comparator_kickback_fc") * design.comparator_scale / (parts.vref_cap_pf * 1000) * 1000
        kick_mv = kick_ml - kick_ref
    if design.sense == "nsense":
        lead_loss, side_loss = 0.0, 0.0
    else:
        lead_loss, side_loss = KICK_LOSS_MV.get(condition.name, (-kick_mv, kick_mv))
        # a comparator of the study kicks in proportion to its charge against the one benched
        key = "comparator_kickback_characterized_fc"
        if key in device and condition.name in KICK_LOSS_MV:
            ratio = _row(device, "comparator_kickback_fc") * design.comparator_scale / _row(device, key)
            lead_loss, side_loss = lead_loss * ratio, side_loss * ratio

    figures = Figures(
        condition.name, vdd, c_sl, c_ml, c_dummy, r_stack, r_replica, current, vref, v_detector,
        release_ps, detect_ps, latency_ps, strobe_ps, delay_ps / 1000, 0.0, precharge_phase, race_phase,
        v_match, v_mismatch, 1000 * (v_match - v_mismatch), 1000 * (v_match - vref) - lead_loss,
        1000 * (vref - v_mismatch) - side_loss, kick_mv, slope_match, slope_mismatch, drive_ps, pin_buffer_ps,
        decide_ps)

    cycle = cycle_ns if cycle_ns is not None else cycle_for([figures])
    figures.cycle_ns = cycle
    # The setup scheme closes the drivers' latches at CLK rising, with the word set up by the lines' settling
    figures.search_time_ns = figures.delay_ns + (drive_ps / 1000 if design.release == "setup" else 0.0)

    charge_off_ps = strobe_ps + CHARGE_OFF_STAGES * fo4
    figures.energy_fj = energy_terms(design, device, parts, figures, c_sl, (a, b, r_stack), charge_off_ps,
                                     TOGGLE_SHARE * BITS, OUTPUTS_CHANGING)
    figures.energy_worst_fj = energy_terms(design, device, parts, figures, c_sl, (a, b, r_stack), charge_off_ps,
                                           float(BITS), float(WORDS))
    figures.energy_fj_per_bit = sum(figures.energy_fj.values()) / CELLS
    figures.energy_worst_fj_per_bit = sum(figures.energy_worst_fj.values()) / CELLS
    if mismatch is not None:
        figures.sigma = sigmas(design, device, parts, figures, mismatch)
    return figures


def detector_latency_ps(device, slope_v_per_ns):
    """Latency at a dummy slope, linear in the time per volt between the two characterized slopes."""
    fast, slow = _row(device, "detector_latency_ps"), _row(device, "detector_latency_slow_ps")
    per_volt = 1.0 / slope_v_per_ns
    return fast + (slow - fast) * (per_volt - 2.0) / (4.0 - 2.0)


def cycle_for(figures_list):
    """The bench's cycle: both phases of the slowest condition, rounded up."""
    phase = max(max(figures.precharge_phase_ns, figures.race_phase_ns) for figures in figures_list)
    return math.ceil(2 * phase / CYCLE_STEP_NS - 1e-9) * CYCLE_STEP_NS


# ENERGY
def line_charge_fc(a, conductance, capacitance_ff, time_ps, b):
    """Charge the charge device delivers from the release to time_ps into a line of C with
    a conductance to ground (0 for a matching line)."""
    c = capacitance_ff * 1e-15
    t = time_ps * 1e-12
    total = b + conductance
    if total <= 0:
        return a * t * 1e15
    tau = c / total
    final = a / total
    ratio = t / tau
    if ratio < 1e-4:
        integral = final * tau * (ratio ** 2 / 2 - ratio ** 3 / 6)
    else:
        integral = final * (t - tau * -math.expm1(-ratio))
    return (a * t - b * integral) * 1e15


def energy_terms(design, device, parts, figures, c_sl, race, charge_off_ps, changing, outputs_changing):
    """Supply energy of one search by term, fJ."""
    vdd = figures.vdd
    a, b, r_stack = race
    square = vdd * vdd
    terms = {}

    # Search lines and their drivers
    terms["search lines"] = (changing + UNMASKED_COLUMNS) * c_sl * square
    terms["search-line drivers"] = (BITS * DRIVER_KEEP_FF + (changing + UNMASKED_COLUMNS) * DRIVER_CHANGE_FF) * square

    # Match lines: every line draws its charge current from the release to the charge-off
    match = line_charge_fc(a, 0.0, figures.c_ml_ff, charge_off_ps, b)
    mismatch = line_charge_fc(a, 1.0 / r_stack, figures.c_ml_ff, charge_off_ps, b)
    dummy = line_charge_fc(a, 0.0, figures.c_dummy_ff, charge_off_ps, b)
    terms["match lines"] = vdd * (dummy + MATCHING_WORDS * match + (WORDS - MATCHING_WORDS) * mismatch)

    # Comparators, hold latches and output buffers
    if design.sense == "nsense":
        each = NSENSE_ENERGY_SHARE * comparator_figure(device, "comparator_energy_fj", 1.0)
        terms["sense inputs"] = LINES * each + vdd * LINES * figures.c_ml_ff * NSENSE_OVERSHOOT_V
    else:
        held = comparator_figure(device, "comparator_energy_fj", design.comparator_scale)
        toggled = comparator_figure(device, "comparator_energy_toggle_fj", design.comparator_scale)
        terms["comparators"] = LINES * held + outputs_changing * (toggled - held)

    # Release, clk to the drivers and the strobe net, then the detector less the strobe net it drives
    release_load = sum(release_loads_ff(device, parts))
    # The strobe net was sized for the characterized comparator; a sizing of the study brings its own input
    key = "comparator_strobe_cap_characterized_ff"
    characterized = _row(device, key if key in device else "comparator_strobe_cap_ff")
    strobe_extra = LINES * (_row(device, "comparator_strobe_cap_ff") * design.comparator_scale - characterized)
    clock_load = release_load + CLK_WIRE_FF + BITS * DRIVER_CLK_FF + CLOCK_INTERNAL_FF
    strobe = parts.strobe_load_ff + CHARGE_OFF_STROBE_FF + strobe_extra
    terms["clock, release and strobe"] = (clock_load + strobe) * square
    terms["detector"] = _row(device, "detector_energy_fj") - parts.strobe_load_ff * square

    # Bias cell and its V_ref buffer: from its integers where the model holds, else in proportion to I_ML
    bias = None if design.sense == "nsense" else reference(design, figures.condition)
    static_ua = BIAS_STATIC_SHARE * figures.i_ml_ua if bias is None else bias[3]
    terms["bias and V_ref buffer"] = static_ua * vdd * figures.cycle_ns * 1e-6 * 1e-9 * 1e15

    # Two storage cells per bit, each with one pull-down, one pull-up and one access device off, and
    # the gate current of the pull-down and pull-up that conduct
    leak_na = sum(_row(device, f"storage_leak_{name}_na") for name in ("pull_down", "pull_up", "access", "gate"))
    terms["storage leakage"] = CELLS * 2 * leak_na * 1e-9 * vdd * figures.cycle_ns * 1e-9 * 1e15
    if design.release == "replica":
        terms["replica search line"] = (c_sl + DRIVER_CHANGE_FF) * square
    return terms


def release_loads_ff(device, parts):
    """Switched capacitance of pre and of chgb per cycle, each with its wire along 17 rows."""
    pre = LINES * gate_ff(device, "nmos", parts.precharge_w) + CONTROL_WIRE_FF
    chgb = LINES * SWITCH_GATE_SHARE * gate_ff(device, "pmos", parts.switch_w) + CONTROL_WIRE_FF
    return pre, chgb


def match_line_floor_fj(figures, device, required_sigma, delay_limit_ns, margin_limit_mv):
    """The least match-line energy that the margin allows, 17 VDD (C_ML (V_mm + margin) + I_ML t_off).

    The margin is the margin row's limit or the mismatch row's need, whichever is larger, and I_ML is
    lowered until the delay meets its limit, which shortens nothing but the charge-off."""
    if not figures.sigma:
        raise EquationsError(f"{figures.condition}: the match-line floor needs the mismatch sigmas")
    need_mv = required_sigma * (figures.sigma["lead_mv"] + figures.sigma["mismatch_side_mv"])
    margin = max(margin_limit_mv, need_mv) / 1000
    slack_ps = max(0.0, 1000 * (delay_limit_ns - figures.delay_ns))
    current_ua = figures.i_ml_ua * figures.strobe_ps / (figures.strobe_ps + slack_ps)
    off_ps = CHARGE_OFF_STAGES * _row(device, "fo4_ps")
    charge_fc = figures.c_ml_ff * (figures.v_mismatch + margin) + current_ua * off_ps * 1e-3
    return LINES * figures.vdd * charge_fc


# MISMATCH
def sigmas(design, device, parts, figures, mismatch):
    """One-sigma terms from the kit's coefficients, relative (current, resistance) or in mV."""
    vdd = figures.vdd
    charge = charge_current(device, parts, design, figures.i_ml_ua, 0.15)
    if charge is None:
        raise EquationsError(f"{figures.condition}: charge device of {design.charge_w} um cannot carry "
                             f"{figures.i_ml_ua:.1f} uA inside the device table's bias range")
    vsg = charge[2]
    gm_over_id = _interpolate(_row(device, "charge_vsg_v"), _row(device, "charge_gm_over_id"), vsg)
    area = design.charge_w * parts.charge_l
    avt_p = mismatch["pmos_avt_mv_um"] / 1000 / math.sqrt(area)
    beta_p = mismatch["pmos_abeta_pct_um"] / 100 / math.sqrt(area)
    current = math.hypot(gm_over_id * avt_p, beta_p)

    area_n = design.compare_w * 0.13
    overdrive = vdd - _row(device, "nmos_vth_v")
    avt_n = mismatch["nmos_avt_mv_um"] / 1000 / math.sqrt(area_n)
    beta_n = mismatch["nmos_abeta_pct_um"] / 100 / math.sqrt(area_n)
    stack = math.hypot(avt_n / overdrive, beta_n) / math.sqrt(2)

    replica_area = parts.replica_w * 0.13
    replica = math.hypot(mismatch["nmos_avt_mv_um"] / 1000 / math.sqrt(replica_area) / overdrive,
                         mismatch["nmos_abeta_pct_um"] / 100 / math.sqrt(replica_area)) / math.sqrt(2)
    reference = math.hypot(current, replica / math.sqrt(parts.replica_stacks))

    offset = 0.0 if design.sense == "nsense" else comparator_offset_mv(device, design.comparator_scale)
    if design.sense == "nsense":
        trip = mismatch["nmos_avt_mv_um"] / math.sqrt(0.3 * 0.13)
        offset = trip
    detector = _row(device, "detector_offset_mv")

    # Strobe time moves with the dummy's own current and the detector's offset
    time_current = figures.detect_ps * current
    time_detector = figures.c_dummy_ff * 1e-15 * detector / 1000 / (figures.i_ml_ua * 1e-6) * 1e12
    strobe = STROBE_SIGMA_PS.get(figures.condition, math.hypot(time_current, time_detector))
    lead = math.sqrt((1000 * figures.v_match * current) ** 2 + offset ** 2
                     + (1000 * figures.slope_match * strobe) ** 2)
    side = math.sqrt((1000 * figures.v_mismatch) ** 2 * (current ** 2 + stack ** 2 + reference ** 2) + offset ** 2
                     + (1000 * figures.slope_mismatch * strobe) ** 2)
    return {"charge_current": current, "stack": stack, "reference": reference, "offset_mv": offset,
            "detector_mv": detector, "strobe_ps": strobe,
            "lead_mv": lead, "mismatch_side_mv": side}


def with_width(design, width):
    return replace(design, compare_w=width)
