import math
from pathlib import Path

import pytest

from tcam import equations
from tcam.equations import Design, EquationsError, Parts
from tcam.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# STAND-IN DEVICES
# Round figures with a linear stack (5 kOhm at 0.4 um) and a charge device whose current
# does not droop with the match line, so the race has closed forms.
DEVICE = {
    "nmos_vth_v": 0.4, "pmos_vth_v": 0.4,
    "nmos_idsat_ua_per_um": 500.0, "pmos_idsat_ua_per_um": 200.0,
    "nmos_cgg_ff_per_um": 1.0, "pmos_cgg_ff_per_um": 1.0,
    "nmos_cj_ff_per_um2": 1.0, "nmos_cjsw_ff_per_um": 0.1,
    "pmos_cj_ff_per_um2": 1.0, "pmos_cjsw_ff_per_um": 0.1, "nmos_cov_ff_per_um": 0.3,
    "stack_w_um": [0.2, 0.4, 0.6], "stack_ua": [10.0, 20.0, 30.0],
    "stack_v": [0.05, 0.1, 0.2, 0.3], "stack_ua_at_v": [10.0, 20.0, 40.0, 60.0],
    "charge_vsg_v": [0.3, 0.8], "charge_ua_per_um": [1.0, 101.0],
    "charge_ua_per_um_drain_0v35": [1.0, 101.0], "charge_gm_over_id": [10.0, 5.0],
    "fo4_ps": 20.0,
    "comparator_energy_fj": 5.0, "comparator_energy_2x_fj": 9.0,
    "comparator_energy_toggle_fj": 7.0, "comparator_energy_toggle_2x_fj": 12.0,
    "comparator_kickback_fc": 0.5, "comparator_kickback_ml_fc": 0.5, "comparator_delay_ps": 60.0,
    "comparator_input_cap_ff": 1.0, "comparator_strobe_cap_ff": 2.0,
    "comparator_offset_mv": 10.0, "comparator_offset_2x_mv": 7.0,
    "detector_latency_ps": 50.0, "detector_latency_slow_ps": 70.0, "detector_energy_fj": 20.0,
    "detector_offset_mv": 5.0, "detector_tail_ua": 10.0, "nsense_trip_v": 0.45,
    "storage_leak_pull_down_na": 0.4, "storage_leak_pull_up_na": 0.25, "storage_leak_access_na": 0.25,
    "storage_leak_gate_na": 0.1,
}
MISMATCH = {"nmos_avt_mv_um": 3.9, "nmos_abeta_pct_um": 0.5, "pmos_avt_mv_um": 2.2, "pmos_abeta_pct_um": 0.33}
LINES = {"sl_rise_ff": 25.0, "ml_match_ff": 40.0, "dummy_pct": 0.0}
PARTS = Parts(charge_l=0.5, switch_w=0.5, precharge_w=0.3, replica_w=0.4, replica_stacks=8, vref_cap_pf=0.7,
              strobe_load_ff=10.0)
DESIGN = Design(compare_w=0.4, vref=0.25, k=0.6, lead_columns=4, detector_fraction=0.7, comparator_scale=1.0,
                charge_w=1.0, driver_p_w=1.0)
TT = Corner("tt", "tt", 1.08, 27.0)

# HAND CALCULATION
# Periphery on the match line: precharge drain 0.32 fF, switch drain 0.488 fF, comparator 1 fF, wire 1 fF
C_ML = 40 + (0.3 * 0.34 + 0.1 * 2 * 0.64 + 0.3 * 0.3) + (0.5 * 0.34 + 0.1 * 2 * 0.84 + 0.3 * 0.5) + 1.0 + 1.0
C_DUMMY = C_ML + 4 * 40 / 16 + 1.5                        # four lead columns and the detector
LEVEL = 0.6 * 0.25
R_STACK = 0.15 / 30e-6                                     # 30 uA at 0.15 V
CURRENT = LEVEL / R_STACK
DETECT = C_DUMMY * 1e-15 * 0.7 * 0.25 / CURRENT            # the dummy is at the trip point
SLOPE = CURRENT / (C_DUMMY * 1e-15) * 1e-9                 # V/ns
LATENCY = 50 + 20 * (1 / SLOPE - 2) / 2
STROBE = DETECT + LATENCY * 1e-12
V_MATCH = CURRENT * STROBE / (C_ML * 1e-15)
V_MISMATCH = LEVEL * (1 - math.exp(-STROBE / (R_STACK * C_ML * 1e-15)))


