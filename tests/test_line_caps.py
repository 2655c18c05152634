from pathlib import Path

import pytest

from tcam import build, linecaps, spec
from tcam.linecaps import LineCapsError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "line_caps.sp"
SIZES = ROOT / "design" / "sizes.toml"

# STAND-IN CORES
# SLB0 falls while SL0 rises, so the 2 fF between them counts twice: 10 + 2 * 2.
# The light stand-in also leaks on every measured line.
STAND_INS = {
    "line_caps_dummy_heavy.spice": {"sl_rise_ff": 14.0, "ml_match_ff": 30.0, "dml_ff": 30.3, "dummy_pct": 1.0},
    "line_caps_dummy_light.spice": {"sl_rise_ff": 13.0, "ml_match_ff": 25.0, "dml_ff": 24.5, "dummy_pct": -2.0},
}


@pytest.mark.spice
@pytest.mark.parametrize("name", sorted(STAND_INS))
def test_stand_in(tmp_path, name):
    figures = linecaps.run_line_caps(CASES / name, tmp_path / "run", deck=DECK)
    for figure, expected in STAND_INS[name].items():
        assert figures[figure] == pytest.approx(expected, rel=0.01), f"{figure} = {figures[figure]}"


# PARSING
def test_parse_good_log():
    figures = linecaps.parse_figures((CASES / "line_caps_good.out").read_text())
    assert figures == {"sl_rise_ff": 11.3254, "ml_match_ff": 31.2411, "dml_ff": 31.5535, "dummy_pct": 1.0}


@pytest.mark.parametrize("case, message", [
    ("line_caps_garbled.out", "not a number"),
    ("line_caps_missing.out", "0 'ml_match_ff' lines"),
    ("line_caps_doubled.out", "2 'sl_rise_ff' lines"),
    ("line_caps_negative.out", "not a positive capacitance"),
    ("line_caps_nan.out", "not finite"),
    ("line_caps_sign_wrong.out", "does not follow"),
])
def test_parse_bad_log_raises(case, message):
    with pytest.raises(LineCapsError, match=message):
        linecaps.parse_figures((CASES / case).read_text())


# RUNNER FAILURES
@pytest.mark.spice
def test_broken_netlist_raises(tmp_path):
    with pytest.raises(LineCapsError, match="ngspice"):
        linecaps.run_line_caps(CASES / "line_caps_broken.spice", tmp_path / "run", deck=DECK)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(LineCapsError, match="does not exist"):
        linecaps.run_line_caps(CASES / "line_caps_absent.spice", tmp_path / "run", deck=DECK)


# SCHEMATIC CORE
@pytest.mark.spice
def test_schematic_core(tmp_path):
    build.write_netlists(spec.load_sizes(SIZES), tmp_path / "spice")
    figures = linecaps.run_line_caps(tmp_path / "spice" / "tcam_core.spice", tmp_path / "run", deck=DECK)
    print(", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))

    # Loose bounds for 17 search gates on the search line and 16 cells on each match line
    assert 5 < figures["sl_rise_ff"] < 30
    assert 15 < figures["ml_match_ff"] < 80
    assert 15 < figures["dml_ff"] < 80
    assert abs(figures["dummy_pct"]) < 5
