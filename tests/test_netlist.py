from pathlib import Path

import pytest

from tcam import build
from tcam.spec import load_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN_SIZES = ROOT / "design" / "sizes.toml"


def read_subckts(path):
    subckts, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            subckts[name] = []
        elif words[0] == ".ends":
            name = None
        elif words[0] == ".end":
            break
        elif name is None:
            raise AssertionError(f"{path}: line outside a subcircuit: {line}")
        else:
            subckts[name].append(words)
    return subckts


def devices(lines):
    found = {}
    for words in lines:
        if words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=") for word in words[6:])
        found[name] = {"drain": drain, "gate": gate, "source": source, "bulk": bulk,
                       "model": model, **values}
    return found


def netlists(sizes_path, folder):
    paths = build.write_netlists(load_sizes(sizes_path), folder)
    return {path.stem: read_subckts(path) for path in paths}


@pytest.fixture
def views(tmp_path):
    return netlists(DESIGN_SIZES, tmp_path)


def test_cell(views):
    lines = views["tcam_cell"]["tcam_cell"]
    cell = devices(lines)
    assert len(lines) == len(cell) == 16
    storage = [name for name in cell if name[2:4] in ("pg", "pd", "pu")]
    compare = [name for name in cell if name[2] == "c"]
    assert len(storage) == 12 and len(compare) == 4
    for name in ("Xxcs", "Xycs"):
        assert cell[name]["drain"] == "ML"
    assert cell["Xxcs"]["gate"] == "SL" and cell["Xycs"]["gate"] == "SLB"
    assert cell["Xxcd"]["gate"] == "X" and cell["Xycd"]["gate"] == "Y"
    for device in cell.values():
        assert device["w"].endswith("u") and device["l"].endswith("u")
        assert device["ng"] == "1"


def test_dummy(views):
    dummy = devices(views["tcam_dummy"]["tcam_dummy"])
    assert len(dummy) == 4
    assert dummy["Xxcd"]["gate"] == "VSS" and dummy["Xycd"]["gate"] == "VSS"
    assert dummy["Xxcs"]["drain"] == "ML" and dummy["Xycs"]["drain"] == "ML"


def test_search_width_follows_sizes(tmp_path):
    text = DESIGN_SIZES.read_text()
    assert text.count("search_w = 0.40") == 1
    changed = tmp_path / "sizes.toml"
    changed.write_text(text.replace("search_w = 0.40", "search_w = 0.55"))

    cell = devices(netlists(changed, tmp_path / "spice")["tcam_cell"]["tcam_cell"])
    assert cell["Xxcs"]["w"] == "0.55u" and cell["Xycs"]["w"] == "0.55u"
    assert cell["Xxcd"]["w"] == "0.4u"


@pytest.mark.parametrize("sizes_path", [DESIGN_SIZES, CASES / "sizes_tile_16x16.toml"])
def test_tile(tmp_path, sizes_path):
    sizes = load_sizes(sizes_path)
    views = netlists(sizes_path, tmp_path)
    tile = views["tcam_tile"]
    cells = [words for words in tile["tcam_tile"] if words[-1] == "tcam_cell"]
    assert len(cells) == len(tile["tcam_tile"]) == sizes.tile.words * sizes.tile.bits
    assert len({words[0] for words in cells}) == len(cells)
    assert "tcam_cell" in tile
    text = (tmp_path / "tcam_tile.spice").read_text()
    assert " m=" not in text