def predict(design=DESIGN, lines=LINES, cycle=2.0, mismatch=None):
    return equations.predict(design, TT, DEVICE, lines, PARTS, cycle, mismatch)


def test_loads_against_hand():
    c_sl, c_ml, c_dummy = equations.loads(DESIGN, DEVICE, LINES, PARTS)
    assert c_ml == pytest.approx(C_ML, rel=1e-9)
    assert c_dummy == pytest.approx(C_DUMMY, rel=1e-9)
    # driver pMOS 1 um and nMOS 0.5 um drains
    drain = lambda w: w * 0.34 + 0.1 * 2 * (w + 0.34) + 0.3 * w
    assert c_sl == pytest.approx(25 + drain(1.0) + drain(0.5), rel=1e-9)


def test_race_against_hand():
    figures = predict()
    assert figures.r_stack_ohm == pytest.approx(R_STACK, rel=1e-6)
    assert figures.i_ml_ua == pytest.approx(CURRENT * 1e6, rel=1e-6)
    assert figures.detect_ps == pytest.approx(DETECT * 1e12, rel=1e-6)
    assert figures.latency_ps == pytest.approx(LATENCY, rel=1e-6)
    assert figures.v_match == pytest.approx(V_MATCH, rel=1e-6)
    assert figures.v_mismatch == pytest.approx(V_MISMATCH, rel=1e-6)
    assert figures.margin_mv == pytest.approx(1000 * (V_MATCH - V_MISMATCH), rel=1e-6)
    # match side above V_ref, mismatch side below it, each less what the kick bench left at tt
    assert figures.lead_mv == pytest.approx(1000 * (V_MATCH - 0.25) - 2.0, rel=1e-6)
    assert figures.mismatch_side_mv == pytest.approx(1000 * (0.25 - V_MISMATCH) - 2.7, rel=1e-6)


def test_kick_estimate_where_the_kick_bench_did_not_run():
    figures = equations.predict(DESIGN, Corner("tt_0v9", "tt", 1.08, 27.0), DEVICE, LINES, PARTS, 2.0)
    assert figures.lead_mv == pytest.approx(1000 * (V_MATCH - 0.25) + figures.kick_mv, rel=1e-6)
    assert figures.mismatch_side_mv == pytest.approx(1000 * (0.25 - V_MISMATCH) - figures.kick_mv, rel=1e-6)


def test_kick_against_hand():
    # 0.5 fC onto the match line against 17 x 0.5 fC onto 0.7 pF
    assert predict().kick_mv == pytest.approx(0.5 / C_ML * 1000 - 17 * 0.5 / 700 * 1000, rel=1e-6)


def test_delay_against_hand():
    # the pin buffer and the release stage behind it, each a fixed number of FO4 delays
    release = equations.RELEASE_FO4 * 20
    pin = equations.PIN_BUFFER_FO4 * 20
    figures = predict()
    assert figures.release_ps == pytest.approx(release, rel=1e-6)
    assert figures.pin_buffer_ps == pytest.approx(pin, rel=1e-9)
    assert figures.decide_ps == 60
    assert figures.delay_ns == pytest.approx((pin + release + STROBE * 1e12 + 60) / 1000, rel=1e-6)
    # the word is set up to CLK rising by the lines' settling time
    c_sl = equations.loads(DESIGN, DEVICE, LINES, PARTS)[0]
    settle = equations.DRIVE_SETTLE_TAUS * 0.75 * 1.08 / (200e-6 * 1.0) * c_sl * 1e-15 * 1e12
    assert figures.drive_ps == pytest.approx(equations.DRIVER_STAGES * 20 + settle, rel=1e-6)
    assert figures.search_time_ns == pytest.approx(figures.delay_ns + figures.drive_ps / 1000, rel=1e-6)


