from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from tcam import build, spec
from tcam.layout import cell, devices, rules

SIZES = Path("design/sizes.toml")


def write_views(tmp_path, edits=None):
    text = SIZES.read_text()
    for old, new in (edits or {}).items():
        assert old in text
        text = text.replace(old, new)
    sizes_path = tmp_path / "sizes.toml"
    sizes_path.write_text(text)
    sizes = spec.load_sizes(sizes_path)
    build.write_layouts(sizes, tmp_path / "gds")
    build.write_netlists(sizes, tmp_path / "spice")
    return sizes


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"layer {layer} is not drawn"
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def drawn_gates(path):
    """(W, L) of every gate; diffusion runs along y, so W is the gate's extent in x."""
    layout, top = read(path)
    gates = region(layout, top, rules.ACTIV) & region(layout, top, rules.GATPOLY)
    dbu = layout.dbu
    return Counter((round(box.width() * dbu, 3), round(box.height() * dbu, 3))
                   for box in (polygon.bbox() for polygon in gates.each()))


def schematic_gates(sizes):
    return Counter((round(device.w, 3), round(device.l, 3)) for device in devices.cell_devices(sizes))


def test_cell_gates_equal_the_schematic(tmp_path):
    sizes = write_views(tmp_path)
    assert drawn_gates(tmp_path / "gds" / "tcam_cell.gds") == schematic_gates(sizes)


def test_compare_width_reaches_layout_and_netlist(tmp_path):
    sizes = write_views(tmp_path, {"search_w = 0.40": "search_w = 0.50"})
    gates = drawn_gates(tmp_path / "gds" / "tcam_cell.gds")
    assert gates[(0.5, 0.13)] == 2
    assert gates == schematic_gates(sizes)
    netlist = (tmp_path / "spice" / "tcam_cell.spice").read_text()
    assert sum("sg13_lv_nmos w=0.5u" in line for line in netlist.splitlines()) == 2


def test_storage_width_reaches_layout(tmp_path):
    edits = {"pull_down_w = 0.40": "pull_down_w = 0.45", "cell_ratio = 1.54": "cell_ratio = 1.73"}
    sizes = write_views(tmp_path, edits)
    gates = drawn_gates(tmp_path / "gds" / "tcam_cell.gds")
    assert gates[(0.45, 0.13)] == 4
    assert gates == schematic_gates(sizes)


def test_tile_holds_every_cell(tmp_path):
    sizes = write_views(tmp_path)
    gates = drawn_gates(tmp_path / "gds" / "tcam_tile.gds")
    count = sizes.tile.words * sizes.tile.bits
    assert gates == Counter({key: value * count for key, value in schematic_gates(sizes).items()})


def test_dummy_has_only_compare_devices(tmp_path):
    sizes = write_views(tmp_path)
    gates = drawn_gates(tmp_path / "gds" / "tcam_dummy.gds")
    expected = Counter((round(device.w, 3), round(device.l, 3))
                       for device in devices.cell_devices(sizes, dummy=True))
    assert gates == expected


def test_every_pmos_gate_is_under_psd(tmp_path):
    write_views(tmp_path)
    layout, top = read(tmp_path / "gds" / "tcam_cell.gds")
    gates = region(layout, top, rules.ACTIV) & region(layout, top, rules.GATPOLY)
    pmos = gates & region(layout, top, rules.NWELL)
    assert pmos.count() == 4
    assert (pmos - region(layout, top, rules.PSD)).is_empty()


def test_shapes_on_grid(tmp_path):
    write_views(tmp_path)
    layout, top = read(tmp_path / "gds" / "tcam_tile.gds")
    grid = round(rules.GRID / layout.dbu)
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("name, ports", [("tcam_cell", devices.CELL_PORTS), ("tcam_dummy", devices.DUMMY_PORTS)])
def test_every_port_is_labelled_once(tmp_path, name, ports):
    write_views(tmp_path)
    layout, top = read(tmp_path / "gds" / f"{name}.gds")
    texts = []
    for index in layout.layer_indexes():
        texts += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(ports)


def test_sizes_error_stops_before_any_file(tmp_path):
    with pytest.raises(spec.SizesError):
        write_views(tmp_path, {"data_w = 0.40": "data_w = 0.145"})
    assert not (tmp_path / "gds").exists()


def test_halved_compare_devices_are_drawn(tmp_path):
    sizes = write_views(tmp_path, {"search_w = 0.40": "search_w = 0.20", "data_w = 0.40": "data_w = 0.20"})
    gates = drawn_gates(tmp_path / "gds" / "tcam_cell.gds")
    assert gates[(0.2, 0.13)] == 4
    assert gates == schematic_gates(sizes)


@pytest.mark.parametrize("edits", [{"search_w = 0.40": "search_w = 0.20"}, {"data_w = 0.40": "data_w = 0.20"},
                                   {"search_w = 0.40": "search_w = 0.55"}])
def test_unequal_compare_widths_are_drawn(tmp_path, edits):
    sizes = write_views(tmp_path, edits)
    assert drawn_gates(tmp_path / "gds" / "tcam_cell.gds") == schematic_gates(sizes)


def test_core_holds_every_word_and_the_dummy(tmp_path):
    sizes = write_views(tmp_path)
    gates = drawn_gates(tmp_path / "gds" / "tcam_core.gds")
    count = sizes.array.words * sizes.array.bits
    dummy = Counter((round(device.w, 3), round(device.l, 3)) for device in devices.cell_devices(sizes, dummy=True))
    expected = Counter({key: value * count for key, value in schematic_gates(sizes).items()})
    expected.update({key: value * sizes.array.bits for key, value in dummy.items()})
    assert gates == expected


def test_search_lines_are_apart(tmp_path):
    # C's match-line and VSS stacks stand between SL and SLB, no track of theirs beside the other
    write_views(tmp_path)
    plan = cell.plan_cell(spec.load_sizes(tmp_path / "sizes.toml"))
    assert plan.slb_track < plan.c_centre < plan.sl_track
    assert plan.sl_track - plan.slb_track >= 2 * (rules.mx_width + rules.mx_space)
