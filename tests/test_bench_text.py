import re
from pathlib import Path

import pytest

from tcam import simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class DeckError(Exception):
    pass


def test_corner_supply_and_include_are_set():
    text = simulate.bench_text(CASES / "bench_text_good.sp", "tcam_core.spice", "ss", 1.32, DeckError)
    assert ".lib cornerMOSlv.lib mos_ss" in text and "mos_tt" not in text
    assert ".include tcam_core.spice" in text and "build/spice" not in text
    assert "{vdd}" not in text and "1.32" in text


@pytest.mark.parametrize("case, message", [
    ("bench_text_no_include.sp", "include tcam_core.spice exactly once, found 0"),
    ("bench_text_two_models.sp", "exactly one '.lib cornerMOSlv.lib mos_tt' line, found 2"),
    ("bench_text_no_vdd.sp", "never uses {vdd}"),
    ("bench_text_absent.sp", "does not exist"),
])
def test_bad_deck_raises(case, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        simulate.bench_text(CASES / case, "tcam_core.spice", "tt", 1.08, DeckError)


def test_other_netlist_is_not_taken():
    # the tile's include must not count as the core's
    with pytest.raises(DeckError, match="found 0"):
        simulate.bench_text(CASES / "bench_text_good.sp", "tcam_tile.spice", "tt", 1.08, DeckError)