def test_replica_release_adds_the_search_line():
    setup, replica = predict(), predict(Design(**{**DESIGN.__dict__, "release": "replica"}))
    c_sl = equations.loads(DESIGN, DEVICE, LINES, PARTS)[0]
    # the driver's stages and the line's settling time constants
    settle = equations.DRIVE_SETTLE_TAUS * 0.75 * 1.08 / (200e-6 * 1.0) * c_sl * 1e-15 * 1e12
    assert replica.release_ps - setup.release_ps == pytest.approx(equations.DRIVER_STAGES * 20 + settle, rel=1e-6)
    assert replica.search_time_ns == pytest.approx(replica.delay_ns, rel=1e-9)


def test_match_line_energy_against_hand():
    # 17 lines, each drawing 30 uA from the release until one FO4 after the strobe
    figures = predict()
    on = STROBE + 20e-12
    assert figures.energy_fj["match lines"] == pytest.approx(1.08 * 17 * CURRENT * on * 1e15, rel=1e-6)


def test_search_line_energy_against_hand():
    figures = predict()
    c_sl = figures.c_sl_ff
    # eight changing columns and one unmasked, each charging one full line from VDD
    assert figures.energy_fj["search lines"] == pytest.approx(9 * c_sl * 1.08 ** 2, rel=1e-6)
    drivers = (16 * equations.DRIVER_KEEP_FF + 9 * equations.DRIVER_CHANGE_FF) * 1.08 ** 2
    assert figures.energy_fj["search-line drivers"] == pytest.approx(drivers, rel=1e-6)


def test_control_and_detector_energy_against_hand():
    figures = predict()
    square = 1.08 ** 2
    # 17 precharge gates of 0.3 fF and 17 switch gates of 0.5 fF at the switches' share, two wires of 8 fF
    release = 17 * (0.3 + equations.SWITCH_GATE_SHARE * 0.5) + 16
    clock = (release + equations.CLK_WIRE_FF + 16 * equations.DRIVER_CLK_FF + equations.CLOCK_INTERNAL_FF) * square
    # the 10 fF strobe net moves from the detector's bench figure into the clock term, with the charge-off input
    strobe = (10 + equations.CHARGE_OFF_STROBE_FF) * square
    assert figures.energy_fj["clock, release and strobe"] == pytest.approx(clock + strobe, rel=1e-6)
    assert figures.energy_fj["detector"] == pytest.approx(20 - 10 * square, rel=1e-6)


def test_storage_leakage_against_hand():
    # 512 storage cells of 1 nA in all at 1.08 V over the 2 ns cycle: 1.106 fJ
    assert predict().energy_fj["storage leakage"] == pytest.approx(512 * 1e-9 * 1.08 * 2e-9 * 1e15, rel=1e-9)
    assert predict(cycle=4.0).energy_fj["storage leakage"] == pytest.approx(2.2118, rel=1e-4)


def test_storage_leakage_needs_its_rows():
    device = dict(DEVICE)
    del device["storage_leak_access_na"]
    with pytest.raises(EquationsError, match="storage_leak_access_na"):
        equations.predict(DESIGN, TT, device, LINES, PARTS, 2.0)


def test_match_line_floor_against_hand():
    figures = predict(mismatch=MISMATCH)
    need = 4.41 * (figures.sigma["lead_mv"] + figures.sigma["mismatch_side_mv"])
    margin = max(150.0, need) / 1000
    # delay limit far off: the current is lowered in proportion to the longer race
    slack = 1000 * (3.0 - figures.delay_ns)
    current = figures.i_ml_ua * figures.strobe_ps / (figures.strobe_ps + slack)
    hand = 17 * 1.08 * (figures.c_ml_ff * (figures.v_mismatch + margin) + current * 20 * 1e-3)
    assert equations.match_line_floor_fj(figures, DEVICE, 4.41, 3.0, 150.0) == pytest.approx(hand, rel=1e-9)
    # a delay already past its limit keeps the current
    past = 17 * 1.08 * (figures.c_ml_ff * (figures.v_mismatch + margin) + figures.i_ml_ua * 20 * 1e-3)
    assert equations.match_line_floor_fj(figures, DEVICE, 4.41, 0.01, 150.0) == pytest.approx(past, rel=1e-9)


