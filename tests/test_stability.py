import re
from pathlib import Path

import numpy as np
import pytest

from tcam import kit, netlist, simulate, spec, stability
from tcam.layout import devices as layout_devices
from tcam.stability import Margin, StabilityError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "storage_stability.sp"
SIZES = ROOT / "design" / "sizes.toml"
LIMITS = ROOT / "signoff" / "tcam.limits.toml"


def margin(ratio):
    return Margin(mean=ratio, sigma=1.0, least=ratio - 3.0, count=200)


# PARSING
def test_parse_good_log():
    values = stability.parse_margins((CASES / "stability_good.out").read_text())
    assert values == {"read_snm_mv": 241.667, "write_margin_mv": 256.615,
                      "read_lobe_1_mv": 242.034, "read_lobe_2_mv": 241.667,
                      "write_x_mv": 287.616, "write_xb_mv": 256.615}


@pytest.mark.parametrize("case, message", [
    ("stability_garbled.out", "not a number"),
    ("stability_missing.out", "0 'write_margin_mv' lines"),
    ("stability_no_flip.out", "ngspice reported"),
    ("stability_doubled.out", "2 'read_snm_mv' lines"),
])
def test_parse_bad_log_raises(case, message):
    with pytest.raises(StabilityError, match=message):
        stability.parse_margins((CASES / case).read_text())


def test_parse_empty_raises():
    with pytest.raises(StabilityError):
        stability.parse_margins("")


# STATISTICS
def test_summary_by_hand():
    result = stability.summarize([10.0, 12.0, 14.0])
    assert result.mean == pytest.approx(12.0)
    assert result.sigma == pytest.approx(2.0)  # sqrt((4 + 0 + 4) / 2)
    assert result.least == 10.0
    assert result.count == 3
    assert result.ratio == pytest.approx(6.0)


@pytest.mark.parametrize("values", [[5.0], [5.0, 5.0, 5.0], [1.0, float("nan"), 2.0]])
def test_summary_refuses(values):
    with pytest.raises(StabilityError):
        stability.summarize(values)


def test_required_sigma():
    assert stability.CELL_LOSS == pytest.approx(1.953e-5, rel=1e-3)
    assert stability.REQUIRED_SIGMA == pytest.approx(4.11, abs=0.005)
    assert stability.HALF_SIGMA == pytest.approx(4.27, abs=0.005)


def test_limit_edges():
    assert stability.passes(margin(stability.REQUIRED_SIGMA + 0.005))
    assert not stability.passes(margin(stability.REQUIRED_SIGMA - 0.005))
    assert not stability.passes(Margin(mean=-50.0, sigma=10.0, least=-80.0, count=200))


def test_worst_corner_either_order():
    first = {"read_snm_mv": margin(5.0), "write_margin_mv": margin(9.0)}
    second = {"read_snm_mv": margin(7.0), "write_margin_mv": margin(4.5)}
    for results in ({"a": first, "b": second}, {"b": second, "a": first}):
        assert stability.worst_corner(results) == ("b", "write_margin_mv", 4.5)
        assert stability.worst_corner(results, "read_snm_mv") == ("a", "read_snm_mv", 5.0)


def test_worst_corner_empty_raises():
    with pytest.raises(StabilityError):
        stability.worst_corner({})


# TRANSFER CURVES
def step(sweep, trip):
    return np.interp(sweep, [0.0, trip - 0.0005, trip + 0.0005, 1.0], [1.0, 1.0, 0.0, 0.0])


def test_curve_snm_symmetric():
    sweep = np.linspace(0.0, 1.0, 1001)
    assert stability.snm_from_curves(sweep, step(sweep, 0.5), step(sweep, 0.5)) == pytest.approx(0.5, abs=0.002)


def test_curve_snm_smaller_lobe():
    # Ideal inverters tripping at 0.40 (X) and 0.45 (XB) give lobes of 0.45 and 0.40.
    sweep = np.linspace(0.0, 1.0, 1001)
    assert stability.snm_from_curves(sweep, step(sweep, 0.40), step(sweep, 0.45)) == pytest.approx(0.40, abs=0.002)


def test_curve_snm_monostable():
    sweep = np.linspace(0.0, 1.0, 1001)
    always_high = np.full_like(sweep, 1.0)
    assert stability.snm_from_curves(sweep, step(sweep, 0.5), always_high) == pytest.approx(0.0, abs=0.002)


def test_missing_curves_raise(tmp_path):
    with pytest.raises(StabilityError, match="not written"):
        stability.read_butterfly(tmp_path / "butterfly.txt")


# DECK AND CORNERS
def test_render_fills_every_knob():
    storage = spec.load_sizes(SIZES).storage
    text = stability.render_deck(DECK.read_text(), "mos_sf_mismatch", 1.08, 125, 17, storage)
    assert ".lib cornerMOSlv.lib mos_sf_mismatch" in text.splitlines()
    assert ".temp 125" in text.splitlines()
    assert ".option seed=17" in text.splitlines()
    assert ".param pull_down_w=0.400u pull_down_l=0.130u" in text.splitlines()
    assert ".param access_w=0.260u access_l=0.130u" in text.splitlines()


