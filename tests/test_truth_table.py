from pathlib import Path

import pytest

from tcam import kit, truth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "sizes.toml"
DECK = ROOT / "benches" / "tile_truth.sp"

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def tile_tt(tmp_path_factory):
    return truth.run_tile_truth(SIZES, tmp_path_factory.mktemp("truth_tt"), corner="tt", vdd=1.08, deck=DECK)


@pytest.mark.parametrize("case", truth.bench_cases(), ids=lambda case: f"{case.stored}-{case.search}")
def test_case(tile_tt, case):
    expected = not truth.cell_mismatch(case.stored, case.search)
    level = tile_tt.levels[case.name]
    assert tile_tt.matched(case.name) is expected, f"{case.name} = {level} V at supply {tile_tt.supply} V"


@pytest.mark.parametrize("name", sorted(truth.expected_matches()))
def test_match_line(tile_tt, name):
    assert tile_tt.matched(name) is truth.expected_matches()[name], f"{name} = {tile_tt.levels[name]} V"


def test_deck_counts(tile_tt):
    assert tile_tt.supply == pytest.approx(1.08)
    assert tile_tt.cases == 12
    assert tile_tt.errors == len(tile_tt.wrong())
    assert tile_tt.errors == 0


# RUNNER FAILURES
def test_missing_deck_raises(tmp_path):
    with pytest.raises(truth.TruthError, match="does not exist"):
        truth.run_tile_truth(SIZES, tmp_path / "run", deck=CASES / "tile_truth_absent.sp")


def test_broken_netlist_raises(tmp_path):
    with pytest.raises(truth.TruthError, match="ngspice"):
        truth.run_tile_truth(SIZES, tmp_path / "run", deck=DECK, netlist=CASES / "tile_broken.spice")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(truth.TruthError, match="does not exist"):
        truth.run_tile_truth(SIZES, tmp_path / "run", deck=DECK, netlist=CASES / "tile_absent.spice")


def test_unparsed_line_raises(tmp_path):
    with pytest.raises(truth.TruthError, match="unparsed line"):
        truth.run_tile_truth(SIZES, tmp_path / "run", deck=CASES / "tile_truth_garbled.sp")


def test_missing_values_raise(tmp_path):
    with pytest.raises(truth.TruthError, match="printed no ml0_c1"):
        truth.run_tile_truth(SIZES, tmp_path / "run", deck=CASES / "tile_truth_short.sp")


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(kit.KitError, match="unknown process corner"):
        truth.run_tile_truth(SIZES, tmp_path / "run", corner="typical", deck=DECK)
