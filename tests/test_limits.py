from pathlib import Path

import pytest

from tcam.spec import LimitsError, condition_name, load_limits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_specification_conditions():
    limits = load_limits(ROOT / "signoff" / "tcam.limits.toml")
    names = [condition.name for condition in limits.conditions()]
    assert names == ["tt", "ss_hot", "ff_cold", "ff_hot", "tt_0v9", "ss_hot_0v9"]
    stretch = limits.conditions()[-1]
    assert (stretch.process, stretch.vdd, stretch.temp, stretch.corner) == ("ss", 0.9, 125.0, "ss_hot")
    margin = next(row for row in limits.rows if row.name == "sense_margin")
    assert (margin.least, margin.most, margin.stretch) == (150.0, None, False)


def test_condition_names():
    assert condition_name("tt", 0.9) == "tt_0v9"
    assert condition_name("ss_hot", 1.32) == "ss_hot_1v32"


def test_missing_file(tmp_path):
    with pytest.raises(LimitsError, match="does not exist"):
        load_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, message", [
    ("limits_garbled.toml", "not valid TOML"),
    ("limits_nokit.toml", "'nokit' is not supported"),
    ("limits_no_corner.toml", "no \\[\\[corner\\]\\] rows"),
    ("limits_corner_no_temp.toml", "needs both vdd and temp"),
    ("limits_unknown_process.toml", "unknown process corner 'xx'"),
    ("limits_row_no_limit.toml", "neither min nor max"),
    ("limits_row_text_limit.toml", "is not a number"),
    ("limits_row_unknown_corner.toml", "unknown corners"),
])
def test_refused(case, message):
    with pytest.raises(LimitsError, match=message):
        load_limits(CASES / case)
