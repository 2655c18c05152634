from pathlib import Path

import pytest

from tcam.spec import SizesError, load_sizes, under_sizing_bounds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN_SIZES = ROOT / "design" / "sizes.toml"


def test_design_sizes_load():
    sizes = load_sizes(DESIGN_SIZES)
    assert sizes.kit == "ihp-sg13g2"
    assert sizes.tile.words >= 1 and sizes.tile.bits >= 1
    assert (sizes.array.words, sizes.array.bits) == (16, 16)


def test_design_sizes_within_sizing_bounds():
    sizes = load_sizes(DESIGN_SIZES)
    assert sizes.compare.search_w >= 0.4 and sizes.compare.data_w >= 0.4
    assert under_sizing_bounds(sizes) == []


def test_narrow_compare_loads_but_is_out_of_bounds():
    # the halved design must build, so only the sizing bound refuses it
    sizes = load_sizes(CASES / "sizes_compare_narrow.toml")
    assert sizes.compare.search_w == pytest.approx(0.395)
    messages = under_sizing_bounds(sizes)
    assert len(messages) == 1 and "search_w" in messages[0] and "0.395" in messages[0]


def test_compare_width_at_bound():
    assert under_sizing_bounds(load_sizes(CASES / "sizes_compare_edge.toml")) == []


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="does not exist"):
        load_sizes(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, words", [
    ("sizes_garbled.toml", ["not valid TOML"]),
    ("sizes_missing_storage.toml", ["missing table", "[storage]"]),
    ("sizes_missing_key.toml", ["[compare]", "data_l"]),
    ("sizes_not_number.toml", ["access_w", "not a number"]),
    ("sizes_compare_thin.toml", ["data_w", "0.145", "under the least 0.15"]),
    ("sizes_no_array.toml", ["missing table", "[array]"]),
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


def test_compare_width_at_activ_limit():
    sizes = load_sizes(CASES / "sizes_compare_halved_edge.toml")
    assert sizes.compare.data_w == pytest.approx(0.15)
