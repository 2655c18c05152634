from pathlib import Path

import pytest

from tcam.spec import SizesError, load_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN_SIZES = ROOT / "design" / "sizes.toml"


def test_design_sizes_load():
    sizes = load_sizes(DESIGN_SIZES)
    assert sizes.kit == "ihp-sg13g2"
    assert sizes.compare.search_w >= 0.4
    assert sizes.tile.words >= 1 and sizes.tile.bits >= 1


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="does not exist"):
        load_sizes(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, words", [
    ("sizes_garbled.toml", ["not valid TOML"]),
    ("sizes_missing_storage.toml", ["missing table", "[storage]"]),
    ("sizes_missing_key.toml", ["[compare]", "data_l"]),
    ("sizes_not_number.toml", ["access_w", "not a number"]),
    ("sizes_compare_narrow.toml", ["search_w", "0.395", "under 0.4"]),
    ("sizes_offgrid.toml", ["pull_down_w", "0.402", "grid"]),
    ("sizes_ratio_wrong.toml", ["cell_ratio", "does not agree"]),
    ("sizes_nokit.toml", ["nokit", "not supported"]),
    ("sizes_lengths_unequal.toml", ["gate length", "0.15"]),
])
def test_refused(case, words):
    with pytest.raises(SizesError) as caught:
        load_sizes(CASES / case)
    message = str(caught.value)
    assert case in message
    for word in words:
        assert word in message


def test_compare_width_at_limit():
    assert load_sizes(CASES / "sizes_compare_edge.toml").compare.search_w == pytest.approx(0.4)