def test_match_line_floor_takes_the_larger_margin():
    figures = predict(mismatch=MISMATCH)
    total = figures.sigma["lead_mv"] + figures.sigma["mismatch_side_mv"]
    at_row = equations.match_line_floor_fj(figures, DEVICE, 140.0 / total, 3.0, 150.0)
    past_row = equations.match_line_floor_fj(figures, DEVICE, 160.0 / total, 3.0, 150.0)
    # 140 mV of need keeps the 150 mV row, and 160 mV lifts it by 10 mV on 17 lines
    assert past_row - at_row == pytest.approx(17 * 1.08 * figures.c_ml_ff * 0.010, rel=1e-6)


def test_match_line_floor_needs_the_sigmas():
    with pytest.raises(EquationsError, match="mismatch sigmas"):
        equations.match_line_floor_fj(predict(), DEVICE, 4.41, 1.5, 150.0)


def test_energy_per_bit_is_the_sum_over_256_cells():
    figures = predict()
    assert figures.energy_fj_per_bit == pytest.approx(sum(figures.energy_fj.values()) / 256, rel=1e-12)
    assert figures.energy_worst_fj_per_bit > figures.energy_fj_per_bit


def test_comparator_energy_scales_between_characterized_sizes():
    assert equations.comparator_figure(DEVICE, "comparator_energy_fj", 1.5) == pytest.approx(7.0)
    assert equations.comparator_offset_mv(DEVICE, 2.0) == pytest.approx(7.0)
    figures = predict()
    assert figures.energy_fj["comparators"] == pytest.approx(17 * 5 + 2 * (7 - 5))


def test_bias_energy_against_hand():
    # the bias cell and its buffer draw a third of I_ML, over a 2 ns cycle
    figures = predict()
    static = 0.33 * CURRENT
    assert figures.energy_fj["bias and V_ref buffer"] == pytest.approx(static * 1.08 * 2e-9 * 1e15, rel=1e-6)


def test_halved_width_lowers_the_margin():
    halved_lines = {"sl_rise_ff": 20.0, "ml_match_ff": 30.0, "dummy_pct": 0.0}
    full = predict()
    halved = predict(equations.with_width(DESIGN, 0.2), halved_lines)
    # the replica keeps its width, so the current stays and the stack resistance doubles
    assert halved.i_ml_ua == pytest.approx(full.i_ml_ua)
    assert halved.r_stack_ohm == pytest.approx(2 * full.r_stack_ohm, rel=1e-6)
    assert halved.margin_mv < full.margin_mv


def test_margin_sense():
    # a heavier dummy strobes later, so the matching line rises further above the mismatch
    light, heavy = predict(), predict(Design(**{**DESIGN.__dict__, "lead_columns": 8}))
    assert heavy.strobe_ps > light.strobe_ps
    assert heavy.margin_mv > light.margin_mv
    assert heavy.lead_mv > light.lead_mv


@pytest.mark.parametrize("fraction", [1.0, 0.0])
def test_detector_outside_reference(fraction):
    with pytest.raises(EquationsError, match="must lie between 0 and V_ref"):
        predict(Design(**{**DESIGN.__dict__, "detector_fraction": fraction}))


def test_charge_device_out_of_range():
    with pytest.raises(EquationsError, match="cannot carry"):
        predict(Design(**{**DESIGN.__dict__, "charge_w": 0.2}))


def test_missing_device_figure():
    device = dict(DEVICE)
    del device["fo4_ps"]
    with pytest.raises(EquationsError, match="fo4_ps"):
        equations.predict(DESIGN, TT, device, LINES, PARTS, 2.0)


def test_cycle_takes_the_slowest_phase():
    fast, slow = predict(), predict()
    slow.race_phase_ns = 1.23
    fast.precharge_phase_ns = 0.4
    assert equations.cycle_for([fast, slow]) == pytest.approx(2.5)
    assert equations.cycle_for([slow, fast]) == pytest.approx(2.5)


