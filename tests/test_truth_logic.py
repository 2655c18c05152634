import re
from pathlib import Path

import pytest

from tcam import truth

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tile_truth.sp"

# Mismatch means the cell pulls its match line down
TABLE = {
    ("0", "0"): False, ("0", "1"): True, ("0", "mask"): False,
    ("1", "0"): True, ("1", "1"): False, ("1", "mask"): False,
    ("x", "0"): False, ("x", "1"): False, ("x", "mask"): False,
    ("invalid", "0"): True, ("invalid", "1"): True, ("invalid", "mask"): False,
}


@pytest.mark.parametrize("stored, search", sorted(TABLE))
def test_cell_mismatch(stored, search):
    assert truth.cell_mismatch(stored, search) is TABLE[(stored, search)]


@pytest.mark.parametrize("stored, search", sorted(TABLE))
def test_single_cell_word(stored, search):
    assert truth.word_match([stored], [search]) is not TABLE[(stored, search)]


def test_invalid_word_matches_under_mask():
    assert truth.word_match(["invalid", "invalid"], ["mask", "mask"])
    assert truth.word_match(["invalid", "0"], ["mask", "0"])
    assert not truth.word_match(["invalid", "0"], ["1", "0"])


def test_one_mismatch_fails_the_word():
    assert truth.word_match(["0", "1", "x"], ["0", "1", "1"])
    assert not truth.word_match(["0", "1", "x"], ["0", "0", "1"])


@pytest.mark.parametrize("stored", ["2", "X", "", None, 1, "dont_care"])
def test_garbled_stored_value_raises(stored):
    with pytest.raises(ValueError, match="stored value"):
        truth.cell_mismatch(stored, "0")


@pytest.mark.parametrize("search", ["x", "masked", None, 0])
def test_garbled_search_value_raises(search):
    with pytest.raises(ValueError, match="search value"):
        truth.cell_mismatch("0", search)


def test_garbled_word_raises():
    with pytest.raises(ValueError, match="stored value"):
        truth.word_match(["0", "z"], ["0", "1"])
    with pytest.raises(ValueError, match="searched with"):
        truth.word_match(["0", "1"], ["0"])


# BENCH PLAN
def test_bench_covers_every_case_alone():
    cases = truth.bench_cases()
    assert len(cases) == 12
    assert {(case.stored, case.search) for case in cases} == set(TABLE)
    expected = truth.expected_matches()
    for case in cases:
        assert expected[case.name] is not TABLE[(case.stored, case.search)]


def test_expected_levels_of_the_bench():
    assert truth.expected_matches() == {
        "ml0_c1": True, "ml1_c1": False,
        "ml0_c2": False, "ml1_c2": False,
        "ml0_c3": False, "ml1_c3": True,
        "ml0_c4": True, "ml1_c4": True,
        "ml0_c5": True, "ml1_c5": True,
    }


def test_deck_stores_the_planned_states():
    text = DECK.read_text()
    held = {}
    for line in text.splitlines():
        if not line.lower().startswith(".ic"):
            continue
        for word, bit, node, value in re.findall(r"v\(xdut\.xc(\d)_(\d)\.(xb|x|yb|y)\)=(\S+)", line):
            held[(int(word), int(bit), node)] = 1 if value == "{supply}" else 0 if value == "0" else None
    assert len(held) == 16
    for word, states in enumerate(truth.BENCH_WORDS):
        for bit, state in enumerate(states):
            x, y = truth.STORED[state]
            assert held[(word, bit, "x")] == x and held[(word, bit, "xb")] == 1 - x
            assert held[(word, bit, "y")] == y and held[(word, bit, "yb")] == 1 - y


def test_deck_drives_the_planned_searches():
    text = DECK.read_text()
    pulses = re.findall(r"^V(slb|sl)(\d) \S+ 0 pulse\(0 \{supply\} ([\d.]+)n ", text, re.MULTILINE)
    assert len(pulses) == 4
    driven = {(line, int(bit)): int(float(delay)) + 1 for line, bit, delay in pulses}
    for cycle, searched in enumerate(truth.BENCH_CYCLES, start=1):
        for bit, search in enumerate(searched):
            sl, slb = truth.SEARCH[search]
            assert (driven[("sl", bit)] == cycle) == bool(sl)
            assert (driven[("slb", bit)] == cycle) == bool(slb)