@pytest.mark.parametrize("line", [".option seed=1", ".temp 27"])
def test_render_missing_knob_raises(line):
    storage = spec.load_sizes(SIZES).storage
    template = DECK.read_text().replace(line + "\n", "")
    with pytest.raises(StabilityError, match="0 lines"):
        stability.render_deck(template, "mos_tt", 1.08, 27, 1, storage)


def test_corners():
    corners = stability.load_corners(LIMITS)
    names = [corner.name for corner in corners]
    assert names == ["tt", "ss_hot", "ff_cold", "ff_hot", "fs", "fs_hot", "sf", "sf_hot"]
    assert all(corner.vdd == pytest.approx(1.08) for corner in corners)


def test_corner_unknown_process_raises():
    with pytest.raises(kit.KitError, match="xx"):
        stability.load_corners(CASES / "stability_limits_unknown.toml")


def test_too_many_workers_refused(tmp_path):
    storage = spec.load_sizes(SIZES).storage
    with pytest.raises(StabilityError, match="workers"):
        stability.study(stability.load_corners(LIMITS)[:1], 1, storage, DECK, tmp_path, workers=3)


# SIMULATION
def sample(tmp_path, name, section, seed=1, check_curves=True):
    storage = spec.load_sizes(SIZES).storage
    text = stability.render_deck(DECK.read_text(), section, 1.08, 27, seed, storage)
    return stability.run_sample(text, tmp_path / name, check_curves=check_curves)


@pytest.mark.spice
def test_nominal_snm_matches_curves(tmp_path):
    values = sample(tmp_path, "nominal", "mos_tt", check_curves=False)
    curve_snm = 1000 * stability.snm_from_curves(*stability.read_butterfly(tmp_path / "nominal" / "butterfly.txt"))
    assert values["read_snm_mv"] == pytest.approx(curve_snm, abs=2.0)
    assert 0.1 * 1080 < values["read_snm_mv"] < 0.4 * 1080
    assert 0.0 < values["write_margin_mv"] < 1080

    # Without mismatch the two halves are alike, so are the two lobes and write directions.
    log = (tmp_path / "nominal" / "deck.log").read_text()
    number = lambda name: float(re.search(rf"^{name} = (\S+)$", log, re.MULTILINE).group(1))
    assert number("read_lobe_1_mv") == pytest.approx(number("read_lobe_2_mv"), abs=1.0)
    assert number("write_x_mv") == pytest.approx(number("write_xb_mv"), abs=1.0)


@pytest.mark.spice
def test_mismatch_seed_repeats(tmp_path):
    first = sample(tmp_path, "first", "mos_tt_mismatch", seed=5)
    again = sample(tmp_path, "again", "mos_tt_mismatch", seed=5)
    other = sample(tmp_path, "other", "mos_tt_mismatch", seed=6)
    assert first == again
    assert first["read_snm_mv"] != other["read_snm_mv"]


@pytest.mark.spice
def test_bad_section_raises(tmp_path):
    with pytest.raises(StabilityError):
        sample(tmp_path, "bad", "mos_nokit")


# SECOND SIMULATION OF THE WRITE MARGIN
def hold_after_write(tmp_path, name, bitline_mv):
    """Final X of a cell storing X = 1 with BL held at a fixed level for 5 ns (tran, not DC)."""
    sizes = spec.load_sizes(SIZES)
    devices = [netlist.device_line(device) for device in layout_devices.storage_devices(sizes, "X", "XB", "WL")]
    deck = "\n".join([
        "Write check of one storage cell, BL held at a fixed level",
        ".lib cornerMOSlv.lib mos_tt",
        *devices,
        "VVDD VDD 0 1.08", "VVSS VSS 0 0", "VWL WL 0 1.08", "VBLB BLB 0 1.08",
        f"VBL BL 0 {bitline_mv / 1000:.4f}",
        ".ic v(X)=1.08 v(XB)=0",
        ".control", "set num_threads=1", "tran 10p 5n uic",
        "meas tran x_final find v(X) at=5n", "echo \"x_final = $&x_final\"", ".endc", ".end", ""])
    folder = kit.prepare_run_folder(tmp_path / name)
    (folder / "check.sp").write_text(deck)
    output = simulate.run_ngspice(folder, "check.sp", "check.log", StabilityError)
    found = re.findall(r"^x_final = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.mark.spice
def test_write_margin_against_transient(tmp_path):
    # The DC sweep says the cell flips when BL falls to write_x_mv; a transient with BL
    # held 40 mV above must keep X high, and 40 mV below must write it.
    values = sample(tmp_path, "nominal", "mos_tt", check_curves=False)
    log = (tmp_path / "nominal" / "deck.log").read_text()
    trip = float(re.search(r"^write_x_mv = (\S+)$", log, re.MULTILINE).group(1))
    assert values["write_margin_mv"] <= trip
    assert hold_after_write(tmp_path, "above", trip + 40) > 0.9
    assert hold_after_write(tmp_path, "below", trip - 40) < 0.2