# MEASURED LINES
def test_lines_interpolate_and_refuse_extrapolation():
    lines = equations.load_lines(ROOT / "design" / "line_caps.toml")
    at = lines.at("tt", 0.3)
    low, high = lines.at("tt", 0.2), lines.at("tt", 0.4)
    assert at["ml_match_ff"] == pytest.approx((low["ml_match_ff"] + high["ml_match_ff"]) / 2)
    with pytest.raises(EquationsError, match="outside the measured lines"):
        lines.at("tt", 0.7)
    with pytest.raises(EquationsError, match="no corner"):
        lines.at("nocorner", 0.4)


@pytest.mark.parametrize("case, message", [
    ("equations_lines_garbled.toml", "not valid TOML"),
    ("equations_lines_one_width.toml", "at least two"),
    ("equations_lines_missing_figure.toml", "has no ml_match_ff"),
    ("equations_lines_text.toml", "is not a number"),
])
def test_lines_refused(case, message):
    with pytest.raises(EquationsError, match=message):
        equations.load_lines(CASES / case)


def test_lines_missing_file(tmp_path):
    with pytest.raises(EquationsError, match="does not exist"):
        equations.load_lines(tmp_path / "absent.toml")


# BIAS CELL INTEGERS
TAPPED = Design(**{**DESIGN.__dict__, "loop_stacks": 25, "vref_stacks": 20, "detector_stacks": 15,
                   "mirror_units": 15})


def test_reference_from_the_integers_against_hand():
    vref, level, trip, static = equations.reference(TAPPED, "tt")
    # 25 stacks: the chain's top is 186.2 mV, V_ref 20 stacks up with 6.4 mV of buffer offset
    assert vref == pytest.approx(0.1862 * 0.8 ** 1.1563 + 0.0064, rel=1e-9)
    assert 0.149 < vref < 0.152
    assert trip == pytest.approx(0.1862 * 0.6 ** 1.1563, rel=1e-9)
    assert level == pytest.approx(0.1007, rel=1e-9) and static == pytest.approx(6.60, rel=1e-9)
    # one more mirror unit raises the settled level, one more loop stack lowers it
    assert equations.reference(Design(**{**TAPPED.__dict__, "mirror_units": 16}), "tt")[1] > level
    assert equations.reference(Design(**{**TAPPED.__dict__, "loop_stacks": 26}), "tt")[1] < level


def test_reference_drives_the_race():
    figures = predict(TAPPED)
    vref, level, trip, _ = equations.reference(TAPPED, "tt")
    assert figures.vref == vref and figures.v_detector == trip
    assert figures.r_replica_ohm == pytest.approx(equations.stack_ohm(DEVICE, 0.4, level))


def test_reference_outside_the_fitted_conditions_is_left_to_the_design():
    assert equations.reference(TAPPED, "tt_0v9") is None
    assert equations.reference(DESIGN, "tt") is None


@pytest.mark.parametrize("taps", [(25, 15, 15, 15), (25, 15, 20, 15), (25, 25, 15, 15), (25, 20, 15, 0)])
def test_reference_refuses_taps_out_of_order(taps):
    design = Design(**{**DESIGN.__dict__, **dict(zip(("loop_stacks", "vref_stacks", "detector_stacks",
                                                         "mirror_units"), taps))})
    with pytest.raises(EquationsError, match="taps must rise"):
        equations.reference(design, "tt")


def test_kick_loss_scales_with_a_study_comparator_kick():
    device = {**DEVICE, "comparator_kickback_characterized_fc": 0.25}
    figures = equations.predict(DESIGN, TT, device, LINES, PARTS, 2.0)
    # twice the benched comparator's charge leaves twice the loss on each side
    assert figures.lead_mv == pytest.approx(1000 * (V_MATCH - 0.25) - 4.0, rel=1e-6)
    assert figures.mismatch_side_mv == pytest.approx(1000 * (0.25 - V_MISMATCH) - 5.4, rel=1e-6)
