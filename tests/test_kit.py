import pytest

from tcam.kit import KitError, check_kit, corner_section, kit_root


def test_other_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")


def test_own_kit_accepted():
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


def test_kit_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        kit_root()


def test_corners():
    assert corner_section("tt") == "mos_tt"
    assert corner_section("fs") == "mos_fs"
    with pytest.raises(KitError, match="xx"):
        corner_section("xx")
